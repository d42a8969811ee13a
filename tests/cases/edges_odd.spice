* Edge check case: a WWL pwl with a level missing from its last point
.param vneg=-0.8 wwl_edge=0.8n
Vwwl WWL 0 pwl(0 {vdd} 10n {vdd} {10n+wwl_edge} {vneg} 50n {vneg} {50n+wwl_edge})
R1 WWL 0 1meg
.end
