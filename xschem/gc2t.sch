v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hybrid 2T gain cell: device models and sizes from designs/gc2t.tcl} -160 -200 0 0 0.3 0.3 {}
N -40 0 -20 0 {lab=WWL}
N 20 -60 20 -30 {lab=WBL}
N 20 30 20 60 {lab=SN}
N 20 0 60 0 {lab=VDD}
N 20 60 180 60 {lab=SN}
N 180 0 180 60 {lab=SN}
N 220 -60 220 -30 {lab=RBL}
N 220 30 220 80 {lab=RWL}
N 220 0 260 0 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MW
L="tcleval([::bugram::param gc2t mw_l])"
W="tcleval([::bugram::param gc2t mw_w])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval([::bugram::param gc2t mw])"
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MR
L="tcleval([::bugram::param gc2t mr_l])"
W="tcleval([::bugram::param gc2t mr_w])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval([::bugram::param gc2t mr])"
spiceprefix=X
}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=WWL}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=WBL}
C {devices/lab_pin.sym} 60 0 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l4 lab=RBL}
C {devices/lab_pin.sym} 220 80 0 0 {name=l5 lab=RWL}
C {devices/lab_pin.sym} 260 0 2 0 {name=l6 lab=VSS}
C {devices/lab_wire.sym} 100 60 0 0 {name=l7 lab=SN}
C {devices/iopin.sym} -140 -140 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -140 -120 0 0 {name=p2 lab=WBL}
C {devices/iopin.sym} -140 -100 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} -140 -80 0 0 {name=p4 lab=RBL}
C {devices/iopin.sym} -140 -60 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -140 -40 0 0 {name=p6 lab=VSS}
