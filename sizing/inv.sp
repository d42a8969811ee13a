* sense inverter trip, pfet_01v8_lvt 1.26/0.35 over nfet_01v8 0.42/0.15
.include run.spice
.option gmin=1e-15 abstol=1e-18

Vin in 0 0
Vdd vdd 0 {vdd}
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3339 as=0.3339 pd=3.05 ps=3.05
Xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

.control
dc vin 0 0.9 0.001
let half = vdd/2
meas dc trip when v(out)=half
echo "trip_v = $&trip"
.endc
.end
