v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc2t read column bench: four columns of 16 cells, each column built from four extracted gc2t_array instances stacked by their rows and loaded by the column periphery of the macro (precharge and sense inverter). Row 0 is read. Column 0 reads a weak 1 (V1_min) and column 3 a high 0 (V0_max) with the other 15 cells at 1, column 1 a weak 1 and column 2 a high 0 with the other 15 cells at 0, so that the high 0 of column 2 sits beside the weak 1 of column 1 across the side of the tile.} -400 -1100 0 0 0.3 0.3 {}
T {The background is written over its opposite, the even rows first and then the odd rows, so that every even row keeps the lasting steps of its partner and its tap-row neighbour. The partner of row 0 is rewritten 1 to 0 beside a weak 1 and 0 to 1 beside a high 0 just before the read. RWL of row 0 is driven through 16 times the row driver resistance r_rwl_ohm, as if every column of a row drew the current of column 0.} -400 -1000 0 0 0.3 0.3 {}
C {gc2t_array.sym} 0 0 0 0 {name=xa0}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l1 lab=WWL0}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l2 lab=WWL1}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l3 lab=WWLE}
C {devices/lab_pin.sym} -80 -110 0 0 {name=l4 lab=WWLO}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l5 lab=RWL0}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l6 lab=RWLH}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l7 lab=RWLH}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l8 lab=RWLH}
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
C {gc2t_array.sym} 400 0 0 0 {name=xa1}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l19 lab=WWLE}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l20 lab=WWLO}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l21 lab=WWLE}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l22 lab=WWLO}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l23 lab=RWLH}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l24 lab=RWLH}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l25 lab=RWLH}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l26 lab=RWLH}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l27 lab=WBL0}
C {devices/lab_pin.sym} 320 10 0 0 {name=l28 lab=WBL1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l29 lab=WBL2}
C {devices/lab_pin.sym} 320 50 0 0 {name=l30 lab=WBL3}
C {devices/lab_pin.sym} 320 70 0 0 {name=l31 lab=RBL0}
C {devices/lab_pin.sym} 320 90 0 0 {name=l32 lab=RBL1}
C {devices/lab_pin.sym} 320 110 0 0 {name=l33 lab=RBL2}
C {devices/lab_pin.sym} 320 130 0 0 {name=l34 lab=RBL3}
C {devices/lab_pin.sym} 320 150 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 320 170 0 0 {name=l36 lab=VSS}
C {gc2t_array.sym} 800 0 0 0 {name=xa2}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l37 lab=WWLE}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l38 lab=WWLO}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l39 lab=WWLE}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l40 lab=WWLO}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l41 lab=RWLH}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l42 lab=RWLH}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l43 lab=RWLH}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l44 lab=RWLH}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l45 lab=WBL0}
C {devices/lab_pin.sym} 720 10 0 0 {name=l46 lab=WBL1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l47 lab=WBL2}
C {devices/lab_pin.sym} 720 50 0 0 {name=l48 lab=WBL3}
C {devices/lab_pin.sym} 720 70 0 0 {name=l49 lab=RBL0}
C {devices/lab_pin.sym} 720 90 0 0 {name=l50 lab=RBL1}
C {devices/lab_pin.sym} 720 110 0 0 {name=l51 lab=RBL2}
C {devices/lab_pin.sym} 720 130 0 0 {name=l52 lab=RBL3}
C {devices/lab_pin.sym} 720 150 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 720 170 0 0 {name=l54 lab=VSS}
C {gc2t_array.sym} 1200 0 0 0 {name=xa3}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l55 lab=WWLE}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l56 lab=WWLO}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l57 lab=WWLE}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=l58 lab=WWLO}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l59 lab=RWLH}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l60 lab=RWLH}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l61 lab=RWLH}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l62 lab=RWLH}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=l63 lab=WBL0}
C {devices/lab_pin.sym} 1120 10 0 0 {name=l64 lab=WBL1}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l65 lab=WBL2}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l66 lab=WBL3}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l67 lab=RBL0}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l68 lab=RBL1}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l69 lab=RBL2}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l70 lab=RBL3}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l72 lab=VSS}
C {rbl_precharge.sym} 0 900 0 0 {name=xpre0}
C {devices/lab_pin.sym} -80 880 0 0 {name=l73 lab=PRE_N}
C {devices/lab_pin.sym} -80 900 0 0 {name=l74 lab=RBL0}
C {devices/lab_pin.sym} -80 920 0 0 {name=l75 lab=VDD}
C {sense_inv.sym} 0 1100 0 0 {name=xsense0}
C {devices/lab_pin.sym} -80 1070 0 0 {name=l76 lab=RBL0}
C {devices/lab_pin.sym} -80 1090 0 0 {name=l77 lab=DOUT0}
C {devices/lab_pin.sym} -80 1110 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} -80 1130 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mloadp0
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l80 lab=DOUT0}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l81 lab=LOAD0}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 20 1300 2 0 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1420 0 0 {name=Mloadn0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l84 lab=DOUT0}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l85 lab=LOAD0}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 20 1420 2 0 {name=l87 lab=VSS}
C {rbl_precharge.sym} 300 900 0 0 {name=xpre1}
C {devices/lab_pin.sym} 220 880 0 0 {name=l88 lab=PRE_N}
C {devices/lab_pin.sym} 220 900 0 0 {name=l89 lab=RBL1}
C {devices/lab_pin.sym} 220 920 0 0 {name=l90 lab=VDD}
C {sense_inv.sym} 300 1100 0 0 {name=xsense1}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l91 lab=RBL1}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l92 lab=DOUT1}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=Mloadp1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l95 lab=DOUT1}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l96 lab=LOAD1}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 320 1300 2 0 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1420 0 0 {name=Mloadn1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1420 0 0 {name=l99 lab=DOUT1}
C {devices/lab_pin.sym} 320 1390 0 0 {name=l100 lab=LOAD1}
C {devices/lab_pin.sym} 320 1450 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 320 1420 2 0 {name=l102 lab=VSS}
C {rbl_precharge.sym} 600 900 0 0 {name=xpre2}
C {devices/lab_pin.sym} 520 880 0 0 {name=l103 lab=PRE_N}
C {devices/lab_pin.sym} 520 900 0 0 {name=l104 lab=RBL2}
C {devices/lab_pin.sym} 520 920 0 0 {name=l105 lab=VDD}
C {sense_inv.sym} 600 1100 0 0 {name=xsense2}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l106 lab=RBL2}
C {devices/lab_pin.sym} 520 1090 0 0 {name=l107 lab=DOUT2}
C {devices/lab_pin.sym} 520 1110 0 0 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=Mloadp2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l110 lab=DOUT2}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l111 lab=LOAD2}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 620 1300 2 0 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1420 0 0 {name=Mloadn2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1420 0 0 {name=l114 lab=DOUT2}
C {devices/lab_pin.sym} 620 1390 0 0 {name=l115 lab=LOAD2}
C {devices/lab_pin.sym} 620 1450 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 620 1420 2 0 {name=l117 lab=VSS}
C {rbl_precharge.sym} 900 900 0 0 {name=xpre3}
C {devices/lab_pin.sym} 820 880 0 0 {name=l118 lab=PRE_N}
C {devices/lab_pin.sym} 820 900 0 0 {name=l119 lab=RBL3}
C {devices/lab_pin.sym} 820 920 0 0 {name=l120 lab=VDD}
C {sense_inv.sym} 900 1100 0 0 {name=xsense3}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l121 lab=RBL3}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l122 lab=DOUT3}
C {devices/lab_pin.sym} 820 1110 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=Mloadp3
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l125 lab=DOUT3}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l126 lab=LOAD3}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 920 1300 2 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1420 0 0 {name=Mloadn3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 1420 0 0 {name=l129 lab=DOUT3}
C {devices/lab_pin.sym} 920 1390 0 0 {name=l130 lab=LOAD3}
C {devices/lab_pin.sym} 920 1450 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 920 1420 2 0 {name=l132 lab=VSS}
C {devices/vsource.sym} 1700 -700 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 1700 -730 0 0 {name=l133 lab=VDD}
C {devices/gnd.sym} 1700 -670 0 0 {name=l134 lab=GND}
C {devices/vsource.sym} 1840 -700 0 0 {name=Vss value="0"}
C {devices/lab_pin.sym} 1840 -730 0 0 {name=l135 lab=VSS}
C {devices/gnd.sym} 1840 -670 0 0 {name=l136 lab=GND}
C {devices/vsource.sym} 1980 -700 0 0 {name=Vwwl0 value="\{vdd\}"}
C {devices/lab_pin.sym} 1980 -730 0 0 {name=l137 lab=WWL0}
C {devices/gnd.sym} 1980 -670 0 0 {name=l138 lab=GND}
C {devices/vsource.sym} 2120 -700 0 0 {name=Vwwl1 value="tcleval(pwl([::bugram::pwl \{0 vdd t_a+gap vdd t_a+gap+wwl_edge vneg t_a+gap+wwl_edge+t_write vneg t_a+gap+2*wwl_edge+t_write vdd t_d+gap vdd t_d+gap+wwl_edge vneg t_d+gap+wwl_edge+t_write vneg t_d+gap+2*wwl_edge+t_write vdd t_e+gap vdd t_e+gap+wwl_edge vneg t_e+gap+wwl_edge+t_write vneg t_e+gap+2*wwl_edge+t_write vdd\}]))"}
C {devices/lab_pin.sym} 2120 -730 0 0 {name=l139 lab=WWL1}
C {devices/gnd.sym} 2120 -670 0 0 {name=l140 lab=GND}
C {devices/vsource.sym} 2260 -700 0 0 {name=Vwwle value="tcleval(pwl([::bugram::pwl \{0 vdd t_a+gap vdd t_a+gap+wwl_edge vneg t_a+gap+wwl_edge+t_write vneg t_a+gap+2*wwl_edge+t_write vdd t_b+gap vdd t_b+gap+wwl_edge vneg t_b+gap+wwl_edge+t_write vneg t_b+gap+2*wwl_edge+t_write vdd\}]))"}
C {devices/lab_pin.sym} 2260 -730 0 0 {name=l141 lab=WWLE}
C {devices/gnd.sym} 2260 -670 0 0 {name=l142 lab=GND}
C {devices/vsource.sym} 2400 -700 0 0 {name=Vwwlo value="tcleval(pwl([::bugram::pwl \{0 vdd t_a+gap vdd t_a+gap+wwl_edge vneg t_a+gap+wwl_edge+t_write vneg t_a+gap+2*wwl_edge+t_write vdd t_c+gap vdd t_c+gap+wwl_edge vneg t_c+gap+wwl_edge+t_write vneg t_c+gap+2*wwl_edge+t_write vdd\}]))"}
C {devices/lab_pin.sym} 2400 -730 0 0 {name=l143 lab=WWLO}
C {devices/gnd.sym} 2400 -670 0 0 {name=l144 lab=GND}
C {devices/vsource.sym} 1700 -540 0 0 {name=Vwbl0 value="tcleval(pwl([::bugram::pwl \{0 0 t_a 0 t_a+edge 0 t_b 0 t_b+edge vdd t_c vdd t_c+edge vdd t_d vdd t_d+edge vdd t_e vdd t_e+edge 0 t_z 0 t_z+edge 0\}]))"}
C {devices/lab_pin.sym} 1700 -570 0 0 {name=l145 lab=WBL0}
C {devices/gnd.sym} 1700 -510 0 0 {name=l146 lab=GND}
C {devices/vsource.sym} 1840 -540 0 0 {name=Vwbl1 value="tcleval(pwl([::bugram::pwl \{0 0 t_a 0 t_a+edge vdd t_b vdd t_b+edge 0 t_c 0 t_c+edge 0 t_d 0 t_d+edge vdd t_e vdd t_e+edge 0 t_z 0 t_z+edge 0\}]))"}
C {devices/lab_pin.sym} 1840 -570 0 0 {name=l147 lab=WBL1}
C {devices/gnd.sym} 1840 -510 0 0 {name=l148 lab=GND}
C {devices/vsource.sym} 1980 -540 0 0 {name=Vwbl2 value="tcleval(pwl([::bugram::pwl \{0 0 t_a 0 t_a+edge vdd t_b vdd t_b+edge 0 t_c 0 t_c+edge 0 t_d 0 t_d+edge 0 t_e 0 t_e+edge vdd t_z vdd t_z+edge 0\}]))"}
C {devices/lab_pin.sym} 1980 -570 0 0 {name=l149 lab=WBL2}
C {devices/gnd.sym} 1980 -510 0 0 {name=l150 lab=GND}
C {devices/vsource.sym} 2120 -540 0 0 {name=Vwbl3 value="tcleval(pwl([::bugram::pwl \{0 0 t_a 0 t_a+edge 0 t_b 0 t_b+edge vdd t_c vdd t_c+edge vdd t_d vdd t_d+edge 0 t_e 0 t_e+edge vdd t_z vdd t_z+edge 0\}]))"}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l151 lab=WBL3}
C {devices/gnd.sym} 2120 -510 0 0 {name=l152 lab=GND}
C {devices/vsource.sym} 2260 -540 0 0 {name=Vrwlh value="\{vdd\}"}
C {devices/lab_pin.sym} 2260 -570 0 0 {name=l153 lab=RWLH}
C {devices/gnd.sym} 2260 -510 0 0 {name=l154 lab=GND}
C {devices/vsource.sym} 2400 -540 0 0 {name=Vrwl0 value="tcleval(pwl([::bugram::pwl \{0 vdd t_r vdd t_r+edge 0\}]))"}
C {devices/lab_pin.sym} 2400 -570 0 0 {name=l155 lab=RWL0_DRIVE}
C {devices/gnd.sym} 2400 -510 0 0 {name=l156 lab=GND}
C {devices/vsource.sym} 1700 -380 0 0 {name=Vpre value="tcleval(pwl([::bugram::pwl \{0 0 t_pre 0 t_pre+edge vdd\}]))"}
C {devices/lab_pin.sym} 1700 -410 0 0 {name=l157 lab=PRE_N}
C {devices/gnd.sym} 1700 -350 0 0 {name=l158 lab=GND}
C {devices/res.sym} 1980 -380 0 0 {name=Rrwl0 value="\{16*r_rwl\}" m=1}
C {devices/lab_pin.sym} 1980 -410 0 0 {name=l159 lab=RWL0_DRIVE}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l160 lab=RWL0}
C {devices/code_shown.sym} -400 1600 0 0 {name=design only_toplevel=false value="tcleval(* design values of designs/gc2t.tcl
.param vneg=[::bugram::param gc2t vneg] v1_min=[::bugram::param gc2t v1_min] v0_max=[::bugram::param gc2t v0_max]
.param t_write=[::bugram::param gc2t t_write_ns]n wwl_edge=[::bugram::param gc2t wwl_edge_ns]n
.param t_sense=[::bugram::param gc2t t_sense_ns]n t_window=[::bugram::param gc2t t_window_ns]n
.param r_rwl=[::bugram::param gc2t r_rwl_ohm])"}
C {devices/code_shown.sym} 300 1600 0 0 {name=bench only_toplevel=false value="* SN holds about 1 fC, so the charge tolerance comes down from its default of 10 fC.
.option abstol=1e-15 chgtol=1e-18

* TIMING
* Five write slots: a writes rows 1 to 15 with the opposite of their
* background, b the even rows 2 to 14 and c the odd rows 3 to 15 with the
* background, d and e the partner's first and last values. WBL changes at
* the start of a slot and WWL falls gap later.
.param edge=0.2n gap=5n
.param slot=\{t_write+2*wwl_edge+2*gap\}
.param t_a=gap t_b=\{t_a+slot\} t_c=\{t_b+slot\} t_d=\{t_c+slot\} t_e=\{t_d+slot\} t_z=\{t_e+slot\}
.param t_pre=\{t_z+2*gap\} t_r=\{t_pre+edge+gap\}
.param t_stop=\{t_r+edge/2+t_window+gap\}

* STARTING LEVELS
* The selected cells of row 0 start at the weakest readable levels, and the
* partners near the levels that slot a leaves.
.ic v(xa0.x00.x00.sn)=\{v1_min\} v(xa0.x00.x01.sn)=\{v1_min\} v(xa0.x01.x00.sn)=\{v0_max\} v(xa0.x01.x01.sn)=\{v0_max\}
.ic v(xa0.x00.x10.sn)=0.17 v(xa0.x00.x11.sn)=1.08 v(xa0.x01.x10.sn)=1.08 v(xa0.x01.x11.sn)=0.17

* In .control, vdd names the node, so the supply value goes in as supply.
.csparam supply=\{vdd\}
.csparam edge=\{edge\}
.csparam t_sense=\{t_sense\}
.csparam t_window=\{t_window\}
.csparam t_r=\{t_r\}
.csparam t_stop=\{t_stop\}

.control
set numdgt=6
tran 1n $&t_stop 0 1n

* LEVELS BEFORE THE READ
let t50 = t_r + edge/2
let t_before = t_r - 1n
let t_sense_at = t50 + t_sense
let t_end = t50 + t_window
meas tran sn1_before_v find v(xa0.x00.x00.sn) at=$&t_before
meas tran sn0_before_v find v(xa0.x01.x01.sn) at=$&t_before
meas tran sn1_zeros_before_v find v(xa0.x00.x01.sn) at=$&t_before
meas tran sn0_zeros_before_v find v(xa0.x01.x00.sn) at=$&t_before
meas tran background1_even_v find v(xa0.x10.x00.sn) at=$&t_before
meas tran background1_odd_v find v(xa0.x10.x10.sn) at=$&t_before
meas tran background0_even_v find v(xa0.x10.x01.sn) at=$&t_before

* READ
* Column 0 reads the weak 1 and column 3 the high 0 among 1s, column 1 the
* weak 1 and column 2 the high 0 among 0s.
meas tran sn1_read_v find v(xa0.x00.x00.sn) at=$&t_sense_at
meas tran sn0_read_v find v(xa0.x01.x01.sn) at=$&t_sense_at
meas tran partner0_read_v find v(xa0.x00.x10.sn) at=$&t_sense_at
meas tran partner1_read_v find v(xa0.x01.x11.sn) at=$&t_sense_at
meas tran background1_read_v find v(xa0.x10.x00.sn) at=$&t_sense_at
meas tran sn1_zeros_read_v find v(xa0.x00.x01.sn) at=$&t_sense_at
meas tran partner1_zeros_read_v find v(xa0.x00.x11.sn) at=$&t_sense_at
meas tran background0_read_v find v(xa0.x10.x01.sn) at=$&t_sense_at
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
* The source current rings from step to step after the RWL edge, so the
* clamp current is its mean over the last 10 ns of the window.
let t_mean = t_end - 10n
meas tran iclamp_a avg i(Vrwl0) from=$&t_mean to=$&t_end

* SEPARATION
* The sense trip is fixed, so the figure takes the lowest 0 against the
* highest 1 of either background.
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

* DOUT
* A 1 must read high and a 0 low, at the sense time and at the end of the
* read window.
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

* ACCESS
* From the 50 % point of the RWL edge until DOUT of a weak 1 crosses VDD/2,
* the slower of the two backgrounds.
* An output that is already high at the edge never rises through VDD/2.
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
"}
