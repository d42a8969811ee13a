* Edge check case: a WWL pulse, whose edges carry no breakpoints
.param vneg=-0.8 wwl_edge=0.8n t_write=30n
Vwwl WWL 0 pulse({vdd} {vneg} 10n {wwl_edge} {wwl_edge} {t_write} 100n 2)
Vrwl RWL 0 {vdd}
R1 WWL RWL 1meg
.end
