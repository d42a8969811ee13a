* run at fs, 0.9 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_fs.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/fs.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/fs/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 gmin=1e-15
.temp 27
.param vdd=0.9
.include cells.spice
.param vneg=-0.8 v1_min=0.85 v0_max=0.35 t_write=30n
.param edge=0.2n width=200n span=200m
.param t_a=1n t_b={t_a+width+20n} t_c={t_b+width+20n} t_end={t_c+t_write+edge} t_d={t_end+20n}
.csparam v1_min={v1_min}
.csparam v0_max={v0_max}
.csparam t_end={t_end}
.csparam t_d={t_d}
.csparam width={width}
.csparam span={span}
.csparam edge={edge}
.option abstol=1e-18
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrwl0 RWL0 0 {vdd}
Vrwl1 RWL1 0 {vdd}
Vrbl0 RBL0 0 {vdd}
Vrbl1 RBL1 0 {vdd}
Vwwl1 WWL1 0 pwl(0 {vdd} {t_a} {vdd} {t_a+edge} {vneg} {t_a+width} {vneg} {t_a+width+edge} {vdd}  {t_d} {vdd} {t_d+edge} {vneg} {t_d+width} {vneg} {t_d+width+edge} {vdd})
Vwwl0 WWL0 0 pwl(0 {vdd} {t_b} {vdd} {t_b+edge} {vneg} {t_b+width} {vneg} {t_b+width+edge} {vdd}  {t_c} {vdd} {t_c+edge} {vneg} {t_c+t_write} {vneg} {t_end} {vdd})
Vwbl0 WBL0 0 pwl(0 0 {t_b-10n} 0 {t_b-10n+edge} {vdd} {t_c-10n} {vdd} {t_c-10n+edge} 0  {t_d-10n} 0 {t_d-10n+edge} {vdd})
Vwbl1 WBL1 0 pwl(0 {vdd} {t_b-10n} {vdd} {t_b-10n+edge} 0 {t_c-10n} 0 {t_c-10n+edge} {vdd}  {t_d-10n} {vdd} {t_d-10n+edge} 0)
Xdut WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 VDD VSS gc2t_tile
.control
set numdgt=6
let tstop = t_end + span
let tmax = span/2000
tran 1n $&tstop 0 $&tmax
let t_last = tstop - tmax/10
let t_after = t_d + width + edge + 20n
meas tran v0_release find v(xdut.x00_sn) at=$&t_end
meas tran v1_release find v(xdut.x01_sn) at=$&t_end
meas tran v0_partner find v(xdut.x10_sn) at=$&t_after
meas tran v0_after find v(xdut.x00_sn) at=$&t_after
meas tran v1_after find v(xdut.x01_sn) at=$&t_after
meas tran v0_peak max v(xdut.x00_sn) from=$&t_end to=$&t_last
meas tran v1_low min v(xdut.x01_sn) from=$&t_end to=$&t_last
meas tran v0_end find v(xdut.x00_sn) at=$&t_last
meas tran v1_end find v(xdut.x01_sn) at=$&t_last
let tret0 = span*1e6
let bound0 = 1
if v0_release >= v0_max
let tret0 = 0
let bound0 = 0
else
if v0_peak > v0_max
meas tran t0_cross when v(xdut.x00_sn)=$&v0_max rise=1 from=$&t_end
let tret0 = (t0_cross - t_end)*1e6
let bound0 = 0
end
end
let tret1 = span*1e6
let bound1 = 1
if v1_release <= v1_min
let tret1 = 0
let bound1 = 0
else
if v1_low < v1_min
meas tran t1_cross when v(xdut.x01_sn)=$&v1_min fall=1 from=$&t_end
let tret1 = (t1_cross - t_end)*1e6
let bound1 = 0
end
end
let tret = tret0
let bound = bound0
if tret1 < tret0
let tret = tret1
let bound = bound1
end
echo "tret_us = $&tret"
echo "tret0_us = $&tret0"
echo "tret1_us = $&tret1"
echo "lower_bound = $&bound"
if bound > 0.5
echo "note: neither level left its bound within the simulated span, so tret_us is a lower bound"
end
echo "v0_release_v = $&v0_release"
echo "v1_release_v = $&v1_release"
echo "v0_after_partner_v = $&v0_after"
echo "v1_after_partner_v = $&v1_after"
echo "v0_end_v = $&v0_end"
echo "v1_end_v = $&v1_end"
let steps = length(time)
echo "steps = $&steps"
.endc
.param vdd=0.9
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
