v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc2t hold bench: row 0 takes 0 1 0 1, each written with the shortest pulse over the opposite value, and holds it for the design's hold time t_hold_us with WBL at VSS, RBL precharged and RWL and WWL at VDD. Rows 1, 2 and 3 are then each written with 0 1 0 1 and then 1 0 1 0 and read after every write, so every WBL sits at both levels, every RBL is pulled down by reads of a 1, and the partners of row 0 end at the values that disturb it. Row 0 is read last through the sense inverters.} -300 -620 0 0 0.3 0.3 {}
T {Every RWL source drives its row through 16 * r_rwl_ohm / 2, the row driver's resistance scaled so that the two columns reading a 1 draw the current of a row of 16 columns.} -300 -560 0 0 0.3 0.3 {}
C {gc2t_array.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l1 lab=WWL0}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l2 lab=WWL1}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l3 lab=WWL2}
C {devices/lab_pin.sym} -80 -110 0 0 {name=l4 lab=WWL3}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l5 lab=RWL0}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l6 lab=RWL1}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l7 lab=RWL2}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l8 lab=RWL3}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l9 lab=WBL0}
C {devices/lab_pin.sym} -80 10 0 0 {name=l10 lab=WBL1}
C {devices/lab_pin.sym} -80 30 0 0 {name=l11 lab=WBL2}
C {devices/lab_pin.sym} -80 50 0 0 {name=l12 lab=WBL3}
C {devices/lab_pin.sym} -80 70 0 0 {name=l13 lab=RBL0}
C {devices/lab_pin.sym} -80 90 0 0 {name=l14 lab=RBL1}
C {devices/lab_pin.sym} -80 110 0 0 {name=l15 lab=RBL2}
C {devices/lab_pin.sym} -80 130 0 0 {name=l16 lab=RBL3}
C {devices/lab_pin.sym} -80 150 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -80 170 0 0 {name=l18 lab=VSS}
C {rbl_precharge.sym} 280 300 0 0 {name=xpre0}
C {devices/lab_pin.sym} 200 280 0 0 {name=l100 lab=PRE_N}
C {devices/lab_pin.sym} 200 300 0 0 {name=l101 lab=RBL0}
C {devices/lab_pin.sym} 200 320 0 0 {name=l102 lab=VDD}
C {rbl_precharge.sym} 420 300 0 0 {name=xpre1}
C {devices/lab_pin.sym} 340 280 0 0 {name=l103 lab=PRE_N}
C {devices/lab_pin.sym} 340 300 0 0 {name=l104 lab=RBL1}
C {devices/lab_pin.sym} 340 320 0 0 {name=l105 lab=VDD}
C {rbl_precharge.sym} 560 300 0 0 {name=xpre2}
C {devices/lab_pin.sym} 480 280 0 0 {name=l106 lab=PRE_N}
C {devices/lab_pin.sym} 480 300 0 0 {name=l107 lab=RBL2}
C {devices/lab_pin.sym} 480 320 0 0 {name=l108 lab=VDD}
C {rbl_precharge.sym} 700 300 0 0 {name=xpre3}
C {devices/lab_pin.sym} 620 280 0 0 {name=l109 lab=PRE_N}
C {devices/lab_pin.sym} 620 300 0 0 {name=l110 lab=RBL3}
C {devices/lab_pin.sym} 620 320 0 0 {name=l111 lab=VDD}
C {sense_inv.sym} 280 480 0 0 {name=xsense0}
C {devices/lab_pin.sym} 200 450 0 0 {name=l112 lab=RBL0}
C {devices/lab_pin.sym} 200 470 0 0 {name=l113 lab=DOUT0}
C {devices/lab_pin.sym} 200 490 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 200 510 0 0 {name=l115 lab=VSS}
C {sense_inv.sym} 420 480 0 0 {name=xsense1}
C {devices/lab_pin.sym} 340 450 0 0 {name=l116 lab=RBL1}
C {devices/lab_pin.sym} 340 470 0 0 {name=l117 lab=DOUT1}
C {devices/lab_pin.sym} 340 490 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 340 510 0 0 {name=l119 lab=VSS}
C {sense_inv.sym} 560 480 0 0 {name=xsense2}
C {devices/lab_pin.sym} 480 450 0 0 {name=l120 lab=RBL2}
C {devices/lab_pin.sym} 480 470 0 0 {name=l121 lab=DOUT2}
C {devices/lab_pin.sym} 480 490 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 480 510 0 0 {name=l123 lab=VSS}
C {sense_inv.sym} 700 480 0 0 {name=xsense3}
C {devices/lab_pin.sym} 620 450 0 0 {name=l124 lab=RBL3}
C {devices/lab_pin.sym} 620 470 0 0 {name=l125 lab=DOUT3}
C {devices/lab_pin.sym} 620 490 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 620 510 0 0 {name=l127 lab=VSS}
C {devices/vsource.sym} 200 -400 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l128 lab=VDD}
C {devices/gnd.sym} 200 -370 0 0 {name=l129 lab=GND}
C {devices/vsource.sym} 340 -400 0 0 {name=Vss value="0"}
C {devices/lab_pin.sym} 340 -430 0 0 {name=l130 lab=VSS}
C {devices/gnd.sym} 340 -370 0 0 {name=l131 lab=GND}
C {devices/vsource.sym} 480 -400 0 0 {name=Vpre value="tcleval(pwl([::bugram::pwl [concat \{0 0\} [::bugram::train \{t_s0+t_pre 0 t_s0+t_pre+edge vdd t_s0+t_on vdd t_s0+t_on+edge 0\} t_slot 7]]]))"}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l132 lab=PRE_N}
C {devices/gnd.sym} 480 -370 0 0 {name=l133 lab=GND}
C {devices/vsource.sym} 200 -250 0 0 {name=Vwwl0 value="tcleval(pwl([::bugram::pwl \{0 vdd t_a vdd t_a+wwl_edge vneg t_a+width vneg t_a+width+wwl_edge vdd t_b vdd t_b+wwl_edge vneg t_b+wwl_edge+t_write vneg t_end vdd\}]))"}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l134 lab=WWL0}
C {devices/gnd.sym} 200 -220 0 0 {name=l135 lab=GND}
C {devices/vsource.sym} 340 -250 0 0 {name=Vwwl1 value="tcleval(pwl([::bugram::pwl [concat \{0 vdd\} [::bugram::train \{t_s0 vdd t_s0+wwl_edge vneg t_s0+wwl_edge+t_write vneg t_s0+2*wwl_edge+t_write vdd\} t_slot 2]]]))"}
C {devices/lab_pin.sym} 340 -280 0 0 {name=l136 lab=WWL1}
C {devices/gnd.sym} 340 -220 0 0 {name=l137 lab=GND}
C {devices/vsource.sym} 480 -250 0 0 {name=Vwwl2 value="tcleval(pwl([::bugram::pwl [concat \{0 vdd\} [::bugram::train \{t_s2 vdd t_s2+wwl_edge vneg t_s2+wwl_edge+t_write vneg t_s2+2*wwl_edge+t_write vdd\} t_slot 2]]]))"}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l138 lab=WWL2}
C {devices/gnd.sym} 480 -220 0 0 {name=l139 lab=GND}
C {devices/vsource.sym} 620 -250 0 0 {name=Vwwl3 value="tcleval(pwl([::bugram::pwl [concat \{0 vdd\} [::bugram::train \{t_s4 vdd t_s4+wwl_edge vneg t_s4+wwl_edge+t_write vneg t_s4+2*wwl_edge+t_write vdd\} t_slot 2]]]))"}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l140 lab=WWL3}
C {devices/gnd.sym} 620 -220 0 0 {name=l141 lab=GND}
C {devices/vsource.sym} 200 -100 0 0 {name=Vrwl0 value="tcleval(pwl([::bugram::pwl \{0 vdd t_r0 vdd t_r0+edge 0 t_r0+edge+t_window 0 t_r0+2*edge+t_window vdd\}]))"}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l142 lab=RWL0_DRIVER}
C {devices/gnd.sym} 200 -70 0 0 {name=l143 lab=GND}
C {devices/vsource.sym} 340 -100 0 0 {name=Vrwl1 value="tcleval(pwl([::bugram::pwl [concat \{0 vdd\} [::bugram::train \{t_s0+t_read vdd t_s0+t_read+edge 0 t_s0+t_read+edge+t_window 0 t_s0+t_read+2*edge+t_window vdd\} t_slot 2]]]))"}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l144 lab=RWL1_DRIVER}
C {devices/gnd.sym} 340 -70 0 0 {name=l145 lab=GND}
C {devices/vsource.sym} 480 -100 0 0 {name=Vrwl2 value="tcleval(pwl([::bugram::pwl [concat \{0 vdd\} [::bugram::train \{t_s2+t_read vdd t_s2+t_read+edge 0 t_s2+t_read+edge+t_window 0 t_s2+t_read+2*edge+t_window vdd\} t_slot 2]]]))"}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l146 lab=RWL2_DRIVER}
C {devices/gnd.sym} 480 -70 0 0 {name=l147 lab=GND}
C {devices/vsource.sym} 620 -100 0 0 {name=Vrwl3 value="tcleval(pwl([::bugram::pwl [concat \{0 vdd\} [::bugram::train \{t_s4+t_read vdd t_s4+t_read+edge 0 t_s4+t_read+edge+t_window 0 t_s4+t_read+2*edge+t_window vdd\} t_slot 2]]]))"}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l148 lab=RWL3_DRIVER}
C {devices/gnd.sym} 620 -70 0 0 {name=l149 lab=GND}
C {devices/res.sym} 760 -100 0 0 {name=Rrwl0 value="\{16*r_rwl/2\}" m=1}
C {devices/lab_pin.sym} 760 -130 0 0 {name=l150 lab=RWL0_DRIVER}
C {devices/lab_pin.sym} 760 -70 0 0 {name=l151 lab=RWL0}
C {devices/res.sym} 900 -100 0 0 {name=Rrwl1 value="\{16*r_rwl/2\}" m=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l152 lab=RWL1_DRIVER}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l153 lab=RWL1}
C {devices/res.sym} 1040 -100 0 0 {name=Rrwl2 value="\{16*r_rwl/2\}" m=1}
C {devices/lab_pin.sym} 1040 -130 0 0 {name=l154 lab=RWL2_DRIVER}
C {devices/lab_pin.sym} 1040 -70 0 0 {name=l155 lab=RWL2}
C {devices/res.sym} 1180 -100 0 0 {name=Rrwl3 value="\{16*r_rwl/2\}" m=1}
C {devices/lab_pin.sym} 1180 -130 0 0 {name=l156 lab=RWL3_DRIVER}
C {devices/lab_pin.sym} 1180 -70 0 0 {name=l157 lab=RWL3}
C {devices/vsource.sym} 200 50 0 0 {name=Vwbl0 value="tcleval(pwl([::bugram::pwl [concat \{0 0 t_a-gap 0 t_a-gap+edge vdd t_b-gap vdd t_b-gap+edge 0\} [::bugram::train \{t_s1-gap 0 t_s1-gap+edge vdd t_s1+t_wend+gap vdd t_s1+t_wend+gap+edge 0\} 2*t_slot 3]]]))"}
C {devices/lab_pin.sym} 200 20 0 0 {name=l158 lab=WBL0}
C {devices/gnd.sym} 200 80 0 0 {name=l159 lab=GND}
C {devices/vsource.sym} 340 50 0 0 {name=Vwbl1 value="tcleval(pwl([::bugram::pwl [concat \{0 0 t_b-gap 0 t_b-gap+edge vdd t_end+gap vdd t_end+gap+edge 0\} [::bugram::train \{t_s0-gap 0 t_s0-gap+edge vdd t_s0+t_wend+gap vdd t_s0+t_wend+gap+edge 0\} 2*t_slot 3]]]))"}
C {devices/lab_pin.sym} 340 20 0 0 {name=l160 lab=WBL1}
C {devices/gnd.sym} 340 80 0 0 {name=l161 lab=GND}
C {devices/vsource.sym} 480 50 0 0 {name=Vwbl2 value="tcleval(pwl([::bugram::pwl [concat \{0 0 t_a-gap 0 t_a-gap+edge vdd t_b-gap vdd t_b-gap+edge 0\} [::bugram::train \{t_s1-gap 0 t_s1-gap+edge vdd t_s1+t_wend+gap vdd t_s1+t_wend+gap+edge 0\} 2*t_slot 3]]]))"}
C {devices/lab_pin.sym} 480 20 0 0 {name=l162 lab=WBL2}
C {devices/gnd.sym} 480 80 0 0 {name=l163 lab=GND}
C {devices/vsource.sym} 620 50 0 0 {name=Vwbl3 value="tcleval(pwl([::bugram::pwl [concat \{0 0 t_b-gap 0 t_b-gap+edge vdd t_end+gap vdd t_end+gap+edge 0\} [::bugram::train \{t_s0-gap 0 t_s0-gap+edge vdd t_s0+t_wend+gap vdd t_s0+t_wend+gap+edge 0\} 2*t_slot 3]]]))"}
C {devices/lab_pin.sym} 620 20 0 0 {name=l164 lab=WBL3}
C {devices/gnd.sym} 620 80 0 0 {name=l165 lab=GND}
C {devices/code_shown.sym} -300 700 0 0 {name=design only_toplevel=false value="tcleval(* design values of designs/gc2t.tcl
.param vneg=[::bugram::param gc2t vneg] v1_min=[::bugram::param gc2t v1_min] v0_max=[::bugram::param gc2t v0_max]
.param t_write=[::bugram::param gc2t t_write_ns]n t_window=[::bugram::param gc2t t_window_ns]n
.param wwl_edge=[::bugram::param gc2t wwl_edge_ns]n t_sense=[::bugram::param gc2t t_sense_ns]n
.param r_rwl=[::bugram::param gc2t r_rwl_ohm] t_hold=[::bugram::param gc2t t_hold_us]u)"}
C {devices/code_shown.sym} 300 700 0 0 {name=bench only_toplevel=false value="* SN holds about 1 fC, so the charge tolerance comes down from its default
* of 10 fC. With the default a fresh 1 came out 30 mV low.
.option abstol=1e-15 chgtol=1e-18

* TIMING
* Row 0 takes the opposite data with a 200 ns pulse, then its data with the
* shortest pulse, ending at t_end, and then holds for t_hold. Seven slots
* follow, two for each of rows 1 to 3 and the last for the read of row 0.
* A slot writes its row, returns WBL to VSS, turns the precharge off, holds
* RWL at VSS for the read window and precharges again. Even slots write
* 0 1 0 1 and odd slots 1 0 1 0, and slot 6 writes nothing. WWL edges take
* wwl_edge from the design and every other edge takes edge. WBL changes
* while every WWL is at VDD, at least gap after the last WWL edge has ended.
.param edge=0.2n width=200n gap=10n
.param t_a=20n t_b=\{t_a+width+wwl_edge+2*gap\} t_end=\{t_b+2*wwl_edge+t_write\}
.param t_wend=\{2*wwl_edge+t_write\} t_pre=\{t_wend+2*gap+edge\} t_read=\{t_pre+gap+edge\}
.param t_on=\{t_read+2*edge+t_window+gap\} t_slot=\{t_on+edge+2*gap\}
.param t_s0=\{t_end+t_hold\} t_s1=\{t_s0+t_slot\} t_s2=\{t_s0+2*t_slot\}
.param t_s4=\{t_s0+4*t_slot\} t_s6=\{t_s0+6*t_slot\}
.param t_r0=\{t_s6+t_read\} t_stop=\{t_s0+7*t_slot\}
* In .control, vdd names the node, so the supply value goes in as supply.
.csparam supply=\{vdd\}
.csparam v1_min=\{v1_min\}
.csparam v0_max=\{v0_max\}
.csparam edge=\{edge\}
.csparam gap=\{gap\}
.csparam t_window=\{t_window\}
.csparam t_sense=\{t_sense\}
.csparam t_end=\{t_end\}
.csparam t_read=\{t_read\}
.csparam t_slot=\{t_slot\}
.csparam t_s0=\{t_s0\}
.csparam t_r0=\{t_r0\}
.csparam t_stop=\{t_stop\}

.control
set numdgt=6
* Nothing moves during the hold, so the step may grow to 50 ns there. The
* breakpoints of every pwl edge bring it back down for the writes and reads.
tran 1n $&t_stop 0 50n

* ROW 0 FROM THE END OF ITS WRITE
* The falling RWL0 pulls a stored 1 down during its own read, so the hold
* window ends before the RWL0 source starts to fall. It ends 1 ns early
* because meas min and max took in a time point past to= when it sat on
* the RWL0 edge (margin1_mv -81 mV at ff with 0.6 ns WWL edges).
let t_held = t_s0 - 2*gap
let t_last = t_r0 - 1n
meas tran v0_release_v find v(xdut.x00.x00.sn) at=$&t_end
meas tran v1_release_v find v(xdut.x00.x01.sn) at=$&t_end
meas tran v0_held_v find v(xdut.x00.x00.sn) at=$&t_held
meas tran v1_held_v find v(xdut.x00.x01.sn) at=$&t_held
meas tran v0_col0_v max v(xdut.x00.x00.sn) from=$&t_end to=$&t_last
meas tran v0_col2_v max v(xdut.x01.x00.sn) from=$&t_end to=$&t_last
meas tran v1_col1_v min v(xdut.x00.x01.sn) from=$&t_end to=$&t_last
meas tran v1_col3_v min v(xdut.x01.x01.sn) from=$&t_end to=$&t_last
let v0_max_v = v0_col0_v
if v0_col2_v > v0_max_v
  let v0_max_v = v0_col2_v
end
let v1_min_v = v1_col1_v
if v1_col3_v < v1_min_v
  let v1_min_v = v1_col3_v
end

* READS OF ROWS 1 TO 3
* Each slot reads two 1s and two 0s, the 1s on RBL1 and RBL3 in even slots.
* A read counts when RBL shows the written value within the window, a 1
* below VDD/2 and a 0 above it.
let trip = supply/2
let reads_seen = 0
let rbl_read1_v = -10
let rbl_read0_v = 10
let slot = 0
while slot < 6
  let t_from = t_s0 + slot*t_slot + t_read + edge
  let t_to = t_from + t_window
  let outside = 10*((time lt t_from) + (time gt t_to))
  let one_a = vecmin(v(RBL1) + outside)
  let one_b = vecmin(v(RBL3) + outside)
  let zero_a = vecmin(v(RBL0) + outside)
  let zero_b = vecmin(v(RBL2) + outside)
  if slot = 1 or slot = 3 or slot = 5
    let one_a = vecmin(v(RBL0) + outside)
    let one_b = vecmin(v(RBL2) + outside)
    let zero_a = vecmin(v(RBL1) + outside)
    let zero_b = vecmin(v(RBL3) + outside)
  end
  echo slot $&slot: 1s at $&one_a $&one_b V and 0s at $&zero_a $&zero_b V
  if one_a < trip
    let reads_seen = reads_seen + 1
  end
  if one_b < trip
    let reads_seen = reads_seen + 1
  end
  if zero_a > trip
    let reads_seen = reads_seen + 1
  end
  if zero_b > trip
    let reads_seen = reads_seen + 1
  end
  if one_a > rbl_read1_v
    let rbl_read1_v = one_a
  end
  if one_b > rbl_read1_v
    let rbl_read1_v = one_b
  end
  if zero_a < rbl_read0_v
    let rbl_read0_v = zero_a
  end
  if zero_b < rbl_read0_v
    let rbl_read0_v = zero_b
  end
  let slot = slot + 1
end
echo rbl_read1_v = $&rbl_read1_v
echo rbl_read0_v = $&rbl_read0_v
echo reads_seen = $&reads_seen

* READ OF ROW 0
* Times count from the 50 % point of the RWL0 source edge. The 1s of columns
* 1 and 3 must give DOUT above VDD/2 and the 0s of columns 0 and 2 below it.
let t_sense_at = t_r0 + edge/2 + t_sense
meas tran rbl0_sense_v find v(RBL0) at=$&t_sense_at
meas tran rbl1_sense_v find v(RBL1) at=$&t_sense_at
meas tran rbl2_sense_v find v(RBL2) at=$&t_sense_at
meas tran rbl3_sense_v find v(RBL3) at=$&t_sense_at
meas tran dout0_sense_v find v(DOUT0) at=$&t_sense_at
meas tran dout1_sense_v find v(DOUT1) at=$&t_sense_at
meas tran dout2_sense_v find v(DOUT2) at=$&t_sense_at
meas tran dout3_sense_v find v(DOUT3) at=$&t_sense_at
let errors = 0
if dout0_sense_v > trip
  let errors = errors + 1
end
if dout1_sense_v < trip
  let errors = errors + 1
end
if dout2_sense_v > trip
  let errors = errors + 1
end
if dout3_sense_v < trip
  let errors = errors + 1
end
echo errors = $&errors

* FIGURES
* The margins stand only when all 24 reads of rows 1 to 3 gave the written
* value. A broken read or write leaves the hold rows without a value.
echo v1_min_v = $&v1_min_v
echo v0_max_v = $&v0_max_v
if reads_seen > 23.5
  let margin1_mv = (v1_min_v - v1_min)*1000
  let margin0_mv = (v0_max - v0_max_v)*1000
  echo margin1_mv = $&margin1_mv
  echo margin0_mv = $&margin0_mv
else
  echo note: only $&reads_seen of 24 reads gave the written value and no margin is printed
end
let steps = length(time)
echo steps = $&steps
.endc
"}
