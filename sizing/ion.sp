* MW on during a write of 0, WWL at VNEG and WBL at VSS
.include run.spice
.option gmin=1e-15 abstol=1e-18

Vsn sn 0 0
Vwwl wwl 0 {vneg}
Xmw sn wwl 0 vdd mw
Vdd vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
dc vsn 0 1.3 0.005
let iout = -i(vsn)
wrdata table.txt iout

foreach mv 120 200 500 1000
  meas dc i{$mv} find iout at=$mv/1000
  let ina = i{$mv}*1e9
  echo "iout_na_at_{$mv}mv = $&ina"
end
.endc
.end
