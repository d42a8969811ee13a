v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RBL sense inverter of one column: pfet_01v8_lvt pull-up over a long nfet_01v8. Sizes from designs/gc2t.tcl} -160 -260 0 0 0.3 0.3 {}
N -40 -60 -20 -60 {lab=RBL}
N -40 60 -20 60 {lab=RBL}
N 20 -120 20 -90 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N 20 -30 20 30 {lab=DOUT}
N 20 90 20 120 {lab=VSS}
N 20 60 60 60 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=Mup
L="tcleval([::bugram::param gc2t sense_p_l])"
W="tcleval([::bugram::param gc2t sense_p_w])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mdown
L="tcleval([::bugram::param gc2t sense_n_l])"
W="tcleval([::bugram::param gc2t sense_n_w])"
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
C {devices/lab_pin.sym} -40 -60 0 0 {name=l1 lab=RBL}
C {devices/lab_pin.sym} -40 60 0 0 {name=l2 lab=RBL}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 60 -60 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l6 lab=DOUT}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 60 60 2 0 {name=l9 lab=VSS}
C {devices/iopin.sym} -140 -200 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} -140 -180 0 0 {name=p2 lab=DOUT}
C {devices/iopin.sym} -140 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -140 -140 0 0 {name=p4 lab=VSS}
