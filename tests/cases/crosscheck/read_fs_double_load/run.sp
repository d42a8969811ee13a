* run at fs, 0.9 V, 27 C
* Case read_fs_double_load of the read crosscheck: the deck of case read_fs with Cload0 and
* Cload1 added, rerun by ngspice -b in its own folder with the start-up file of signoff sim.
* The kit's path was written as $PDK_ROOT after the run.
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
xa0 WWL0 WWL1 WWLE WWLO RWL0 RWLH RWLH RWLH WBL0 WBL1 WBL2 WBL3 RBL0 RBL1 RBL2 RBL3 VDD VSS gc2t_array
xa1 WWLE WWLO WWLE WWLO RWLH RWLH RWLH RWLH WBL0 WBL1 WBL2 WBL3 RBL0 RBL1 RBL2 RBL3 VDD VSS gc2t_array
xa2 WWLE WWLO WWLE WWLO RWLH RWLH RWLH RWLH WBL0 WBL1 WBL2 WBL3 RBL0 RBL1 RBL2 RBL3 VDD VSS gc2t_array
xa3 WWLE WWLO WWLE WWLO RWLH RWLH RWLH RWLH WBL0 WBL1 WBL2 WBL3 RBL0 RBL1 RBL2 RBL3 VDD VSS gc2t_array
xpre0 PRE_N RBL0 VDD rbl_precharge
xsense0 RBL0 DOUT0 VDD VSS sense_inv
XMloadp0 VDD DOUT0 LOAD0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'  pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMloadn0 LOAD0 DOUT0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'  pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpre1 PRE_N RBL1 VDD rbl_precharge
xsense1 RBL1 DOUT1 VDD VSS sense_inv
XMloadp1 VDD DOUT1 LOAD1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'  pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMloadn1 LOAD1 DOUT1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'  pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpre2 PRE_N RBL2 VDD rbl_precharge
xsense2 RBL2 DOUT2 VDD VSS sense_inv
XMloadp2 VDD DOUT2 LOAD2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'  pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMloadn2 LOAD2 DOUT2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'  pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpre3 PRE_N RBL3 VDD rbl_precharge
xsense3 RBL3 DOUT3 VDD VSS sense_inv
XMloadp3 VDD DOUT3 LOAD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'  pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMloadn3 LOAD3 DOUT3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'  pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vdd VDD GND {vdd}
Vss VSS GND 0
Vwwl0 WWL0 GND {vdd}
Vwwl1 WWL1 GND pwl({0} {vdd} {t_a+gap} {vdd} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*1/9} {(vdd)+((vneg)-(vdd))*1/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*2/9}  {(vdd)+((vneg)-(vdd))*2/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*3/9} {(vdd)+((vneg)-(vdd))*3/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*4/9}  {(vdd)+((vneg)-(vdd))*4/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*5/9} {(vdd)+((vneg)-(vdd))*5/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*6/9}  {(vdd)+((vneg)-(vdd))*6/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*7/9} {(vdd)+((vneg)-(vdd))*7/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*8/9}  {(vdd)+((vneg)-(vdd))*8/9} {t_a+gap+wwl_edge} {vneg} {t_a+gap+wwl_edge+t_write} {vneg} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*1/9}  {(vneg)+((vdd)-(vneg))*1/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*2/9} {(vneg)+((vdd)-(vneg))*2/9}  {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*3/9} {(vneg)+((vdd)-(vneg))*3/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*4/9}  {(vneg)+((vdd)-(vneg))*4/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*5/9} {(vneg)+((vdd)-(vneg))*5/9}  {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*6/9} {(vneg)+((vdd)-(vneg))*6/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*7/9}  {(vneg)+((vdd)-(vneg))*7/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*8/9} {(vneg)+((vdd)-(vneg))*8/9}  {t_a+gap+2*wwl_edge+t_write} {vdd} {t_d+gap} {vdd} {(t_d+gap)+((t_d+gap+wwl_edge)-(t_d+gap))*1/9} {(vdd)+((vneg)-(vdd))*1/9} {(t_d+gap)+((t_d+gap+wwl_edge)-(t_d+gap))*2/9}  {(vdd)+((vneg)-(vdd))*2/9} {(t_d+gap)+((t_d+gap+wwl_edge)-(t_d+gap))*3/9} {(vdd)+((vneg)-(vdd))*3/9} {(t_d+gap)+((t_d+gap+wwl_edge)-(t_d+gap))*4/9}  {(vdd)+((vneg)-(vdd))*4/9} {(t_d+gap)+((t_d+gap+wwl_edge)-(t_d+gap))*5/9} {(vdd)+((vneg)-(vdd))*5/9} {(t_d+gap)+((t_d+gap+wwl_edge)-(t_d+gap))*6/9}  {(vdd)+((vneg)-(vdd))*6/9} {(t_d+gap)+((t_d+gap+wwl_edge)-(t_d+gap))*7/9} {(vdd)+((vneg)-(vdd))*7/9} {(t_d+gap)+((t_d+gap+wwl_edge)-(t_d+gap))*8/9}  {(vdd)+((vneg)-(vdd))*8/9} {t_d+gap+wwl_edge} {vneg} {t_d+gap+wwl_edge+t_write} {vneg} {(t_d+gap+wwl_edge+t_write)+((t_d+gap+2*wwl_edge+t_write)-(t_d+gap+wwl_edge+t_write))*1/9}  {(vneg)+((vdd)-(vneg))*1/9} {(t_d+gap+wwl_edge+t_write)+((t_d+gap+2*wwl_edge+t_write)-(t_d+gap+wwl_edge+t_write))*2/9} {(vneg)+((vdd)-(vneg))*2/9}  {(t_d+gap+wwl_edge+t_write)+((t_d+gap+2*wwl_edge+t_write)-(t_d+gap+wwl_edge+t_write))*3/9} {(vneg)+((vdd)-(vneg))*3/9} {(t_d+gap+wwl_edge+t_write)+((t_d+gap+2*wwl_edge+t_write)-(t_d+gap+wwl_edge+t_write))*4/9}  {(vneg)+((vdd)-(vneg))*4/9} {(t_d+gap+wwl_edge+t_write)+((t_d+gap+2*wwl_edge+t_write)-(t_d+gap+wwl_edge+t_write))*5/9} {(vneg)+((vdd)-(vneg))*5/9}  {(t_d+gap+wwl_edge+t_write)+((t_d+gap+2*wwl_edge+t_write)-(t_d+gap+wwl_edge+t_write))*6/9} {(vneg)+((vdd)-(vneg))*6/9} {(t_d+gap+wwl_edge+t_write)+((t_d+gap+2*wwl_edge+t_write)-(t_d+gap+wwl_edge+t_write))*7/9}  {(vneg)+((vdd)-(vneg))*7/9} {(t_d+gap+wwl_edge+t_write)+((t_d+gap+2*wwl_edge+t_write)-(t_d+gap+wwl_edge+t_write))*8/9} {(vneg)+((vdd)-(vneg))*8/9}  {t_d+gap+2*wwl_edge+t_write} {vdd} {t_e+gap} {vdd} {(t_e+gap)+((t_e+gap+wwl_edge)-(t_e+gap))*1/9} {(vdd)+((vneg)-(vdd))*1/9} {(t_e+gap)+((t_e+gap+wwl_edge)-(t_e+gap))*2/9}  {(vdd)+((vneg)-(vdd))*2/9} {(t_e+gap)+((t_e+gap+wwl_edge)-(t_e+gap))*3/9} {(vdd)+((vneg)-(vdd))*3/9} {(t_e+gap)+((t_e+gap+wwl_edge)-(t_e+gap))*4/9}  {(vdd)+((vneg)-(vdd))*4/9} {(t_e+gap)+((t_e+gap+wwl_edge)-(t_e+gap))*5/9} {(vdd)+((vneg)-(vdd))*5/9} {(t_e+gap)+((t_e+gap+wwl_edge)-(t_e+gap))*6/9}  {(vdd)+((vneg)-(vdd))*6/9} {(t_e+gap)+((t_e+gap+wwl_edge)-(t_e+gap))*7/9} {(vdd)+((vneg)-(vdd))*7/9} {(t_e+gap)+((t_e+gap+wwl_edge)-(t_e+gap))*8/9}  {(vdd)+((vneg)-(vdd))*8/9} {t_e+gap+wwl_edge} {vneg} {t_e+gap+wwl_edge+t_write} {vneg} {(t_e+gap+wwl_edge+t_write)+((t_e+gap+2*wwl_edge+t_write)-(t_e+gap+wwl_edge+t_write))*1/9}  {(vneg)+((vdd)-(vneg))*1/9} {(t_e+gap+wwl_edge+t_write)+((t_e+gap+2*wwl_edge+t_write)-(t_e+gap+wwl_edge+t_write))*2/9} {(vneg)+((vdd)-(vneg))*2/9}  {(t_e+gap+wwl_edge+t_write)+((t_e+gap+2*wwl_edge+t_write)-(t_e+gap+wwl_edge+t_write))*3/9} {(vneg)+((vdd)-(vneg))*3/9} {(t_e+gap+wwl_edge+t_write)+((t_e+gap+2*wwl_edge+t_write)-(t_e+gap+wwl_edge+t_write))*4/9}  {(vneg)+((vdd)-(vneg))*4/9} {(t_e+gap+wwl_edge+t_write)+((t_e+gap+2*wwl_edge+t_write)-(t_e+gap+wwl_edge+t_write))*5/9} {(vneg)+((vdd)-(vneg))*5/9}  {(t_e+gap+wwl_edge+t_write)+((t_e+gap+2*wwl_edge+t_write)-(t_e+gap+wwl_edge+t_write))*6/9} {(vneg)+((vdd)-(vneg))*6/9} {(t_e+gap+wwl_edge+t_write)+((t_e+gap+2*wwl_edge+t_write)-(t_e+gap+wwl_edge+t_write))*7/9}  {(vneg)+((vdd)-(vneg))*7/9} {(t_e+gap+wwl_edge+t_write)+((t_e+gap+2*wwl_edge+t_write)-(t_e+gap+wwl_edge+t_write))*8/9} {(vneg)+((vdd)-(vneg))*8/9}  {t_e+gap+2*wwl_edge+t_write} {vdd})
Vwwle WWLE GND pwl({0} {vdd} {t_a+gap} {vdd} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*1/9} {(vdd)+((vneg)-(vdd))*1/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*2/9}  {(vdd)+((vneg)-(vdd))*2/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*3/9} {(vdd)+((vneg)-(vdd))*3/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*4/9}  {(vdd)+((vneg)-(vdd))*4/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*5/9} {(vdd)+((vneg)-(vdd))*5/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*6/9}  {(vdd)+((vneg)-(vdd))*6/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*7/9} {(vdd)+((vneg)-(vdd))*7/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*8/9}  {(vdd)+((vneg)-(vdd))*8/9} {t_a+gap+wwl_edge} {vneg} {t_a+gap+wwl_edge+t_write} {vneg} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*1/9}  {(vneg)+((vdd)-(vneg))*1/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*2/9} {(vneg)+((vdd)-(vneg))*2/9}  {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*3/9} {(vneg)+((vdd)-(vneg))*3/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*4/9}  {(vneg)+((vdd)-(vneg))*4/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*5/9} {(vneg)+((vdd)-(vneg))*5/9}  {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*6/9} {(vneg)+((vdd)-(vneg))*6/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*7/9}  {(vneg)+((vdd)-(vneg))*7/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*8/9} {(vneg)+((vdd)-(vneg))*8/9}  {t_a+gap+2*wwl_edge+t_write} {vdd} {t_b+gap} {vdd} {(t_b+gap)+((t_b+gap+wwl_edge)-(t_b+gap))*1/9} {(vdd)+((vneg)-(vdd))*1/9} {(t_b+gap)+((t_b+gap+wwl_edge)-(t_b+gap))*2/9}  {(vdd)+((vneg)-(vdd))*2/9} {(t_b+gap)+((t_b+gap+wwl_edge)-(t_b+gap))*3/9} {(vdd)+((vneg)-(vdd))*3/9} {(t_b+gap)+((t_b+gap+wwl_edge)-(t_b+gap))*4/9}  {(vdd)+((vneg)-(vdd))*4/9} {(t_b+gap)+((t_b+gap+wwl_edge)-(t_b+gap))*5/9} {(vdd)+((vneg)-(vdd))*5/9} {(t_b+gap)+((t_b+gap+wwl_edge)-(t_b+gap))*6/9}  {(vdd)+((vneg)-(vdd))*6/9} {(t_b+gap)+((t_b+gap+wwl_edge)-(t_b+gap))*7/9} {(vdd)+((vneg)-(vdd))*7/9} {(t_b+gap)+((t_b+gap+wwl_edge)-(t_b+gap))*8/9}  {(vdd)+((vneg)-(vdd))*8/9} {t_b+gap+wwl_edge} {vneg} {t_b+gap+wwl_edge+t_write} {vneg} {(t_b+gap+wwl_edge+t_write)+((t_b+gap+2*wwl_edge+t_write)-(t_b+gap+wwl_edge+t_write))*1/9}  {(vneg)+((vdd)-(vneg))*1/9} {(t_b+gap+wwl_edge+t_write)+((t_b+gap+2*wwl_edge+t_write)-(t_b+gap+wwl_edge+t_write))*2/9} {(vneg)+((vdd)-(vneg))*2/9}  {(t_b+gap+wwl_edge+t_write)+((t_b+gap+2*wwl_edge+t_write)-(t_b+gap+wwl_edge+t_write))*3/9} {(vneg)+((vdd)-(vneg))*3/9} {(t_b+gap+wwl_edge+t_write)+((t_b+gap+2*wwl_edge+t_write)-(t_b+gap+wwl_edge+t_write))*4/9}  {(vneg)+((vdd)-(vneg))*4/9} {(t_b+gap+wwl_edge+t_write)+((t_b+gap+2*wwl_edge+t_write)-(t_b+gap+wwl_edge+t_write))*5/9} {(vneg)+((vdd)-(vneg))*5/9}  {(t_b+gap+wwl_edge+t_write)+((t_b+gap+2*wwl_edge+t_write)-(t_b+gap+wwl_edge+t_write))*6/9} {(vneg)+((vdd)-(vneg))*6/9} {(t_b+gap+wwl_edge+t_write)+((t_b+gap+2*wwl_edge+t_write)-(t_b+gap+wwl_edge+t_write))*7/9}  {(vneg)+((vdd)-(vneg))*7/9} {(t_b+gap+wwl_edge+t_write)+((t_b+gap+2*wwl_edge+t_write)-(t_b+gap+wwl_edge+t_write))*8/9} {(vneg)+((vdd)-(vneg))*8/9}  {t_b+gap+2*wwl_edge+t_write} {vdd})
Vwwlo WWLO GND pwl({0} {vdd} {t_a+gap} {vdd} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*1/9} {(vdd)+((vneg)-(vdd))*1/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*2/9}  {(vdd)+((vneg)-(vdd))*2/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*3/9} {(vdd)+((vneg)-(vdd))*3/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*4/9}  {(vdd)+((vneg)-(vdd))*4/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*5/9} {(vdd)+((vneg)-(vdd))*5/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*6/9}  {(vdd)+((vneg)-(vdd))*6/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*7/9} {(vdd)+((vneg)-(vdd))*7/9} {(t_a+gap)+((t_a+gap+wwl_edge)-(t_a+gap))*8/9}  {(vdd)+((vneg)-(vdd))*8/9} {t_a+gap+wwl_edge} {vneg} {t_a+gap+wwl_edge+t_write} {vneg} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*1/9}  {(vneg)+((vdd)-(vneg))*1/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*2/9} {(vneg)+((vdd)-(vneg))*2/9}  {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*3/9} {(vneg)+((vdd)-(vneg))*3/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*4/9}  {(vneg)+((vdd)-(vneg))*4/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*5/9} {(vneg)+((vdd)-(vneg))*5/9}  {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*6/9} {(vneg)+((vdd)-(vneg))*6/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*7/9}  {(vneg)+((vdd)-(vneg))*7/9} {(t_a+gap+wwl_edge+t_write)+((t_a+gap+2*wwl_edge+t_write)-(t_a+gap+wwl_edge+t_write))*8/9} {(vneg)+((vdd)-(vneg))*8/9}  {t_a+gap+2*wwl_edge+t_write} {vdd} {t_c+gap} {vdd} {(t_c+gap)+((t_c+gap+wwl_edge)-(t_c+gap))*1/9} {(vdd)+((vneg)-(vdd))*1/9} {(t_c+gap)+((t_c+gap+wwl_edge)-(t_c+gap))*2/9}  {(vdd)+((vneg)-(vdd))*2/9} {(t_c+gap)+((t_c+gap+wwl_edge)-(t_c+gap))*3/9} {(vdd)+((vneg)-(vdd))*3/9} {(t_c+gap)+((t_c+gap+wwl_edge)-(t_c+gap))*4/9}  {(vdd)+((vneg)-(vdd))*4/9} {(t_c+gap)+((t_c+gap+wwl_edge)-(t_c+gap))*5/9} {(vdd)+((vneg)-(vdd))*5/9} {(t_c+gap)+((t_c+gap+wwl_edge)-(t_c+gap))*6/9}  {(vdd)+((vneg)-(vdd))*6/9} {(t_c+gap)+((t_c+gap+wwl_edge)-(t_c+gap))*7/9} {(vdd)+((vneg)-(vdd))*7/9} {(t_c+gap)+((t_c+gap+wwl_edge)-(t_c+gap))*8/9}  {(vdd)+((vneg)-(vdd))*8/9} {t_c+gap+wwl_edge} {vneg} {t_c+gap+wwl_edge+t_write} {vneg} {(t_c+gap+wwl_edge+t_write)+((t_c+gap+2*wwl_edge+t_write)-(t_c+gap+wwl_edge+t_write))*1/9}  {(vneg)+((vdd)-(vneg))*1/9} {(t_c+gap+wwl_edge+t_write)+((t_c+gap+2*wwl_edge+t_write)-(t_c+gap+wwl_edge+t_write))*2/9} {(vneg)+((vdd)-(vneg))*2/9}  {(t_c+gap+wwl_edge+t_write)+((t_c+gap+2*wwl_edge+t_write)-(t_c+gap+wwl_edge+t_write))*3/9} {(vneg)+((vdd)-(vneg))*3/9} {(t_c+gap+wwl_edge+t_write)+((t_c+gap+2*wwl_edge+t_write)-(t_c+gap+wwl_edge+t_write))*4/9}  {(vneg)+((vdd)-(vneg))*4/9} {(t_c+gap+wwl_edge+t_write)+((t_c+gap+2*wwl_edge+t_write)-(t_c+gap+wwl_edge+t_write))*5/9} {(vneg)+((vdd)-(vneg))*5/9}  {(t_c+gap+wwl_edge+t_write)+((t_c+gap+2*wwl_edge+t_write)-(t_c+gap+wwl_edge+t_write))*6/9} {(vneg)+((vdd)-(vneg))*6/9} {(t_c+gap+wwl_edge+t_write)+((t_c+gap+2*wwl_edge+t_write)-(t_c+gap+wwl_edge+t_write))*7/9}  {(vneg)+((vdd)-(vneg))*7/9} {(t_c+gap+wwl_edge+t_write)+((t_c+gap+2*wwl_edge+t_write)-(t_c+gap+wwl_edge+t_write))*8/9} {(vneg)+((vdd)-(vneg))*8/9}  {t_c+gap+2*wwl_edge+t_write} {vdd})
Vwbl0 WBL0 GND pwl({0} {0} {t_a} {0} {t_a+edge} {0} {t_b} {0} {(t_b)+((t_b+edge)-(t_b))*1/9} {(0)+((vdd)-(0))*1/9} {(t_b)+((t_b+edge)-(t_b))*2/9}  {(0)+((vdd)-(0))*2/9} {(t_b)+((t_b+edge)-(t_b))*3/9} {(0)+((vdd)-(0))*3/9} {(t_b)+((t_b+edge)-(t_b))*4/9} {(0)+((vdd)-(0))*4/9} {(t_b)+((t_b+edge)-(t_b))*5/9}  {(0)+((vdd)-(0))*5/9} {(t_b)+((t_b+edge)-(t_b))*6/9} {(0)+((vdd)-(0))*6/9} {(t_b)+((t_b+edge)-(t_b))*7/9} {(0)+((vdd)-(0))*7/9} {(t_b)+((t_b+edge)-(t_b))*8/9}  {(0)+((vdd)-(0))*8/9} {t_b+edge} {vdd} {t_c} {vdd} {t_c+edge} {vdd} {t_d} {vdd} {t_d+edge} {vdd} {t_e} {vdd} {(t_e)+((t_e+edge)-(t_e))*1/9}  {(vdd)+((0)-(vdd))*1/9} {(t_e)+((t_e+edge)-(t_e))*2/9} {(vdd)+((0)-(vdd))*2/9} {(t_e)+((t_e+edge)-(t_e))*3/9} {(vdd)+((0)-(vdd))*3/9}  {(t_e)+((t_e+edge)-(t_e))*4/9} {(vdd)+((0)-(vdd))*4/9} {(t_e)+((t_e+edge)-(t_e))*5/9} {(vdd)+((0)-(vdd))*5/9} {(t_e)+((t_e+edge)-(t_e))*6/9}  {(vdd)+((0)-(vdd))*6/9} {(t_e)+((t_e+edge)-(t_e))*7/9} {(vdd)+((0)-(vdd))*7/9} {(t_e)+((t_e+edge)-(t_e))*8/9} {(vdd)+((0)-(vdd))*8/9}  {t_e+edge} {0} {t_z} {0} {t_z+edge} {0})
Vwbl1 WBL1 GND pwl({0} {0} {t_a} {0} {(t_a)+((t_a+edge)-(t_a))*1/9} {(0)+((vdd)-(0))*1/9} {(t_a)+((t_a+edge)-(t_a))*2/9} {(0)+((vdd)-(0))*2/9}  {(t_a)+((t_a+edge)-(t_a))*3/9} {(0)+((vdd)-(0))*3/9} {(t_a)+((t_a+edge)-(t_a))*4/9} {(0)+((vdd)-(0))*4/9} {(t_a)+((t_a+edge)-(t_a))*5/9}  {(0)+((vdd)-(0))*5/9} {(t_a)+((t_a+edge)-(t_a))*6/9} {(0)+((vdd)-(0))*6/9} {(t_a)+((t_a+edge)-(t_a))*7/9} {(0)+((vdd)-(0))*7/9} {(t_a)+((t_a+edge)-(t_a))*8/9}  {(0)+((vdd)-(0))*8/9} {t_a+edge} {vdd} {t_b} {vdd} {(t_b)+((t_b+edge)-(t_b))*1/9} {(vdd)+((0)-(vdd))*1/9} {(t_b)+((t_b+edge)-(t_b))*2/9}  {(vdd)+((0)-(vdd))*2/9} {(t_b)+((t_b+edge)-(t_b))*3/9} {(vdd)+((0)-(vdd))*3/9} {(t_b)+((t_b+edge)-(t_b))*4/9} {(vdd)+((0)-(vdd))*4/9}  {(t_b)+((t_b+edge)-(t_b))*5/9} {(vdd)+((0)-(vdd))*5/9} {(t_b)+((t_b+edge)-(t_b))*6/9} {(vdd)+((0)-(vdd))*6/9} {(t_b)+((t_b+edge)-(t_b))*7/9}  {(vdd)+((0)-(vdd))*7/9} {(t_b)+((t_b+edge)-(t_b))*8/9} {(vdd)+((0)-(vdd))*8/9} {t_b+edge} {0} {t_c} {0} {t_c+edge} {0} {t_d} {0} {(t_d)+((t_d+edge)-(t_d))*1/9}  {(0)+((vdd)-(0))*1/9} {(t_d)+((t_d+edge)-(t_d))*2/9} {(0)+((vdd)-(0))*2/9} {(t_d)+((t_d+edge)-(t_d))*3/9} {(0)+((vdd)-(0))*3/9} {(t_d)+((t_d+edge)-(t_d))*4/9}  {(0)+((vdd)-(0))*4/9} {(t_d)+((t_d+edge)-(t_d))*5/9} {(0)+((vdd)-(0))*5/9} {(t_d)+((t_d+edge)-(t_d))*6/9} {(0)+((vdd)-(0))*6/9} {(t_d)+((t_d+edge)-(t_d))*7/9}  {(0)+((vdd)-(0))*7/9} {(t_d)+((t_d+edge)-(t_d))*8/9} {(0)+((vdd)-(0))*8/9} {t_d+edge} {vdd} {t_e} {vdd} {(t_e)+((t_e+edge)-(t_e))*1/9}  {(vdd)+((0)-(vdd))*1/9} {(t_e)+((t_e+edge)-(t_e))*2/9} {(vdd)+((0)-(vdd))*2/9} {(t_e)+((t_e+edge)-(t_e))*3/9} {(vdd)+((0)-(vdd))*3/9}  {(t_e)+((t_e+edge)-(t_e))*4/9} {(vdd)+((0)-(vdd))*4/9} {(t_e)+((t_e+edge)-(t_e))*5/9} {(vdd)+((0)-(vdd))*5/9} {(t_e)+((t_e+edge)-(t_e))*6/9}  {(vdd)+((0)-(vdd))*6/9} {(t_e)+((t_e+edge)-(t_e))*7/9} {(vdd)+((0)-(vdd))*7/9} {(t_e)+((t_e+edge)-(t_e))*8/9} {(vdd)+((0)-(vdd))*8/9}  {t_e+edge} {0} {t_z} {0} {t_z+edge} {0})
Vwbl2 WBL2 GND pwl({0} {0} {t_a} {0} {(t_a)+((t_a+edge)-(t_a))*1/9} {(0)+((vdd)-(0))*1/9} {(t_a)+((t_a+edge)-(t_a))*2/9} {(0)+((vdd)-(0))*2/9}  {(t_a)+((t_a+edge)-(t_a))*3/9} {(0)+((vdd)-(0))*3/9} {(t_a)+((t_a+edge)-(t_a))*4/9} {(0)+((vdd)-(0))*4/9} {(t_a)+((t_a+edge)-(t_a))*5/9}  {(0)+((vdd)-(0))*5/9} {(t_a)+((t_a+edge)-(t_a))*6/9} {(0)+((vdd)-(0))*6/9} {(t_a)+((t_a+edge)-(t_a))*7/9} {(0)+((vdd)-(0))*7/9} {(t_a)+((t_a+edge)-(t_a))*8/9}  {(0)+((vdd)-(0))*8/9} {t_a+edge} {vdd} {t_b} {vdd} {(t_b)+((t_b+edge)-(t_b))*1/9} {(vdd)+((0)-(vdd))*1/9} {(t_b)+((t_b+edge)-(t_b))*2/9}  {(vdd)+((0)-(vdd))*2/9} {(t_b)+((t_b+edge)-(t_b))*3/9} {(vdd)+((0)-(vdd))*3/9} {(t_b)+((t_b+edge)-(t_b))*4/9} {(vdd)+((0)-(vdd))*4/9}  {(t_b)+((t_b+edge)-(t_b))*5/9} {(vdd)+((0)-(vdd))*5/9} {(t_b)+((t_b+edge)-(t_b))*6/9} {(vdd)+((0)-(vdd))*6/9} {(t_b)+((t_b+edge)-(t_b))*7/9}  {(vdd)+((0)-(vdd))*7/9} {(t_b)+((t_b+edge)-(t_b))*8/9} {(vdd)+((0)-(vdd))*8/9} {t_b+edge} {0} {t_c} {0} {t_c+edge} {0} {t_d} {0} {t_d+edge}  {0} {t_e} {0} {(t_e)+((t_e+edge)-(t_e))*1/9} {(0)+((vdd)-(0))*1/9} {(t_e)+((t_e+edge)-(t_e))*2/9} {(0)+((vdd)-(0))*2/9} {(t_e)+((t_e+edge)-(t_e))*3/9}  {(0)+((vdd)-(0))*3/9} {(t_e)+((t_e+edge)-(t_e))*4/9} {(0)+((vdd)-(0))*4/9} {(t_e)+((t_e+edge)-(t_e))*5/9} {(0)+((vdd)-(0))*5/9} {(t_e)+((t_e+edge)-(t_e))*6/9}  {(0)+((vdd)-(0))*6/9} {(t_e)+((t_e+edge)-(t_e))*7/9} {(0)+((vdd)-(0))*7/9} {(t_e)+((t_e+edge)-(t_e))*8/9} {(0)+((vdd)-(0))*8/9} {t_e+edge}  {vdd} {t_z} {vdd} {(t_z)+((t_z+edge)-(t_z))*1/9} {(vdd)+((0)-(vdd))*1/9} {(t_z)+((t_z+edge)-(t_z))*2/9} {(vdd)+((0)-(vdd))*2/9} {(t_z)+((t_z+edge)-(t_z))*3/9}  {(vdd)+((0)-(vdd))*3/9} {(t_z)+((t_z+edge)-(t_z))*4/9} {(vdd)+((0)-(vdd))*4/9} {(t_z)+((t_z+edge)-(t_z))*5/9} {(vdd)+((0)-(vdd))*5/9}  {(t_z)+((t_z+edge)-(t_z))*6/9} {(vdd)+((0)-(vdd))*6/9} {(t_z)+((t_z+edge)-(t_z))*7/9} {(vdd)+((0)-(vdd))*7/9} {(t_z)+((t_z+edge)-(t_z))*8/9}  {(vdd)+((0)-(vdd))*8/9} {t_z+edge} {0})
Vwbl3 WBL3 GND pwl({0} {0} {t_a} {0} {t_a+edge} {0} {t_b} {0} {(t_b)+((t_b+edge)-(t_b))*1/9} {(0)+((vdd)-(0))*1/9} {(t_b)+((t_b+edge)-(t_b))*2/9}  {(0)+((vdd)-(0))*2/9} {(t_b)+((t_b+edge)-(t_b))*3/9} {(0)+((vdd)-(0))*3/9} {(t_b)+((t_b+edge)-(t_b))*4/9} {(0)+((vdd)-(0))*4/9} {(t_b)+((t_b+edge)-(t_b))*5/9}  {(0)+((vdd)-(0))*5/9} {(t_b)+((t_b+edge)-(t_b))*6/9} {(0)+((vdd)-(0))*6/9} {(t_b)+((t_b+edge)-(t_b))*7/9} {(0)+((vdd)-(0))*7/9} {(t_b)+((t_b+edge)-(t_b))*8/9}  {(0)+((vdd)-(0))*8/9} {t_b+edge} {vdd} {t_c} {vdd} {t_c+edge} {vdd} {t_d} {vdd} {(t_d)+((t_d+edge)-(t_d))*1/9} {(vdd)+((0)-(vdd))*1/9}  {(t_d)+((t_d+edge)-(t_d))*2/9} {(vdd)+((0)-(vdd))*2/9} {(t_d)+((t_d+edge)-(t_d))*3/9} {(vdd)+((0)-(vdd))*3/9} {(t_d)+((t_d+edge)-(t_d))*4/9}  {(vdd)+((0)-(vdd))*4/9} {(t_d)+((t_d+edge)-(t_d))*5/9} {(vdd)+((0)-(vdd))*5/9} {(t_d)+((t_d+edge)-(t_d))*6/9} {(vdd)+((0)-(vdd))*6/9}  {(t_d)+((t_d+edge)-(t_d))*7/9} {(vdd)+((0)-(vdd))*7/9} {(t_d)+((t_d+edge)-(t_d))*8/9} {(vdd)+((0)-(vdd))*8/9} {t_d+edge} {0} {t_e}  {0} {(t_e)+((t_e+edge)-(t_e))*1/9} {(0)+((vdd)-(0))*1/9} {(t_e)+((t_e+edge)-(t_e))*2/9} {(0)+((vdd)-(0))*2/9} {(t_e)+((t_e+edge)-(t_e))*3/9}  {(0)+((vdd)-(0))*3/9} {(t_e)+((t_e+edge)-(t_e))*4/9} {(0)+((vdd)-(0))*4/9} {(t_e)+((t_e+edge)-(t_e))*5/9} {(0)+((vdd)-(0))*5/9} {(t_e)+((t_e+edge)-(t_e))*6/9}  {(0)+((vdd)-(0))*6/9} {(t_e)+((t_e+edge)-(t_e))*7/9} {(0)+((vdd)-(0))*7/9} {(t_e)+((t_e+edge)-(t_e))*8/9} {(0)+((vdd)-(0))*8/9} {t_e+edge}  {vdd} {t_z} {vdd} {(t_z)+((t_z+edge)-(t_z))*1/9} {(vdd)+((0)-(vdd))*1/9} {(t_z)+((t_z+edge)-(t_z))*2/9} {(vdd)+((0)-(vdd))*2/9} {(t_z)+((t_z+edge)-(t_z))*3/9}  {(vdd)+((0)-(vdd))*3/9} {(t_z)+((t_z+edge)-(t_z))*4/9} {(vdd)+((0)-(vdd))*4/9} {(t_z)+((t_z+edge)-(t_z))*5/9} {(vdd)+((0)-(vdd))*5/9}  {(t_z)+((t_z+edge)-(t_z))*6/9} {(vdd)+((0)-(vdd))*6/9} {(t_z)+((t_z+edge)-(t_z))*7/9} {(vdd)+((0)-(vdd))*7/9} {(t_z)+((t_z+edge)-(t_z))*8/9}  {(vdd)+((0)-(vdd))*8/9} {t_z+edge} {0})
Vrwlh RWLH GND {vdd}
Vrwl0 RWL0_DRIVE GND pwl({0} {vdd} {t_r} {vdd} {(t_r)+((t_r+edge)-(t_r))*1/9} {(vdd)+((0)-(vdd))*1/9} {(t_r)+((t_r+edge)-(t_r))*2/9}  {(vdd)+((0)-(vdd))*2/9} {(t_r)+((t_r+edge)-(t_r))*3/9} {(vdd)+((0)-(vdd))*3/9} {(t_r)+((t_r+edge)-(t_r))*4/9} {(vdd)+((0)-(vdd))*4/9}  {(t_r)+((t_r+edge)-(t_r))*5/9} {(vdd)+((0)-(vdd))*5/9} {(t_r)+((t_r+edge)-(t_r))*6/9} {(vdd)+((0)-(vdd))*6/9} {(t_r)+((t_r+edge)-(t_r))*7/9}  {(vdd)+((0)-(vdd))*7/9} {(t_r)+((t_r+edge)-(t_r))*8/9} {(vdd)+((0)-(vdd))*8/9} {t_r+edge} {0})
Vpre PRE_N GND pwl({0} {0} {t_pre} {0} {(t_pre)+((t_pre+edge)-(t_pre))*1/9} {(0)+((vdd)-(0))*1/9} {(t_pre)+((t_pre+edge)-(t_pre))*2/9}  {(0)+((vdd)-(0))*2/9} {(t_pre)+((t_pre+edge)-(t_pre))*3/9} {(0)+((vdd)-(0))*3/9} {(t_pre)+((t_pre+edge)-(t_pre))*4/9} {(0)+((vdd)-(0))*4/9}  {(t_pre)+((t_pre+edge)-(t_pre))*5/9} {(0)+((vdd)-(0))*5/9} {(t_pre)+((t_pre+edge)-(t_pre))*6/9} {(0)+((vdd)-(0))*6/9} {(t_pre)+((t_pre+edge)-(t_pre))*7/9}  {(0)+((vdd)-(0))*7/9} {(t_pre)+((t_pre+edge)-(t_pre))*8/9} {(0)+((vdd)-(0))*8/9} {t_pre+edge} {vdd})
Rrwl0 RWL0_DRIVE RWL0 {16*r_rwl} m=1
.param vneg=-0.8 v1_min=0.82 v0_max=0.35
.param t_write=30n wwl_edge=0.8n
.param t_sense=60n t_window=100n
.param r_rwl=100
* The crosscheck's own C_RBL of column 1, its mean from rbl1_zeros_v to VDD, on RBL0 and RBL1
Cload0 RBL0 GND 20.2f
Cload1 RBL1 GND 20.2f
.option abstol=1e-15 chgtol=1e-18
.param edge=0.2n gap=5n
.param slot={t_write+2*wwl_edge+2*gap}
.param t_a=gap t_b={t_a+slot} t_c={t_b+slot} t_d={t_c+slot} t_e={t_d+slot} t_z={t_e+slot}
.param t_pre={t_z+2*gap} t_r={t_pre+edge+gap}
.param t_stop={t_r+edge/2+t_window+gap}
.ic v(xa0.x00_x00_sn)={v1_min} v(xa0.x00_x01_sn)={v1_min} v(xa0.x01_x00_sn)={v0_max} v(xa0.x01_x01_sn)={v0_max}
.ic v(xa0.x00_x10_sn)=0.17 v(xa0.x00_x11_sn)=1.08 v(xa0.x01_x10_sn)=1.08 v(xa0.x01_x11_sn)=0.17
.csparam supply={vdd}
.csparam edge={edge}
.csparam t_sense={t_sense}
.csparam t_window={t_window}
.csparam t_r={t_r}
.csparam t_stop={t_stop}
.control
set numdgt=6
tran 1n $&t_stop 0 1n
let t50 = t_r + edge/2
let t_before = t_r - 1n
let t_sense_at = t50 + t_sense
let t_end = t50 + t_window
meas tran sn1_before_v find v(xa0.x00_x00_sn) at=$&t_before
meas tran sn0_before_v find v(xa0.x01_x01_sn) at=$&t_before
meas tran sn1_zeros_before_v find v(xa0.x00_x01_sn) at=$&t_before
meas tran sn0_zeros_before_v find v(xa0.x01_x00_sn) at=$&t_before
meas tran background1_even_v find v(xa0.x10_x00_sn) at=$&t_before
meas tran background1_odd_v find v(xa0.x10_x10_sn) at=$&t_before
meas tran background0_even_v find v(xa0.x10_x01_sn) at=$&t_before
meas tran sn1_read_v find v(xa0.x00_x00_sn) at=$&t_sense_at
meas tran sn0_read_v find v(xa0.x01_x01_sn) at=$&t_sense_at
meas tran partner0_read_v find v(xa0.x00_x10_sn) at=$&t_sense_at
meas tran partner1_read_v find v(xa0.x01_x11_sn) at=$&t_sense_at
meas tran background1_read_v find v(xa0.x10_x00_sn) at=$&t_sense_at
meas tran sn1_zeros_read_v find v(xa0.x00_x01_sn) at=$&t_sense_at
meas tran partner1_zeros_read_v find v(xa0.x00_x11_sn) at=$&t_sense_at
meas tran background0_read_v find v(xa0.x10_x01_sn) at=$&t_sense_at
meas tran rwl0_read_v find v(RWL0) at=$&t_sense_at
meas tran rbl1_ones_v find v(RBL0) at=$&t_sense_at
meas tran rbl0_ones_v find v(RBL3) at=$&t_sense_at
meas tran rbl1_zeros_v find v(RBL1) at=$&t_sense_at
meas tran rbl0_zeros_v find v(RBL2) at=$&t_sense_at
meas tran rbl1_ones_end_v find v(RBL0) at=$&t_end
meas tran rbl0_ones_end_v find v(RBL3) at=$&t_end
meas tran rbl1_zeros_end_v find v(RBL1) at=$&t_end
meas tran rbl0_zeros_end_v find v(RBL2) at=$&t_end
meas tran rbl0_zeros_low_v min v(RBL2) from=$&t50 to=$&t_end
let rwl0_read_mv = rwl0_read_v*1000
echo rwl0_read_mv = $&rwl0_read_mv
let t_mean = t_end - 10n
meas tran iclamp_a avg i(Vrwl0) from=$&t_mean to=$&t_end
let rbl0_low = rbl0_ones_v
if rbl0_zeros_v < rbl0_low
let rbl0_low = rbl0_zeros_v
end
let rbl1_high = rbl1_ones_v
if rbl1_zeros_v > rbl1_high
let rbl1_high = rbl1_zeros_v
end
let sep_mv = (rbl0_low - rbl1_high)*1000
let sep_ones_mv = (rbl0_ones_v - rbl1_ones_v)*1000
let sep_zeros_mv = (rbl0_zeros_v - rbl1_zeros_v)*1000
let vclamp_mv = rbl1_ones_end_v*1000
let iclamp_ua = iclamp_a*1e6
echo sep_mv = $&sep_mv
echo sep_ones_mv = $&sep_ones_mv
echo sep_zeros_mv = $&sep_zeros_mv
echo vclamp_mv = $&vclamp_mv
echo iclamp_ua = $&iclamp_ua
let half = supply/2
let errors = 0
let when = 0
while when < 2
let t_at = t_sense_at
if when > 0.5
let t_at = t_end
end
meas tran dout1_ones_v find v(DOUT0) at=$&t_at
meas tran dout0_ones_v find v(DOUT3) at=$&t_at
meas tran dout1_zeros_v find v(DOUT1) at=$&t_at
meas tran dout0_zeros_v find v(DOUT2) at=$&t_at
echo read at $&t_at s: 1s give $&dout1_ones_v $&dout1_zeros_v V and 0s $&dout0_ones_v $&dout0_zeros_v V
if dout1_ones_v < half
let errors = errors + 1
end
if dout1_zeros_v < half
let errors = errors + 1
end
if dout0_ones_v > half
let errors = errors + 1
end
if dout0_zeros_v > half
let errors = errors + 1
end
let when = when + 1
end
echo errors = $&errors
let access_ns = 0
let reached = 1
meas tran dout1_ones_start find v(DOUT0) at=$&t50
meas tran dout1_zeros_start find v(DOUT1) at=$&t50
meas tran dout1_ones_peak max v(DOUT0) from=$&t50 to=$&t_end
meas tran dout1_zeros_peak max v(DOUT1) from=$&t50 to=$&t_end
if dout1_ones_start > half
let reached = 0
end
if dout1_zeros_start > half
let reached = 0
end
if dout1_ones_peak < half
let reached = 0
end
if dout1_zeros_peak < half
let reached = 0
end
if reached > 0.5
meas tran t_ones when v(DOUT0)=$&half rise=1 from=$&t50
meas tran t_zeros when v(DOUT1)=$&half rise=1 from=$&t50
let access_ns = (t_ones - t50)*1e9
if t_zeros > t_ones
let access_ns = (t_zeros - t50)*1e9
end
echo access_ns = $&access_ns
else
echo note: DOUT of a weak 1 did not rise through VDD/2 after the edge and no access time is printed
end
let steps = length(time)
echo steps = $&steps
.endc
.subckt rbl_precharge PRE_N RBL VDD
XMpre RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)  * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt sense_inv RBL DOUT VDD VSS
XMup DOUT RBL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.36 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)  * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMdown DOUT RBL VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)  * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt gc2t WWL WBL RWL RBL VDD VSS
XMW SN WWL WBL VDD sky130_fd_pr__pfet_01v8_hvt L=0.25 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)  * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR RBL SN RWL VSS sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)  * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
.GLOBAL GND
.param vdd=0.9
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
