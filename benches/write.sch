v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc2t write bench: row 0 is written with 200 ns pulses, a 1 over a 0 in x00 and a 0 over a 1 in x01, then row 1 a 1 over a 1 and a 0 over a 0, then row 0 the opposite values with the shortest pulse of the design. The stress covers every pair of terminals of the eight devices.} -300 -520 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 340 -200 0 0 {name=Vss value="0"}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l22 lab=VSS}
C {devices/gnd.sym} 340 -170 0 0 {name=l23 lab=GND}
C {devices/vsource.sym} 480 -200 0 0 {name=Vrwl0 value="\{vdd\}"}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l24 lab=RWL0}
C {devices/gnd.sym} 480 -170 0 0 {name=l25 lab=GND}
C {devices/vsource.sym} 620 -200 0 0 {name=Vrwl1 value="\{vdd\}"}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l26 lab=RWL1}
C {devices/gnd.sym} 620 -170 0 0 {name=l27 lab=GND}
C {devices/vsource.sym} 760 -200 0 0 {name=Vrbl0 value="\{vdd\}"}
C {devices/lab_pin.sym} 760 -230 0 0 {name=l28 lab=RBL0}
C {devices/gnd.sym} 760 -170 0 0 {name=l29 lab=GND}
C {devices/vsource.sym} 200 60 0 0 {name=Vrbl1 value="\{vdd\}"}
C {devices/lab_pin.sym} 200 30 0 0 {name=l30 lab=RBL1}
C {devices/gnd.sym} 200 90 0 0 {name=l31 lab=GND}
C {devices/vsource.sym} 340 60 0 0 {name=Vwwl0 value="tcleval(pwl([::bugram::pwl \{0 vdd t_a vdd t_a+wwl_edge vneg t_a+width vneg t_a+width+wwl_edge vdd t_c vdd t_c+wwl_edge vneg t_c+width vneg t_c+width+wwl_edge vdd t_e vdd t_e+wwl_edge vneg t_e+wwl_edge+t_write vneg t_end vdd\}]))"}
C {devices/lab_pin.sym} 340 30 0 0 {name=l32 lab=WWL0}
C {devices/gnd.sym} 340 90 0 0 {name=l33 lab=GND}
C {devices/vsource.sym} 480 60 0 0 {name=Vwwl1 value="tcleval(pwl([::bugram::pwl \{0 vdd t_b vdd t_b+wwl_edge vneg t_b+width vneg t_b+width+wwl_edge vdd t_d vdd t_d+wwl_edge vneg t_d+width vneg t_d+width+wwl_edge vdd\}]))"}
C {devices/lab_pin.sym} 480 30 0 0 {name=l34 lab=WWL1}
C {devices/gnd.sym} 480 90 0 0 {name=l35 lab=GND}
C {devices/vsource.sym} 620 60 0 0 {name=Vwbl0 value="tcleval(pwl([::bugram::pwl \{0 0 t_b-10n 0 t_b-10n+edge vdd t_e-10n vdd t_e-10n+edge 0\}]))"}
C {devices/lab_pin.sym} 620 30 0 0 {name=l36 lab=WBL0}
C {devices/gnd.sym} 620 90 0 0 {name=l37 lab=GND}
C {devices/vsource.sym} 760 60 0 0 {name=Vwbl1 value="tcleval(pwl([::bugram::pwl \{0 vdd t_b-10n vdd t_b-10n+edge 0 t_e-10n 0 t_e-10n+edge vdd\}]))"}
C {devices/lab_pin.sym} 760 30 0 0 {name=l38 lab=WBL1}
C {devices/gnd.sym} 760 90 0 0 {name=l39 lab=GND}
C {devices/code_shown.sym} -300 300 0 0 {name=design only_toplevel=false value="tcleval(* design values of designs/gc2t.tcl
.param vneg=[::bugram::param gc2t vneg] t_write=[::bugram::param gc2t t_write_ns]n wwl_edge=[::bugram::param gc2t wwl_edge_ns]n)"}
C {devices/code_shown.sym} 300 300 0 0 {name=bench only_toplevel=false value="* SN holds about 1 fC, so the charge tolerance comes down from its default of 10 fC.
.option abstol=1e-15 chgtol=1e-18

* TIMING
* WWL edges take wwl_edge from the design, WBL edges take edge. WBL changes
* while both WWL are at VDD, 10 ns after the last WWL edge has ended.
* Every WWL and WBL edge carries breakpoints from ::bugram::pwl, so that no
* time step spans a whole edge.
.param edge=0.2n width=200n
.param t_a=1n t_b=\{t_a+width+wwl_edge+20n\} t_c=\{t_b+width+wwl_edge+20n\}
.param t_d=\{t_c+width+wwl_edge+20n\} t_e=\{t_d+width+wwl_edge+20n\}
.param t_end=\{t_e+2*wwl_edge+t_write\} t_stop=\{t_end+20n\}
.csparam wwl_edge=\{wwl_edge\}
.csparam width=\{width\}
.csparam t_c=\{t_c\}
.csparam t_end=\{t_end\}
.csparam t_stop=\{t_stop\}

.control
set numdgt=6
tran 10p $&t_stop 0 0.1n

* T90 OF THE 200 NS WRITE
* x00 takes a 1 over a 0, x01 a 0 over a 1. The final level is the one at
* the end of the pulse, before release. t90 counts from the 50 % point of the
* falling WWL edge.
let t_edge = t_c + wwl_edge/2
let t_final = t_c + width
meas tran v1_from_v find v(xdut.x00.sn) at=$&t_c
meas tran v1_final_v find v(xdut.x00.sn) at=$&t_final
meas tran v0_from_v find v(xdut.x01.sn) at=$&t_c
meas tran v0_final_v find v(xdut.x01.sn) at=$&t_final
let v90_1 = v1_from_v + 0.9*(v1_final_v - v1_from_v)
let v90_0 = v0_from_v + 0.9*(v0_final_v - v0_from_v)
meas tran t90_1_at when v(xdut.x00.sn)=$&v90_1 rise=1 from=$&t_c
meas tran t90_0_at when v(xdut.x01.sn)=$&v90_0 fall=1 from=$&t_c
let t90_1_ns = (t90_1_at - t_edge)*1e9
let t90_0_ns = (t90_0_at - t_edge)*1e9
let t90_ns = t90_1_ns
if t90_0_ns > t90_1_ns
  let t90_ns = t90_0_ns
end
echo t90_ns = $&t90_ns
echo t90_1_ns = $&t90_1_ns
echo t90_0_ns = $&t90_0_ns

* LEVELS LEFT BY THE SHORTEST PULSE
* x00 takes a 0 over a 1 and x01 a 1 over a 0, read at the end of the release edge.
meas tran v0_short_v find v(xdut.x00.sn) at=$&t_end
meas tran v1_short_v find v(xdut.x01.sn) at=$&t_end

* STRESS
* every pair of terminals of MW (SN, WWL, WBL, n-well at VDD) and MR (RBL, SN, RWL, VSS) in the four cells
let vstress_v = 0
let across = vecmax(abs(v(xdut.x00.sn) - v(WWL0)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x00.sn) - v(WBL0)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x00.sn) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WWL0) - v(WBL0)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WWL0) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WBL0) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL0) - v(xdut.x00.sn)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL0) - v(RWL0)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL0) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x00.sn) - v(RWL0)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x00.sn) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RWL0) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x01.sn) - v(WWL0)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x01.sn) - v(WBL1)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x01.sn) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WWL0) - v(WBL1)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WWL0) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WBL1) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL1) - v(xdut.x01.sn)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL1) - v(RWL0)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL1) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x01.sn) - v(RWL0)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x01.sn) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RWL0) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x10.sn) - v(WWL1)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x10.sn) - v(WBL0)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x10.sn) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WWL1) - v(WBL0)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WWL1) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WBL0) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL0) - v(xdut.x10.sn)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL0) - v(RWL1)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL0) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x10.sn) - v(RWL1)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x10.sn) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RWL1) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x11.sn) - v(WWL1)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x11.sn) - v(WBL1)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x11.sn) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WWL1) - v(WBL1)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WWL1) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(WBL1) - v(VDD)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL1) - v(xdut.x11.sn)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL1) - v(RWL1)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RBL1) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x11.sn) - v(RWL1)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(xdut.x11.sn) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
let across = vecmax(abs(v(RWL1) - v(VSS)))
if across > vstress_v
  let vstress_v = across
end
echo vstress_v = $&vstress_v
.endc
"}
