v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc2t read column bench: four columns of 16 cells, each column built from the two rows of 8 extracted tiles and loaded by the column periphery of the macro (precharge and sense inverter). Column 0 reads a weak 1 (V1_min) and column 1 a high 0 (V0_max) with the other 15 cells at 1, columns 2 and 3 the same with the other 15 cells at 0. Row 0 is read, and its partner in row 1 is rewritten 1 to 0 beside the weak 1 and 0 to 1 beside the high 0 just before the read.} -400 -1000 0 0 0.3 0.3 {}
T {Load on each RBL: the wiring of 16 rows and the drain junctions of 16 MR devices come from the extracted tiles, which abut with no wire between them. The precharge drain and the sense inverter gates come from the kit models through the cells rbl_precharge and sense_inv. The routing from the array edge to the periphery is not in the bench.} -400 -900 0 0 0.3 0.3 {}
C {gc2t_tile.sym} 0 0 0 0 {name=xa0}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l1 lab=WWL0}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l2 lab=WWL1}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l3 lab=RWL0A}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l4 lab=RWL1}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l5 lab=WBL0}
C {devices/lab_pin.sym} -80 10 0 0 {name=l6 lab=WBL1}
C {devices/lab_pin.sym} -80 30 0 0 {name=l7 lab=RBL0}
C {devices/lab_pin.sym} -80 50 0 0 {name=l8 lab=RBL1}
C {devices/lab_pin.sym} -80 70 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -80 90 0 0 {name=l10 lab=VSS}
C {gc2t_tile.sym} 240 0 0 0 {name=xa1}
C {devices/lab_pin.sym} 160 -90 0 0 {name=l11 lab=WWL2}
C {devices/lab_pin.sym} 160 -70 0 0 {name=l12 lab=WWL3}
C {devices/lab_pin.sym} 160 -50 0 0 {name=l13 lab=RWL2}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l14 lab=RWL3}
C {devices/lab_pin.sym} 160 -10 0 0 {name=l15 lab=WBL0}
C {devices/lab_pin.sym} 160 10 0 0 {name=l16 lab=WBL1}
C {devices/lab_pin.sym} 160 30 0 0 {name=l17 lab=RBL0}
C {devices/lab_pin.sym} 160 50 0 0 {name=l18 lab=RBL1}
C {devices/lab_pin.sym} 160 70 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 160 90 0 0 {name=l20 lab=VSS}
C {gc2t_tile.sym} 480 0 0 0 {name=xa2}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l21 lab=WWL4}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l22 lab=WWL5}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l23 lab=RWL4}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l24 lab=RWL5}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l25 lab=WBL0}
C {devices/lab_pin.sym} 400 10 0 0 {name=l26 lab=WBL1}
C {devices/lab_pin.sym} 400 30 0 0 {name=l27 lab=RBL0}
C {devices/lab_pin.sym} 400 50 0 0 {name=l28 lab=RBL1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 400 90 0 0 {name=l30 lab=VSS}
C {gc2t_tile.sym} 720 0 0 0 {name=xa3}
C {devices/lab_pin.sym} 640 -90 0 0 {name=l31 lab=WWL6}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l32 lab=WWL7}
C {devices/lab_pin.sym} 640 -50 0 0 {name=l33 lab=RWL6}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l34 lab=RWL7}
C {devices/lab_pin.sym} 640 -10 0 0 {name=l35 lab=WBL0}
C {devices/lab_pin.sym} 640 10 0 0 {name=l36 lab=WBL1}
C {devices/lab_pin.sym} 640 30 0 0 {name=l37 lab=RBL0}
C {devices/lab_pin.sym} 640 50 0 0 {name=l38 lab=RBL1}
C {devices/lab_pin.sym} 640 70 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 640 90 0 0 {name=l40 lab=VSS}
C {gc2t_tile.sym} 960 0 0 0 {name=xa4}
C {devices/lab_pin.sym} 880 -90 0 0 {name=l41 lab=WWL8}
C {devices/lab_pin.sym} 880 -70 0 0 {name=l42 lab=WWL9}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l43 lab=RWL8}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l44 lab=RWL9}
C {devices/lab_pin.sym} 880 -10 0 0 {name=l45 lab=WBL0}
C {devices/lab_pin.sym} 880 10 0 0 {name=l46 lab=WBL1}
C {devices/lab_pin.sym} 880 30 0 0 {name=l47 lab=RBL0}
C {devices/lab_pin.sym} 880 50 0 0 {name=l48 lab=RBL1}
C {devices/lab_pin.sym} 880 70 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 880 90 0 0 {name=l50 lab=VSS}
C {gc2t_tile.sym} 1200 0 0 0 {name=xa5}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l51 lab=WWL10}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l52 lab=WWL11}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l53 lab=RWL10}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l54 lab=RWL11}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=l55 lab=WBL0}
C {devices/lab_pin.sym} 1120 10 0 0 {name=l56 lab=WBL1}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l57 lab=RBL0}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l58 lab=RBL1}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l60 lab=VSS}
C {gc2t_tile.sym} 1440 0 0 0 {name=xa6}
C {devices/lab_pin.sym} 1360 -90 0 0 {name=l61 lab=WWL12}
C {devices/lab_pin.sym} 1360 -70 0 0 {name=l62 lab=WWL13}
C {devices/lab_pin.sym} 1360 -50 0 0 {name=l63 lab=RWL12}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l64 lab=RWL13}
C {devices/lab_pin.sym} 1360 -10 0 0 {name=l65 lab=WBL0}
C {devices/lab_pin.sym} 1360 10 0 0 {name=l66 lab=WBL1}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l67 lab=RBL0}
C {devices/lab_pin.sym} 1360 50 0 0 {name=l68 lab=RBL1}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1360 90 0 0 {name=l70 lab=VSS}
C {gc2t_tile.sym} 1680 0 0 0 {name=xa7}
C {devices/lab_pin.sym} 1600 -90 0 0 {name=l71 lab=WWL14}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l72 lab=WWL15}
C {devices/lab_pin.sym} 1600 -50 0 0 {name=l73 lab=RWL14}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l74 lab=RWL15}
C {devices/lab_pin.sym} 1600 -10 0 0 {name=l75 lab=WBL0}
C {devices/lab_pin.sym} 1600 10 0 0 {name=l76 lab=WBL1}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l77 lab=RBL0}
C {devices/lab_pin.sym} 1600 50 0 0 {name=l78 lab=RBL1}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1600 90 0 0 {name=l80 lab=VSS}
C {gc2t_tile.sym} 0 400 0 0 {name=xb0}
C {devices/lab_pin.sym} -80 310 0 0 {name=l81 lab=WWL0}
C {devices/lab_pin.sym} -80 330 0 0 {name=l82 lab=WWL1}
C {devices/lab_pin.sym} -80 350 0 0 {name=l83 lab=RWL0B}
C {devices/lab_pin.sym} -80 370 0 0 {name=l84 lab=RWL1}
C {devices/lab_pin.sym} -80 390 0 0 {name=l85 lab=WBL2}
C {devices/lab_pin.sym} -80 410 0 0 {name=l86 lab=WBL3}
C {devices/lab_pin.sym} -80 430 0 0 {name=l87 lab=RBL2}
C {devices/lab_pin.sym} -80 450 0 0 {name=l88 lab=RBL3}
C {devices/lab_pin.sym} -80 470 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} -80 490 0 0 {name=l90 lab=VSS}
C {gc2t_tile.sym} 240 400 0 0 {name=xb1}
C {devices/lab_pin.sym} 160 310 0 0 {name=l91 lab=WWL2}
C {devices/lab_pin.sym} 160 330 0 0 {name=l92 lab=WWL3}
C {devices/lab_pin.sym} 160 350 0 0 {name=l93 lab=RWL2}
C {devices/lab_pin.sym} 160 370 0 0 {name=l94 lab=RWL3}
C {devices/lab_pin.sym} 160 390 0 0 {name=l95 lab=WBL2}
C {devices/lab_pin.sym} 160 410 0 0 {name=l96 lab=WBL3}
C {devices/lab_pin.sym} 160 430 0 0 {name=l97 lab=RBL2}
C {devices/lab_pin.sym} 160 450 0 0 {name=l98 lab=RBL3}
C {devices/lab_pin.sym} 160 470 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 160 490 0 0 {name=l100 lab=VSS}
C {gc2t_tile.sym} 480 400 0 0 {name=xb2}
C {devices/lab_pin.sym} 400 310 0 0 {name=l101 lab=WWL4}
C {devices/lab_pin.sym} 400 330 0 0 {name=l102 lab=WWL5}
C {devices/lab_pin.sym} 400 350 0 0 {name=l103 lab=RWL4}
C {devices/lab_pin.sym} 400 370 0 0 {name=l104 lab=RWL5}
C {devices/lab_pin.sym} 400 390 0 0 {name=l105 lab=WBL2}
C {devices/lab_pin.sym} 400 410 0 0 {name=l106 lab=WBL3}
C {devices/lab_pin.sym} 400 430 0 0 {name=l107 lab=RBL2}
C {devices/lab_pin.sym} 400 450 0 0 {name=l108 lab=RBL3}
C {devices/lab_pin.sym} 400 470 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 400 490 0 0 {name=l110 lab=VSS}
C {gc2t_tile.sym} 720 400 0 0 {name=xb3}
C {devices/lab_pin.sym} 640 310 0 0 {name=l111 lab=WWL6}
C {devices/lab_pin.sym} 640 330 0 0 {name=l112 lab=WWL7}
C {devices/lab_pin.sym} 640 350 0 0 {name=l113 lab=RWL6}
C {devices/lab_pin.sym} 640 370 0 0 {name=l114 lab=RWL7}
C {devices/lab_pin.sym} 640 390 0 0 {name=l115 lab=WBL2}
C {devices/lab_pin.sym} 640 410 0 0 {name=l116 lab=WBL3}
C {devices/lab_pin.sym} 640 430 0 0 {name=l117 lab=RBL2}
C {devices/lab_pin.sym} 640 450 0 0 {name=l118 lab=RBL3}
C {devices/lab_pin.sym} 640 470 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 640 490 0 0 {name=l120 lab=VSS}
C {gc2t_tile.sym} 960 400 0 0 {name=xb4}
C {devices/lab_pin.sym} 880 310 0 0 {name=l121 lab=WWL8}
C {devices/lab_pin.sym} 880 330 0 0 {name=l122 lab=WWL9}
C {devices/lab_pin.sym} 880 350 0 0 {name=l123 lab=RWL8}
C {devices/lab_pin.sym} 880 370 0 0 {name=l124 lab=RWL9}
C {devices/lab_pin.sym} 880 390 0 0 {name=l125 lab=WBL2}
C {devices/lab_pin.sym} 880 410 0 0 {name=l126 lab=WBL3}
C {devices/lab_pin.sym} 880 430 0 0 {name=l127 lab=RBL2}
C {devices/lab_pin.sym} 880 450 0 0 {name=l128 lab=RBL3}
C {devices/lab_pin.sym} 880 470 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 880 490 0 0 {name=l130 lab=VSS}
C {gc2t_tile.sym} 1200 400 0 0 {name=xb5}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l131 lab=WWL10}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l132 lab=WWL11}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l133 lab=RWL10}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l134 lab=RWL11}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l135 lab=WBL2}
C {devices/lab_pin.sym} 1120 410 0 0 {name=l136 lab=WBL3}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l137 lab=RBL2}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l138 lab=RBL3}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l140 lab=VSS}
C {gc2t_tile.sym} 1440 400 0 0 {name=xb6}
C {devices/lab_pin.sym} 1360 310 0 0 {name=l141 lab=WWL12}
C {devices/lab_pin.sym} 1360 330 0 0 {name=l142 lab=WWL13}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l143 lab=RWL12}
C {devices/lab_pin.sym} 1360 370 0 0 {name=l144 lab=RWL13}
C {devices/lab_pin.sym} 1360 390 0 0 {name=l145 lab=WBL2}
C {devices/lab_pin.sym} 1360 410 0 0 {name=l146 lab=WBL3}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l147 lab=RBL2}
C {devices/lab_pin.sym} 1360 450 0 0 {name=l148 lab=RBL3}
C {devices/lab_pin.sym} 1360 470 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1360 490 0 0 {name=l150 lab=VSS}
C {gc2t_tile.sym} 1680 400 0 0 {name=xb7}
C {devices/lab_pin.sym} 1600 310 0 0 {name=l151 lab=WWL14}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l152 lab=WWL15}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l153 lab=RWL14}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l154 lab=RWL15}
C {devices/lab_pin.sym} 1600 390 0 0 {name=l155 lab=WBL2}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l156 lab=WBL3}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l157 lab=RBL2}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l158 lab=RBL3}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l160 lab=VSS}
C {rbl_precharge.sym} 0 900 0 0 {name=xpre0}
C {devices/lab_pin.sym} -80 880 0 0 {name=l161 lab=PRE_N}
C {devices/lab_pin.sym} -80 900 0 0 {name=l162 lab=RBL0}
C {devices/lab_pin.sym} -80 920 0 0 {name=l163 lab=VDD}
C {sense_inv.sym} 0 1100 0 0 {name=xsense0}
C {devices/lab_pin.sym} -80 1070 0 0 {name=l164 lab=RBL0}
C {devices/lab_pin.sym} -80 1090 0 0 {name=l165 lab=DOUT0}
C {devices/lab_pin.sym} -80 1110 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} -80 1130 0 0 {name=l167 lab=VSS}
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
C {devices/lab_pin.sym} -20 1300 0 0 {name=l168 lab=DOUT0}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l169 lab=LOAD0}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 20 1300 2 0 {name=l171 lab=VDD}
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
C {devices/lab_pin.sym} -20 1420 0 0 {name=l172 lab=DOUT0}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l173 lab=LOAD0}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 20 1420 2 0 {name=l175 lab=VSS}
C {rbl_precharge.sym} 300 900 0 0 {name=xpre1}
C {devices/lab_pin.sym} 220 880 0 0 {name=l176 lab=PRE_N}
C {devices/lab_pin.sym} 220 900 0 0 {name=l177 lab=RBL1}
C {devices/lab_pin.sym} 220 920 0 0 {name=l178 lab=VDD}
C {sense_inv.sym} 300 1100 0 0 {name=xsense1}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l179 lab=RBL1}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l180 lab=DOUT1}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l182 lab=VSS}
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
C {devices/lab_pin.sym} 280 1300 0 0 {name=l183 lab=DOUT1}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l184 lab=LOAD1}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 320 1300 2 0 {name=l186 lab=VDD}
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
C {devices/lab_pin.sym} 280 1420 0 0 {name=l187 lab=DOUT1}
C {devices/lab_pin.sym} 320 1390 0 0 {name=l188 lab=LOAD1}
C {devices/lab_pin.sym} 320 1450 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 320 1420 2 0 {name=l190 lab=VSS}
C {rbl_precharge.sym} 600 900 0 0 {name=xpre2}
C {devices/lab_pin.sym} 520 880 0 0 {name=l191 lab=PRE_N}
C {devices/lab_pin.sym} 520 900 0 0 {name=l192 lab=RBL2}
C {devices/lab_pin.sym} 520 920 0 0 {name=l193 lab=VDD}
C {sense_inv.sym} 600 1100 0 0 {name=xsense2}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l194 lab=RBL2}
C {devices/lab_pin.sym} 520 1090 0 0 {name=l195 lab=DOUT2}
C {devices/lab_pin.sym} 520 1110 0 0 {name=l196 lab=VDD}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l197 lab=VSS}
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
C {devices/lab_pin.sym} 580 1300 0 0 {name=l198 lab=DOUT2}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l199 lab=LOAD2}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 620 1300 2 0 {name=l201 lab=VDD}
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
C {devices/lab_pin.sym} 580 1420 0 0 {name=l202 lab=DOUT2}
C {devices/lab_pin.sym} 620 1390 0 0 {name=l203 lab=LOAD2}
C {devices/lab_pin.sym} 620 1450 0 0 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 620 1420 2 0 {name=l205 lab=VSS}
C {rbl_precharge.sym} 900 900 0 0 {name=xpre3}
C {devices/lab_pin.sym} 820 880 0 0 {name=l206 lab=PRE_N}
C {devices/lab_pin.sym} 820 900 0 0 {name=l207 lab=RBL3}
C {devices/lab_pin.sym} 820 920 0 0 {name=l208 lab=VDD}
C {sense_inv.sym} 900 1100 0 0 {name=xsense3}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l209 lab=RBL3}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l210 lab=DOUT3}
C {devices/lab_pin.sym} 820 1110 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l212 lab=VSS}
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
C {devices/lab_pin.sym} 880 1300 0 0 {name=l213 lab=DOUT3}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l214 lab=LOAD3}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 920 1300 2 0 {name=l216 lab=VDD}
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
C {devices/lab_pin.sym} 880 1420 0 0 {name=l217 lab=DOUT3}
C {devices/lab_pin.sym} 920 1390 0 0 {name=l218 lab=LOAD3}
C {devices/lab_pin.sym} 920 1450 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 920 1420 2 0 {name=l220 lab=VSS}
C {devices/vsource.sym} 1400 -700 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 1400 -730 0 0 {name=l221 lab=VDD}
C {devices/gnd.sym} 1400 -670 0 0 {name=l222 lab=GND}
C {devices/vsource.sym} 1540 -700 0 0 {name=Vss value="0"}
C {devices/lab_pin.sym} 1540 -730 0 0 {name=l223 lab=VSS}
C {devices/gnd.sym} 1540 -670 0 0 {name=l224 lab=GND}
C {devices/vsource.sym} 1680 -700 0 0 {name=Vwwl0 value="\{vdd\}"}
C {devices/lab_pin.sym} 1680 -730 0 0 {name=l225 lab=WWL0}
C {devices/gnd.sym} 1680 -670 0 0 {name=l226 lab=GND}
C {devices/vsource.sym} 1820 -700 0 0 {name=Vwwl1 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t2\} \{vdd\} \{t2+wwl_edge\} \{vneg\} \{t2+wwl_edge+t_write\} \{vneg\} \{t2e\} \{vdd\})"}
C {devices/lab_pin.sym} 1820 -730 0 0 {name=l227 lab=WWL1}
C {devices/gnd.sym} 1820 -670 0 0 {name=l228 lab=GND}
C {devices/vsource.sym} 1960 -700 0 0 {name=Vwwl2 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 1960 -730 0 0 {name=l229 lab=WWL2}
C {devices/gnd.sym} 1960 -670 0 0 {name=l230 lab=GND}
C {devices/vsource.sym} 2100 -700 0 0 {name=Vwwl3 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 2100 -730 0 0 {name=l231 lab=WWL3}
C {devices/gnd.sym} 2100 -670 0 0 {name=l232 lab=GND}
C {devices/vsource.sym} 1400 -540 0 0 {name=Vwwl4 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 1400 -570 0 0 {name=l233 lab=WWL4}
C {devices/gnd.sym} 1400 -510 0 0 {name=l234 lab=GND}
C {devices/vsource.sym} 1540 -540 0 0 {name=Vwwl5 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 1540 -570 0 0 {name=l235 lab=WWL5}
C {devices/gnd.sym} 1540 -510 0 0 {name=l236 lab=GND}
C {devices/vsource.sym} 1680 -540 0 0 {name=Vwwl6 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 1680 -570 0 0 {name=l237 lab=WWL6}
C {devices/gnd.sym} 1680 -510 0 0 {name=l238 lab=GND}
C {devices/vsource.sym} 1820 -540 0 0 {name=Vwwl7 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l239 lab=WWL7}
C {devices/gnd.sym} 1820 -510 0 0 {name=l240 lab=GND}
C {devices/vsource.sym} 1960 -540 0 0 {name=Vwwl8 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 1960 -570 0 0 {name=l241 lab=WWL8}
C {devices/gnd.sym} 1960 -510 0 0 {name=l242 lab=GND}
C {devices/vsource.sym} 2100 -540 0 0 {name=Vwwl9 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 2100 -570 0 0 {name=l243 lab=WWL9}
C {devices/gnd.sym} 2100 -510 0 0 {name=l244 lab=GND}
C {devices/vsource.sym} 1400 -380 0 0 {name=Vwwl10 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 1400 -410 0 0 {name=l245 lab=WWL10}
C {devices/gnd.sym} 1400 -350 0 0 {name=l246 lab=GND}
C {devices/vsource.sym} 1540 -380 0 0 {name=Vwwl11 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 1540 -410 0 0 {name=l247 lab=WWL11}
C {devices/gnd.sym} 1540 -350 0 0 {name=l248 lab=GND}
C {devices/vsource.sym} 1680 -380 0 0 {name=Vwwl12 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 1680 -410 0 0 {name=l249 lab=WWL12}
C {devices/gnd.sym} 1680 -350 0 0 {name=l250 lab=GND}
C {devices/vsource.sym} 1820 -380 0 0 {name=Vwwl13 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 1820 -410 0 0 {name=l251 lab=WWL13}
C {devices/gnd.sym} 1820 -350 0 0 {name=l252 lab=GND}
C {devices/vsource.sym} 1960 -380 0 0 {name=Vwwl14 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 1960 -410 0 0 {name=l253 lab=WWL14}
C {devices/gnd.sym} 1960 -350 0 0 {name=l254 lab=GND}
C {devices/vsource.sym} 2100 -380 0 0 {name=Vwwl15 value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+wwl_edge\} \{vneg\} \{t0+wwl_edge+t_write\} \{vneg\} \{t0+2*wwl_edge+t_write\} \{vdd\} \{t1\} \{vdd\} \{t1+wwl_edge\} \{vneg\} \{t1+wwl_edge+t_write\} \{vneg\} \{t1+2*wwl_edge+t_write\} \{vdd\})"}
C {devices/lab_pin.sym} 2100 -410 0 0 {name=l255 lab=WWL15}
C {devices/gnd.sym} 2100 -350 0 0 {name=l256 lab=GND}
C {devices/vsource.sym} 1400 -220 0 0 {name=Vrwl0a value="pwl(0 \{vdd\} \{t_r\} \{vdd\} \{t_r+edge\} 0)"}
C {devices/lab_pin.sym} 1400 -250 0 0 {name=l257 lab=RWL0A}
C {devices/gnd.sym} 1400 -190 0 0 {name=l258 lab=GND}
C {devices/vsource.sym} 1540 -220 0 0 {name=Vrwl0b value="pwl(0 \{vdd\} \{t_r\} \{vdd\} \{t_r+edge\} 0)"}
C {devices/lab_pin.sym} 1540 -250 0 0 {name=l259 lab=RWL0B}
C {devices/gnd.sym} 1540 -190 0 0 {name=l260 lab=GND}
C {devices/vsource.sym} 1680 -220 0 0 {name=Vrwl1 value="\{vdd\}"}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l261 lab=RWL1}
C {devices/gnd.sym} 1680 -190 0 0 {name=l262 lab=GND}
C {devices/vsource.sym} 1820 -220 0 0 {name=Vrwl2 value="\{vdd\}"}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l263 lab=RWL2}
C {devices/gnd.sym} 1820 -190 0 0 {name=l264 lab=GND}
C {devices/vsource.sym} 1960 -220 0 0 {name=Vrwl3 value="\{vdd\}"}
C {devices/lab_pin.sym} 1960 -250 0 0 {name=l265 lab=RWL3}
C {devices/gnd.sym} 1960 -190 0 0 {name=l266 lab=GND}
C {devices/vsource.sym} 2100 -220 0 0 {name=Vrwl4 value="\{vdd\}"}
C {devices/lab_pin.sym} 2100 -250 0 0 {name=l267 lab=RWL4}
C {devices/gnd.sym} 2100 -190 0 0 {name=l268 lab=GND}
C {devices/vsource.sym} 1400 -60 0 0 {name=Vrwl5 value="\{vdd\}"}
C {devices/lab_pin.sym} 1400 -90 0 0 {name=l269 lab=RWL5}
C {devices/gnd.sym} 1400 -30 0 0 {name=l270 lab=GND}
C {devices/vsource.sym} 1540 -60 0 0 {name=Vrwl6 value="\{vdd\}"}
C {devices/lab_pin.sym} 1540 -90 0 0 {name=l271 lab=RWL6}
C {devices/gnd.sym} 1540 -30 0 0 {name=l272 lab=GND}
C {devices/vsource.sym} 1680 -60 0 0 {name=Vrwl7 value="\{vdd\}"}
C {devices/lab_pin.sym} 1680 -90 0 0 {name=l273 lab=RWL7}
C {devices/gnd.sym} 1680 -30 0 0 {name=l274 lab=GND}
C {devices/vsource.sym} 1820 -60 0 0 {name=Vrwl8 value="\{vdd\}"}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l275 lab=RWL8}
C {devices/gnd.sym} 1820 -30 0 0 {name=l276 lab=GND}
C {devices/vsource.sym} 1960 -60 0 0 {name=Vrwl9 value="\{vdd\}"}
C {devices/lab_pin.sym} 1960 -90 0 0 {name=l277 lab=RWL9}
C {devices/gnd.sym} 1960 -30 0 0 {name=l278 lab=GND}
C {devices/vsource.sym} 2100 -60 0 0 {name=Vrwl10 value="\{vdd\}"}
C {devices/lab_pin.sym} 2100 -90 0 0 {name=l279 lab=RWL10}
C {devices/gnd.sym} 2100 -30 0 0 {name=l280 lab=GND}
C {devices/vsource.sym} 1400 100 0 0 {name=Vrwl11 value="\{vdd\}"}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l281 lab=RWL11}
C {devices/gnd.sym} 1400 130 0 0 {name=l282 lab=GND}
C {devices/vsource.sym} 1540 100 0 0 {name=Vrwl12 value="\{vdd\}"}
C {devices/lab_pin.sym} 1540 70 0 0 {name=l283 lab=RWL12}
C {devices/gnd.sym} 1540 130 0 0 {name=l284 lab=GND}
C {devices/vsource.sym} 1680 100 0 0 {name=Vrwl13 value="\{vdd\}"}
C {devices/lab_pin.sym} 1680 70 0 0 {name=l285 lab=RWL13}
C {devices/gnd.sym} 1680 130 0 0 {name=l286 lab=GND}
C {devices/vsource.sym} 1820 100 0 0 {name=Vrwl14 value="\{vdd\}"}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l287 lab=RWL14}
C {devices/gnd.sym} 1820 130 0 0 {name=l288 lab=GND}
C {devices/vsource.sym} 1960 100 0 0 {name=Vrwl15 value="\{vdd\}"}
C {devices/lab_pin.sym} 1960 70 0 0 {name=l289 lab=RWL15}
C {devices/gnd.sym} 1960 130 0 0 {name=l290 lab=GND}
C {devices/vsource.sym} 2100 100 0 0 {name=Vwbl0 value="pwl(0 0 \{t0-gap/2\} 0 \{t0-gap/2+edge\} \{vdd\} \{t1-gap\} \{vdd\} \{t1-gap+edge\} \{vdd\} \{t2-gap\} \{vdd\} \{t2-gap+edge\} 0 \{t2e+gap\} 0 \{t2e+gap+edge\} 0)"}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l291 lab=WBL0}
C {devices/gnd.sym} 2100 130 0 0 {name=l292 lab=GND}
C {devices/vsource.sym} 1400 260 0 0 {name=Vwbl1 value="pwl(0 0 \{t0-gap/2\} 0 \{t0-gap/2+edge\} 0 \{t1-gap\} 0 \{t1-gap+edge\} \{vdd\} \{t2-gap\} \{vdd\} \{t2-gap+edge\} \{vdd\} \{t2e+gap\} \{vdd\} \{t2e+gap+edge\} 0)"}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l293 lab=WBL1}
C {devices/gnd.sym} 1400 290 0 0 {name=l294 lab=GND}
C {devices/vsource.sym} 1540 260 0 0 {name=Vwbl2 value="pwl(0 0 \{t0-gap/2\} 0 \{t0-gap/2+edge\} \{vdd\} \{t1-gap\} \{vdd\} \{t1-gap+edge\} 0 \{t2-gap\} 0 \{t2-gap+edge\} 0 \{t2e+gap\} 0 \{t2e+gap+edge\} 0)"}
C {devices/lab_pin.sym} 1540 230 0 0 {name=l295 lab=WBL2}
C {devices/gnd.sym} 1540 290 0 0 {name=l296 lab=GND}
C {devices/vsource.sym} 1680 260 0 0 {name=Vwbl3 value="pwl(0 0 \{t0-gap/2\} 0 \{t0-gap/2+edge\} 0 \{t1-gap\} 0 \{t1-gap+edge\} 0 \{t2-gap\} 0 \{t2-gap+edge\} \{vdd\} \{t2e+gap\} \{vdd\} \{t2e+gap+edge\} 0)"}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l297 lab=WBL3}
C {devices/gnd.sym} 1680 290 0 0 {name=l298 lab=GND}
C {devices/vsource.sym} 1820 260 0 0 {name=Vpre value="pwl(0 0 \{t_pre\} 0 \{t_pre+edge\} \{vdd\})"}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l299 lab=PRE_N}
C {devices/gnd.sym} 1820 290 0 0 {name=l300 lab=GND}
C {devices/code_shown.sym} -400 1600 0 0 {name=design only_toplevel=false value="tcleval(* design values of designs/gc2t.tcl
.param vneg=[::bugram::param gc2t vneg] v1_min=[::bugram::param gc2t v1_min] v0_max=[::bugram::param gc2t v0_max]
.param t_write=[::bugram::param gc2t t_write_ns]n wwl_edge=[::bugram::param gc2t wwl_edge_ns]n
.param t_sense=[::bugram::param gc2t t_sense_ns]n t_window=[::bugram::param gc2t t_window_ns]n)"}
C {devices/code_shown.sym} 300 1600 0 0 {name=bench only_toplevel=false value="* SN holds about 1 fC, so the charge tolerance comes down from its default of 10 fC.
.option abstol=1e-15 chgtol=1e-18

* TIMING
* Rows 1 to 15 take the partner's first value, rows 2 to 15 then take the
* background, and row 1 takes the partner's last value just before the read.
* WBL changes only while every WWL is at VDD.
.param edge=0.2n gap=10n
.param t0=gap t1=\{t0+t_write+2*wwl_edge+2*gap\} t2=\{t1+t_write+2*wwl_edge+2*gap\}
.param t2e=\{t2+t_write+2*wwl_edge\} t_pre=\{t2e+2*gap\} t_r=\{t_pre+edge+gap\}
.param t_stop=\{t_r+edge/2+t_window+gap\}

* STARTING LEVELS
* The selected cells of row 0 start at the weakest readable levels. The
* partners start near the levels that their first write leaves, so that
* write hardly moves the selected cells.
.ic v(xa0.x00.sn)=\{v1_min\} v(xa0.x01.sn)=\{v0_max\} v(xb0.x00.sn)=\{v1_min\} v(xb0.x01.sn)=\{v0_max\}
.ic v(xa0.x10.sn)=1.08 v(xa0.x11.sn)=0.17 v(xb0.x10.sn)=1.08 v(xb0.x11.sn)=0.17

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
meas tran sn1_before_v find v(xa0.x00.sn) at=$&t_before
meas tran sn0_before_v find v(xa0.x01.sn) at=$&t_before
meas tran sn1_zeros_before_v find v(xb0.x00.sn) at=$&t_before
meas tran sn0_zeros_before_v find v(xb0.x01.sn) at=$&t_before
meas tran background1_v find v(xa1.x00.sn) at=$&t_before
meas tran background0_v find v(xb1.x00.sn) at=$&t_before

* READ
* Column 0 reads the weak 1 and column 1 the high 0 among 1s, columns 2 and
* 3 the same among 0s.
meas tran sn1_read_v find v(xa0.x00.sn) at=$&t_sense_at
meas tran sn0_read_v find v(xa0.x01.sn) at=$&t_sense_at
meas tran partner0_read_v find v(xa0.x10.sn) at=$&t_sense_at
meas tran partner1_read_v find v(xa0.x11.sn) at=$&t_sense_at
meas tran background1_read_v find v(xa1.x00.sn) at=$&t_sense_at
meas tran background1_col1_read_v find v(xa1.x01.sn) at=$&t_sense_at
meas tran rbl1_ones_v find v(RBL0) at=$&t_sense_at
meas tran rbl0_ones_v find v(RBL1) at=$&t_sense_at
meas tran rbl1_zeros_v find v(RBL2) at=$&t_sense_at
meas tran rbl0_zeros_v find v(RBL3) at=$&t_sense_at
meas tran rbl1_ones_end_v find v(RBL0) at=$&t_end
meas tran rbl0_ones_end_v find v(RBL1) at=$&t_end
meas tran rbl1_zeros_end_v find v(RBL2) at=$&t_end
meas tran rbl0_zeros_end_v find v(RBL3) at=$&t_end
* The source current rings from step to step after the RWL edge, so the
* clamp current is its mean over the last 10 ns of the window.
let t_mean = t_end - 10n
meas tran iclamp_a avg i(Vrwl0a) from=$&t_mean to=$&t_end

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
  meas tran dout0_ones_v find v(DOUT1) at=$&t_at
  meas tran dout1_zeros_v find v(DOUT2) at=$&t_at
  meas tran dout0_zeros_v find v(DOUT3) at=$&t_at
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
meas tran dout1_zeros_start find v(DOUT2) at=$&t50
meas tran dout1_ones_peak max v(DOUT0) from=$&t50 to=$&t_end
meas tran dout1_zeros_peak max v(DOUT2) from=$&t50 to=$&t_end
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
  meas tran t_zeros when v(DOUT2)=$&half rise=1 from=$&t50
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
