* Edge check case: a WWL time built on a .param that is never defined
.param vneg=-0.8 t_on={t_start+gap}
.param t_start=10n
Vwwl WWL 0 pwl(0 {vdd} {t_on} {vdd} {t_on+0.8n} {vneg})
R1 WWL 0 1meg
.end
