* gc2t read column of 16 cells on one RBL

* Row 0 is read. Rows 1 to 15 hold a fresh 1 with RWL at VDD. Every SN is
* set through a switch that opens at 1 ns, and RBL is precharged through a
* switch that opens at 2 ns.
.subckt column rbl rwl pre set lsel lone vdd
Vsense rwl rwl0 0
X0 sn0 vdd 0 rwl0 rbl vdd gc2t
S0 sn0 lsel set 0 swideal
X1 sn1 vdd 0 vdd rbl vdd gc2t
S1 sn1 lone set 0 swideal
X2 sn2 vdd 0 vdd rbl vdd gc2t
S2 sn2 lone set 0 swideal
X3 sn3 vdd 0 vdd rbl vdd gc2t
S3 sn3 lone set 0 swideal
X4 sn4 vdd 0 vdd rbl vdd gc2t
S4 sn4 lone set 0 swideal
X5 sn5 vdd 0 vdd rbl vdd gc2t
S5 sn5 lone set 0 swideal
X6 sn6 vdd 0 vdd rbl vdd gc2t
S6 sn6 lone set 0 swideal
X7 sn7 vdd 0 vdd rbl vdd gc2t
S7 sn7 lone set 0 swideal
X8 sn8 vdd 0 vdd rbl vdd gc2t
S8 sn8 lone set 0 swideal
X9 sn9 vdd 0 vdd rbl vdd gc2t
S9 sn9 lone set 0 swideal
X10 sn10 vdd 0 vdd rbl vdd gc2t
S10 sn10 lone set 0 swideal
X11 sn11 vdd 0 vdd rbl vdd gc2t
S11 sn11 lone set 0 swideal
X12 sn12 vdd 0 vdd rbl vdd gc2t
S12 sn12 lone set 0 swideal
X13 sn13 vdd 0 vdd rbl vdd gc2t
S13 sn13 lone set 0 swideal
X14 sn14 vdd 0 vdd rbl vdd gc2t
S14 sn14 lone set 0 swideal
X15 sn15 vdd 0 vdd rbl vdd gc2t
S15 sn15 lone set 0 swideal
Crbl rbl 0 {16*c_rbl_line + c_load}
Spre vdd rbl pre 0 swideal
.ends

.model swideal sw vt=0.5 vh=0 ron=10 roff=1e15

* SN levels, precharge and the selected RWL
Vdd vdd 0 {vdd}
Vsel lsel 0 {vsel}
Vone lone 0 {v1_fresh}
Vset set 0 pwl(0 1 1n 1 1.01n 0)
Vpre pre 0 pwl(0 1 2n 1 2.01n 0)
Vrwl rwl 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
