* The tile of coupling_tile.spice with the storage node of x00 left unnamed.
.subckt gc2t_tile WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 VDD VSS
X1 RBL0 a_120_34# RWL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.25
X4 a_120_34# WWL0 WBL0 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37
+ as=0.1113 ps=1.37 w=0.42 l=0.25
X6 RWL1 x10_sn RBL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.25
R1 a_120_34# a_120_34#__1 12.5
C1 a_120_34# x10_sn 5e-17
C2 x10_sn a_120_34# 20a
C3 WWL0 a_120_34# 0.04f
C4 a_120_34# VSS 1e-16
C5 RWL0 a_120_34#__1 10a
C6 a_120_34# a_120_34#__1 5a
C7 WBL0 x10_sn 3e-17
.ends gc2t_tile
