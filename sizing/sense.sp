* sense inverter trip at the design's sizes, pfet_01v8_lvt over one nfet_01v8
.include run.spice
.option gmin=1e-15 abstol=1e-18

Vin in 0 0
Vdd vdd 0 {vdd}
Xup out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={sense_p_w} l={sense_p_l}
Xdown out in 0 0 sky130_fd_pr__nfet_01v8 w={sense_n_w} l={sense_n_l}

.control
dc vin 0 0.9 0.001
let half = vdd/2
meas dc trip when v(out)=half
echo "trip_v = $&trip"
.endc
.end
