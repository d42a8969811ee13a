* load of the precharge device and the sense inverter on RBL, at the design's sizes
.include run.spice
.option gmin=1e-15 abstol=1e-18

Vrbl rbl 0 dc 0.9 ac 1
Vdd vdd 0 {vdd}
Xpre rbl vdd vdd vdd sky130_fd_pr__pfet_01v8 w={pre_w} l={pre_l}
Xup out rbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w={sense_p_w} l={sense_p_l}
Xdown out rbl 0 0 sky130_fd_pr__nfet_01v8 w={sense_n_w} l={sense_n_l}
Cout out 0 1f

.control
alter vrbl dc = 0.9
ac lin 1 1e6 1e6
let cload = -imag(i(vrbl)) / (2 * pi * 1e6) * 1e15
echo "c_load_090_ff = $&cload"
destroy
alter vrbl dc = 0.75
ac lin 1 1e6 1e6
let cload = -imag(i(vrbl)) / (2 * pi * 1e6) * 1e15
echo "c_load_075_ff = $&cload"
destroy
alter vrbl dc = 0.6
ac lin 1 1e6 1e6
let cload = -imag(i(vrbl)) / (2 * pi * 1e6) * 1e15
echo "c_load_060_ff = $&cload"
destroy
alter vrbl dc = 0.45
ac lin 1 1e6 1e6
let cload = -imag(i(vrbl)) / (2 * pi * 1e6) * 1e15
echo "c_load_045_ff = $&cload"
destroy
.endc
.end
