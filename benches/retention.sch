v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc2t retention bench: x00 holds a 0 and x01 a 1, each written with the shortest pulse over the opposite value, then their partners x10 and x11 are rewritten (0 to 1 and 1 to 0). WBL0 then stays at VDD and WBL1 at VSS, the levels that disturb the two stored values.} -300 -520 0 0 0.3 0.3 {}
C {gc2t_tile.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l1 lab=WWL0}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l2 lab=WWL1}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l3 lab=RWL0}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l4 lab=RWL1}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l5 lab=WBL0}
C {devices/lab_pin.sym} -80 10 0 0 {name=l6 lab=WBL1}
C {devices/lab_pin.sym} -80 30 0 0 {name=l7 lab=RBL0}
C {devices/lab_pin.sym} -80 50 0 0 {name=l8 lab=RBL1}
C {devices/lab_pin.sym} -80 70 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -80 90 0 0 {name=l10 lab=VSS}
C {devices/vsource.sym} 200 -200 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l20 lab=VDD}
C {devices/gnd.sym} 200 -170 0 0 {name=l21 lab=GND}
C {devices/vsource.sym} 340 -200 0 0 {name=Vrwl0 value="\{vdd\}"}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l22 lab=RWL0}
C {devices/gnd.sym} 340 -170 0 0 {name=l23 lab=GND}
C {devices/vsource.sym} 480 -200 0 0 {name=Vrwl1 value="\{vdd\}"}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l24 lab=RWL1}
C {devices/gnd.sym} 480 -170 0 0 {name=l25 lab=GND}
C {devices/vsource.sym} 620 -200 0 0 {name=Vrbl0 value="\{vdd\}"}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l26 lab=RBL0}
C {devices/gnd.sym} 620 -170 0 0 {name=l27 lab=GND}
C {devices/vsource.sym} 760 -200 0 0 {name=Vrbl1 value="\{vdd\}"}
C {devices/lab_pin.sym} 760 -230 0 0 {name=l28 lab=RBL1}
C {devices/gnd.sym} 760 -170 0 0 {name=l29 lab=GND}
C {devices/vsource.sym} 200 60 0 0 {name=Vwwl0 value="tcleval(pwl([::bugram::pwl \{0 vdd t_b vdd t_b+wwl_edge vneg t_b+width vneg t_b+width+wwl_edge vdd t_c vdd t_c+wwl_edge vneg t_c+wwl_edge+t_write vneg t_end vdd\}]))"}
C {devices/lab_pin.sym} 200 30 0 0 {name=l30 lab=WWL0}
C {devices/gnd.sym} 200 90 0 0 {name=l31 lab=GND}
C {devices/vsource.sym} 340 60 0 0 {name=Vwwl1 value="tcleval(pwl([::bugram::pwl \{0 vdd t_a vdd t_a+wwl_edge vneg t_a+width vneg t_a+width+wwl_edge vdd t_d vdd t_d+wwl_edge vneg t_d+width vneg t_d+width+wwl_edge vdd\}]))"}
C {devices/lab_pin.sym} 340 30 0 0 {name=l32 lab=WWL1}
C {devices/gnd.sym} 340 90 0 0 {name=l33 lab=GND}
C {devices/vsource.sym} 480 60 0 0 {name=Vwbl0 value="tcleval(pwl([::bugram::pwl \{0 0 t_b-10n 0 t_b-10n+edge vdd t_c-10n vdd t_c-10n+edge 0 t_d-10n 0 t_d-10n+edge vdd\}]))"}
C {devices/lab_pin.sym} 480 30 0 0 {name=l34 lab=WBL0}
C {devices/gnd.sym} 480 90 0 0 {name=l35 lab=GND}
C {devices/vsource.sym} 620 60 0 0 {name=Vwbl1 value="tcleval(pwl([::bugram::pwl \{0 vdd t_b-10n vdd t_b-10n+edge 0 t_c-10n 0 t_c-10n+edge vdd t_d-10n vdd t_d-10n+edge 0\}]))"}
C {devices/lab_pin.sym} 620 30 0 0 {name=l36 lab=WBL1}
C {devices/gnd.sym} 620 90 0 0 {name=l37 lab=GND}
C {devices/vsource.sym} 900 60 0 0 {name=Vss value=0}
C {devices/lab_pin.sym} 900 30 0 0 {name=l90 lab=VSS}
C {devices/gnd.sym} 900 90 0 0 {name=l91 lab=GND}
C {devices/code_shown.sym} -300 300 0 0 {name=design only_toplevel=false value="tcleval(* design values of designs/gc2t.tcl
.param vneg=[::bugram::param gc2t vneg] v1_min=[::bugram::param gc2t v1_min] v0_max=[::bugram::param gc2t v0_max]
.param t_write=[::bugram::param gc2t t_write_ns]n wwl_edge=[::bugram::param gc2t wwl_edge_ns]n)"}
C {devices/code_shown.sym} 300 300 0 0 {name=bench only_toplevel=false value="* SN holds about 1 fC, so the charge tolerance comes down from its default of 10 fC.
.option abstol=1e-18 chgtol=1e-18

* TIMING
* The partners are written first, then the opposite values, then the data
* with the shortest pulse, and the partners are rewritten 20 ns after it.
* WWL edges take wwl_edge from the design, WBL edges take edge. WBL changes
* while both WWL are at VDD, 10 ns after the last WWL edge has ended.
* Every WWL and WBL edge carries breakpoints from ::bugram::pwl, so that no
* time step spans a whole edge.
.param edge=0.2n width=200n span=200m
.param t_a=1n t_b=\{t_a+width+wwl_edge+20n\} t_c=\{t_b+width+wwl_edge+20n\}
.param t_end=\{t_c+2*wwl_edge+t_write\} t_d=\{t_end+20n\}
.csparam v1_min=\{v1_min\}
.csparam v0_max=\{v0_max\}
.csparam wwl_edge=\{wwl_edge\}
.csparam width=\{width\}
.csparam span=\{span\}
.csparam t_end=\{t_end\}
.csparam t_d=\{t_d\}

.control
set numdgt=6
let tstop = t_end + span
let tmax = span/2000
tran 1n $&tstop 0 $&tmax

* LEVELS
let t_after = t_d + width + wwl_edge + 20n
let t_last = tstop - tmax/10
meas tran v0_release_v find v(xdut.x00.sn) at=$&t_end
meas tran v1_release_v find v(xdut.x01.sn) at=$&t_end
meas tran v0_after_partner_v find v(xdut.x00.sn) at=$&t_after
meas tran v1_after_partner_v find v(xdut.x01.sn) at=$&t_after
meas tran v0_peak_v max v(xdut.x00.sn) from=$&t_end to=$&t_last
meas tran v1_low_v min v(xdut.x01.sn) from=$&t_end to=$&t_last
meas tran v0_end_v find v(xdut.x00.sn) at=$&t_last
meas tran v1_end_v find v(xdut.x01.sn) at=$&t_last

* RETENTION
* A level that never leaves its bound gives the span as a lower bound.
let tret0 = span*1e6
let bound0 = 1
if v0_release_v >= v0_max
  let tret0 = 0
  let bound0 = 0
else
  if v0_peak_v > v0_max
    meas tran t0_cross when v(xdut.x00.sn)=$&v0_max rise=1 from=$&t_end
    let tret0 = (t0_cross - t_end)*1e6
    let bound0 = 0
  end
end
let tret1 = span*1e6
let bound1 = 1
if v1_release_v <= v1_min
  let tret1 = 0
  let bound1 = 0
else
  if v1_low_v < v1_min
    meas tran t1_cross when v(xdut.x01.sn)=$&v1_min fall=1 from=$&t_end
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
if bound > 0.5
  echo note: no level left its bound within the simulated span so tret_us is a lower bound
end
echo tret_us = $&tret
echo tret0_us = $&tret0
echo tret1_us = $&tret1
echo lower_bound = $&bound
let steps = length(time)
echo steps = $&steps
.endc
"}
