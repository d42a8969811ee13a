v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} -50 75 0 0 0.25 0.25 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=WWL dir=inout}
L 7 -80 -50 -60 -50 {}
T {WWL} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=WBL dir=inout}
L 7 -80 -30 -60 -30 {}
T {WBL} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RWL dir=inout}
L 7 -80 -10 -60 -10 {}
T {RWL} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RBL dir=inout}
L 7 -80 10 -60 10 {}
T {RBL} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
L 7 -80 30 -60 30 {}
T {VDD} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
L 7 -80 50 -60 50 {}
T {VSS} -55 44 0 0 0.2 0.2 {}
