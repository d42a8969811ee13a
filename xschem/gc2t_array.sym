v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -190 60 -190 {}
L 4 -60 190 60 190 {}
L 4 -60 -190 -60 190 {}
L 4 60 -190 60 190 {}
T {@symname} -50 -210 0 0 0.25 0.25 {}
T {@name} -50 195 0 0 0.25 0.25 {}
B 5 -82.5 -172.5 -77.5 -167.5 {name=WWL0 dir=inout}
L 7 -80 -170 -60 -170 {}
T {WWL0} -55 -176 0 0 0.2 0.2 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=WWL1 dir=inout}
L 7 -80 -150 -60 -150 {}
T {WWL1} -55 -156 0 0 0.2 0.2 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=WWL2 dir=inout}
L 7 -80 -130 -60 -130 {}
T {WWL2} -55 -136 0 0 0.2 0.2 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=WWL3 dir=inout}
L 7 -80 -110 -60 -110 {}
T {WWL3} -55 -116 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=RWL0 dir=inout}
L 7 -80 -90 -60 -90 {}
T {RWL0} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=RWL1 dir=inout}
L 7 -80 -70 -60 -70 {}
T {RWL1} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=RWL2 dir=inout}
L 7 -80 -50 -60 -50 {}
T {RWL2} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=RWL3 dir=inout}
L 7 -80 -30 -60 -30 {}
T {RWL3} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=WBL0 dir=inout}
L 7 -80 -10 -60 -10 {}
T {WBL0} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=WBL1 dir=inout}
L 7 -80 10 -60 10 {}
T {WBL1} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=WBL2 dir=inout}
L 7 -80 30 -60 30 {}
T {WBL2} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=WBL3 dir=inout}
L 7 -80 50 -60 50 {}
T {WBL3} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=RBL0 dir=inout}
L 7 -80 70 -60 70 {}
T {RBL0} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=RBL1 dir=inout}
L 7 -80 90 -60 90 {}
T {RBL1} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=RBL2 dir=inout}
L 7 -80 110 -60 110 {}
T {RBL2} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=RBL3 dir=inout}
L 7 -80 130 -60 130 {}
T {RBL3} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VDD dir=inout}
L 7 -80 150 -60 150 {}
T {VDD} -55 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=VSS dir=inout}
L 7 -80 170 -60 170 {}
T {VSS} -55 164 0 0 0.2 0.2 {}
