v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
T {@symname} -50 -80 0 0 0.25 0.25 {}
T {@name} -50 65 0 0 0.25 0.25 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=RBL dir=inout}
L 7 -80 -30 -60 -30 {}
T {RBL} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=DOUT dir=inout}
L 7 -80 -10 -60 -10 {}
T {DOUT} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
L 7 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 7 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.2 0.2 {}
