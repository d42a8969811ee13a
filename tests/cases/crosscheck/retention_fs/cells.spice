* The cells of bench retention
* gc2t_tile, extracted by Magic
.subckt gc2t_tile WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 VDD VSS
X0 RBL0 x00_sn RWL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1 as=0.1113 ps=1.37 w=0.42 l=0.25
X1 WBL0 WWL1 x10_sn VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X2 RWL1 x10_sn RBL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1218 ps=1 w=0.42 l=0.25
X3 RBL1 x01_sn RWL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1 as=0.1113 ps=1.37 w=0.42 l=0.25
X4 x00_sn WWL0 WBL0 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X5 RWL1 x11_sn RBL1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1218 ps=1 w=0.42 l=0.25
X6 WBL1 WWL1 x11_sn VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X7 x01_sn WWL0 WBL1 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
Cw0 RBL0 RBL1 4.94e-18
Cw1 RBL0 RWL0 7.59e-17
Cw2 RBL0 RWL1 7.59e-17
Cw3 RBL0 VDD 6.976e-17
Cw4 RBL0 VSS 2.3361e-16
Cw5 RBL0 WBL0 1.6913e-16
Cw6 RBL0 WWL0 2.919e-17
Cw7 RBL0 WWL1 3.162e-17
Cw8 RBL0 x00_sn 1.012e-17
Cw9 RBL0 x10_sn 1.012e-17
Cw10 RBL1 RWL0 8.107e-17
Cw11 RBL1 RWL1 8.212e-17
Cw12 RBL1 VDD 7.27e-17
Cw13 RBL1 VSS 2.364e-16
Cw14 RBL1 WBL1 1.7039e-16
Cw15 RBL1 WWL0 7.26e-18
Cw16 RBL1 WWL1 7.55e-18
Cw17 RBL1 x01_sn 1.012e-17
Cw18 RBL1 x11_sn 1.012e-17
Cw19 RWL0 RWL1 1.0796e-16
Cw20 RWL0 VDD 4.009e-17
Cw21 RWL0 VSS 1.6871e-16
Cw22 RWL0 WBL0 6.48e-17
Cw23 RWL0 WBL1 6.48e-17
Cw24 RWL0 WWL0 8.907e-17
Cw25 RWL0 WWL1 1.15e-18
Cw26 RWL0 x00_sn 6.403e-17
Cw27 RWL0 x01_sn 6.403e-17
Cw28 RWL0 x10_sn 2.34e-18
Cw29 RWL0 x11_sn 2.34e-18
Cw30 RWL1 VDD 1.5951e-16
Cw31 RWL1 VSS 7.722e-17
Cw32 RWL1 WBL0 6.48e-17
Cw33 RWL1 WBL1 6.48e-17
Cw34 RWL1 WWL0 1.15e-18
Cw35 RWL1 WWL1 8.907e-17
Cw36 RWL1 x00_sn 2.34e-18
Cw37 RWL1 x01_sn 2.34e-18
Cw38 RWL1 x10_sn 6.403e-17
Cw39 RWL1 x11_sn 6.403e-17
Cw40 VDD VSS 1.2553e-15
Cw41 VDD WBL0 1.1119e-16
Cw42 VDD WBL1 1.1119e-16
Cw43 VDD WWL0 6.716e-17
Cw44 VDD WWL1 1.2652e-16
Cw45 VDD x00_sn 6.954e-17
Cw46 VDD x01_sn 6.954e-17
Cw47 VDD x10_sn 7.36e-17
Cw48 VDD x11_sn 7.36e-17
Cw49 VSS WBL0 1.1232e-16
Cw50 VSS WBL1 1.2779e-16
Cw51 VSS WWL0 3.9596e-16
Cw52 VSS WWL1 3.776e-16
Cw53 VSS x00_sn 1.0797e-16
Cw54 VSS x01_sn 1.0797e-16
Cw55 VSS x10_sn 1.0662e-16
Cw56 VSS x11_sn 1.0662e-16
Cw57 WBL0 WBL1 3.3712e-16
Cw58 WBL0 WWL0 2.375e-17
Cw59 WBL0 WWL1 2.375e-17
Cw60 WBL0 x00_sn 2.492e-17
Cw61 WBL0 x10_sn 2.492e-17
Cw62 WBL1 WWL0 1.313e-17
Cw63 WBL1 WWL1 1.313e-17
Cw64 WBL1 x01_sn 2.492e-17
Cw65 WBL1 x11_sn 2.492e-17
Cw66 WWL0 WWL1 1.718e-17
Cw67 WWL0 x00_sn 5.361e-17
Cw68 WWL0 x01_sn 5.361e-17
Cw69 WWL1 x10_sn 5.361e-17
Cw70 WWL1 x11_sn 5.361e-17
Cw71 x00_sn x01_sn 1.579e-17
Cw72 x00_sn x10_sn 1.384e-17
Cw73 x01_sn x11_sn 1.384e-17
Cw74 x10_sn x11_sn 1.579e-17
.ends gc2t_tile
