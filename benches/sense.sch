v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc2t sense bench: one sense_inv of the column periphery with RBL swept from VSS past VDD. The trip is the RBL level where DOUT falls through VDD/2. The rows of signoff/gc2t.toml hold it inside the RBL window of the read column at each corner.} -300 -300 0 0 0.3 0.3 {}
T {RBL also carries column 0 of an extracted gc2t_tile with every cell in hold (WWL and RWL at VDD, WBL at VSS), because signoff runs only benches that hold a cell of the block. The swept source drives RBL, so the tile adds only its leakage to that source.} -300 -220 0 0 0.3 0.3 {}
C {sense_inv.sym} 0 0 0 0 {name=xsense}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 lab=RBL}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l2 lab=DOUT}
C {devices/lab_pin.sym} -80 10 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -80 30 0 0 {name=l4 lab=VSS}
C {gc2t_tile.sym} 0 300 0 0 {name=xtile}
C {devices/lab_pin.sym} -80 210 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -80 230 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -80 250 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -80 270 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -80 290 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 310 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} -80 330 0 0 {name=l17 lab=RBL}
C {devices/lab_pin.sym} -80 350 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -80 370 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -80 390 0 0 {name=l20 lab=VSS}
C {devices/vsource.sym} 200 -100 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l5 lab=VDD}
C {devices/gnd.sym} 200 -70 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 340 -100 0 0 {name=Vss value=0}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l7 lab=VSS}
C {devices/gnd.sym} 340 -70 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 480 -100 0 0 {name=Vrbl value=0}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l9 lab=RBL}
C {devices/gnd.sym} 480 -70 0 0 {name=l10 lab=GND}
C {devices/code_shown.sym} 300 500 0 0 {name=bench only_toplevel=false value="* In .control, vdd names the node, so the supply value goes in as supply.
.csparam supply=\{vdd\}

.control
* RBL runs a quarter past VDD, so that a buffer which has not tripped at
* VDD still prints its trip.
let top = 1.25*supply
dc Vrbl 0 $&top 1m

let half = supply/2
meas dc trip_v when v(DOUT)=$&half fall=1
.endc
"}
