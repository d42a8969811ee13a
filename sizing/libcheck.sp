* MW leakage and MR drive, for comparing model includes
.include run.spice
.option gmin=1e-15 abstol=1e-18

* MW in hold holding a 0 against WBL at VDD
Vsn sn 0 0
Vwbl wbl 0 {vdd}
Xmw sn vdd wbl vdd mw

* MR fully on
Vrbl rbl 0 {vdd}
Vg g 0 {vdd}
Xmr rbl g 0 0 mr

Vdd vdd 0 {vdd}

.control
op
let leak = i(vsn)*1e15
let drive = -i(vrbl)*1e6
echo "mw_isn_fa = $&leak"
echo "mr_id_ua = $&drive"
.endc
.end
