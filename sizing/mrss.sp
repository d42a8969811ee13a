* MR below threshold with RBL at VDD and RWL at VSS
.include run.spice
.option gmin=1e-15 abstol=1e-18

Vg sn 0 0
Vrbl rbl 0 {vdd}
Xmr rbl sn 0 0 mr

.control
set wr_singlescale
set wr_vecnames
dc vg 0 0.6 0.005
let id = -i(vrbl)
wrdata table.txt id

foreach mv 150 200 250 300 350
  meas dc i{$mv} find id at=$mv/1000
  let ina = i{$mv}*1e9
  echo "id_na_at_{$mv}mv = $&ina"
end
let slope = 100/log10(i250/i150)
echo "slope_mv_per_decade = $&slope"
.endc
.end
