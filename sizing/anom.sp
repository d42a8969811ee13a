* MW 0.42 um wide at L = 0.35 and 0.5 um, 0.9 V across in hold
.include run.spice
.option gmin=1e-15 abstol=1e-18

Vsn sn 0 0
Vwbl wbl 0 {vdd}
Vdd vdd 0 {vdd}
Vm35 sn sn35 0
Xmw35 sn35 vdd wbl vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
Vm50 sn sn50 0
Xmw50 sn50 vdd wbl vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

.control
op
let vth35 = @m.xmw35.msky130_fd_pr__pfet_01v8_hvt[vth]
let vth50 = @m.xmw50.msky130_fd_pr__pfet_01v8_hvt[vth]
let i35 = -i(vm35)*1e15
let i50 = -i(vm50)*1e15
echo "vth_v_at_l350nm = $&vth35"
echo "vth_v_at_l500nm = $&vth50"
echo "isn_fa_at_l350nm = $&i35"
echo "isn_fa_at_l500nm = $&i50"
.endc
.end
