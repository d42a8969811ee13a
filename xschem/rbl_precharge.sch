v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RBL precharge of one column: pfet_01v8, on while PRE_N is low. Size from designs/gc2t.tcl} -160 -200 0 0 0.3 0.3 {}
N -40 0 -20 0 {lab=PRE_N}
N 20 -60 20 -30 {lab=VDD}
N 20 30 20 60 {lab=RBL}
N 20 0 60 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpre
L="tcleval([::bugram::param gc2t pre_l])"
W="tcleval([::bugram::param gc2t pre_w])"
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
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=PRE_N}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 60 0 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 60 0 0 {name=l4 lab=RBL}
C {devices/iopin.sym} -140 -140 0 0 {name=p1 lab=PRE_N}
C {devices/iopin.sym} -140 -120 0 0 {name=p2 lab=RBL}
C {devices/iopin.sym} -140 -100 0 0 {name=p3 lab=VDD}
