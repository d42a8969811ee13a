* Edge check case: a WWL fall with 7 points inside and a WBL rise with 8
.param vneg=-0.8 t_on={t_off-rise-width} rise=0.8n edge=0.2n
.param width=200n t_off=1.2e-6 t_stop={t_off+1meg*1f}
.csparam t_stop={t_stop}
Vrwl RWL 0 {vdd}
Vwwl WWL 0 pwl(0 {vdd} {t_on} {vdd}
+ {t_on+1*rise/8} {vdd+1*(vneg-vdd)/8} {t_on+2*rise/8} {vdd+2*(vneg-vdd)/8}
+ {t_on+3*rise/8} {vdd+3*(vneg-vdd)/8} {t_on+4*rise/8} {vdd+4*(vneg-vdd)/8}
+ {t_on+5*rise/8} {vdd+5*(vneg-vdd)/8} {t_on+6*rise/8} {vdd+6*(vneg-vdd)/8}
+ {t_on+7*rise/8} {vdd+7*(vneg-vdd)/8}
+ {t_on+rise} {vneg} {t_stop} {vneg})
Vwbl WBL 0 pwl(0 0
+ {edge*1/9} {vdd*1/9} {edge*2/9} {vdd*2/9} {edge*3/9} {vdd*3/9} {edge*4/9} {vdd*4/9}
+ {edge*5/9} {vdd*5/9} {edge*6/9} {vdd*6/9} {edge*7/9} {vdd*7/9} {edge*8/9} {vdd*8/9}
+ {edge} {vdd})
R1 WWL RWL 1meg
R2 WBL 0 1meg
.control
tran 10p $&t_stop
meas tran wwl_low min v(WWL)
.endc
.end
