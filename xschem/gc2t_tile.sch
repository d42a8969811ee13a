v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc2t tile: rows 0 and 1 share the RBL contacts, columns 0 and 1 share the n-well} -200 -300 0 0 0.3 0.3 {}
C {gc2t.sym} 0 0 0 0 {name=x00}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l1 lab=WWL0}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l2 lab=WBL0}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l3 lab=RWL0}
C {devices/lab_pin.sym} -80 10 0 0 {name=l4 lab=RBL0}
C {devices/lab_pin.sym} -80 30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -80 50 0 0 {name=l6 lab=VSS}
C {gc2t.sym} 300 0 0 0 {name=x01}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l7 lab=WWL0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l8 lab=WBL1}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l9 lab=RWL0}
C {devices/lab_pin.sym} 220 10 0 0 {name=l10 lab=RBL1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 50 0 0 {name=l12 lab=VSS}
C {gc2t.sym} 0 250 0 0 {name=x10}
C {devices/lab_pin.sym} -80 200 0 0 {name=l13 lab=WWL1}
C {devices/lab_pin.sym} -80 220 0 0 {name=l14 lab=WBL0}
C {devices/lab_pin.sym} -80 240 0 0 {name=l15 lab=RWL1}
C {devices/lab_pin.sym} -80 260 0 0 {name=l16 lab=RBL0}
C {devices/lab_pin.sym} -80 280 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -80 300 0 0 {name=l18 lab=VSS}
C {gc2t.sym} 300 250 0 0 {name=x11}
C {devices/lab_pin.sym} 220 200 0 0 {name=l19 lab=WWL1}
C {devices/lab_pin.sym} 220 220 0 0 {name=l20 lab=WBL1}
C {devices/lab_pin.sym} 220 240 0 0 {name=l21 lab=RWL1}
C {devices/lab_pin.sym} 220 260 0 0 {name=l22 lab=RBL1}
C {devices/lab_pin.sym} 220 280 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 220 300 0 0 {name=l24 lab=VSS}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=WWL0}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=WWL1}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=RWL0}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=RWL1}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=WBL0}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=WBL1}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=RBL0}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=RBL1}
C {devices/iopin.sym} -400 -40 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -20 0 0 {name=p10 lab=VSS}
