v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc2t array: 2 x 2 tiles at their pitch, tile xRC holds word lines 2R and 2R+1 and bit lines 2C and 2C+1} -200 -400 0 0 0.3 0.3 {}
C {gc2t_tile.sym} 0 0 0 0 {name=x00}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l1 lab=WWL0}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l2 lab=WWL1}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l3 lab=RWL0}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l4 lab=RWL1}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l5 lab=WBL0}
C {devices/lab_pin.sym} -80 10 0 0 {name=l6 lab=WBL1}
C {devices/lab_pin.sym} -80 30 0 0 {name=l7 lab=RBL0}
C {devices/lab_pin.sym} -80 50 0 0 {name=l8 lab=RBL1}
C {devices/lab_pin.sym} -80 70 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -80 90 0 0 {name=l10 lab=VSS}
C {gc2t_tile.sym} 400 0 0 0 {name=x01}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l11 lab=WWL0}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l12 lab=WWL1}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l13 lab=RWL0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l14 lab=RWL1}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l15 lab=WBL2}
C {devices/lab_pin.sym} 320 10 0 0 {name=l16 lab=WBL3}
C {devices/lab_pin.sym} 320 30 0 0 {name=l17 lab=RBL2}
C {devices/lab_pin.sym} 320 50 0 0 {name=l18 lab=RBL3}
C {devices/lab_pin.sym} 320 70 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 320 90 0 0 {name=l20 lab=VSS}
C {gc2t_tile.sym} 0 350 0 0 {name=x10}
C {devices/lab_pin.sym} -80 260 0 0 {name=l21 lab=WWL2}
C {devices/lab_pin.sym} -80 280 0 0 {name=l22 lab=WWL3}
C {devices/lab_pin.sym} -80 300 0 0 {name=l23 lab=RWL2}
C {devices/lab_pin.sym} -80 320 0 0 {name=l24 lab=RWL3}
C {devices/lab_pin.sym} -80 340 0 0 {name=l25 lab=WBL0}
C {devices/lab_pin.sym} -80 360 0 0 {name=l26 lab=WBL1}
C {devices/lab_pin.sym} -80 380 0 0 {name=l27 lab=RBL0}
C {devices/lab_pin.sym} -80 400 0 0 {name=l28 lab=RBL1}
C {devices/lab_pin.sym} -80 420 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -80 440 0 0 {name=l30 lab=VSS}
C {gc2t_tile.sym} 400 350 0 0 {name=x11}
C {devices/lab_pin.sym} 320 260 0 0 {name=l31 lab=WWL2}
C {devices/lab_pin.sym} 320 280 0 0 {name=l32 lab=WWL3}
C {devices/lab_pin.sym} 320 300 0 0 {name=l33 lab=RWL2}
C {devices/lab_pin.sym} 320 320 0 0 {name=l34 lab=RWL3}
C {devices/lab_pin.sym} 320 340 0 0 {name=l35 lab=WBL2}
C {devices/lab_pin.sym} 320 360 0 0 {name=l36 lab=WBL3}
C {devices/lab_pin.sym} 320 380 0 0 {name=l37 lab=RBL2}
C {devices/lab_pin.sym} 320 400 0 0 {name=l38 lab=RBL3}
C {devices/lab_pin.sym} 320 420 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 320 440 0 0 {name=l40 lab=VSS}
C {devices/iopin.sym} -500 -400 0 0 {name=p1 lab=WWL0}
C {devices/iopin.sym} -500 -380 0 0 {name=p2 lab=WWL1}
C {devices/iopin.sym} -500 -360 0 0 {name=p3 lab=WWL2}
C {devices/iopin.sym} -500 -340 0 0 {name=p4 lab=WWL3}
C {devices/iopin.sym} -500 -320 0 0 {name=p5 lab=RWL0}
C {devices/iopin.sym} -500 -300 0 0 {name=p6 lab=RWL1}
C {devices/iopin.sym} -500 -280 0 0 {name=p7 lab=RWL2}
C {devices/iopin.sym} -500 -260 0 0 {name=p8 lab=RWL3}
C {devices/iopin.sym} -500 -240 0 0 {name=p9 lab=WBL0}
C {devices/iopin.sym} -500 -220 0 0 {name=p10 lab=WBL1}
C {devices/iopin.sym} -500 -200 0 0 {name=p11 lab=WBL2}
C {devices/iopin.sym} -500 -180 0 0 {name=p12 lab=WBL3}
C {devices/iopin.sym} -500 -160 0 0 {name=p13 lab=RBL0}
C {devices/iopin.sym} -500 -140 0 0 {name=p14 lab=RBL1}
C {devices/iopin.sym} -500 -120 0 0 {name=p15 lab=RBL2}
C {devices/iopin.sym} -500 -100 0 0 {name=p16 lab=RBL3}
C {devices/iopin.sym} -500 -80 0 0 {name=p17 lab=VDD}
C {devices/iopin.sym} -500 -60 0 0 {name=p18 lab=VSS}
