* MW leakage in hold against the SN level
.include run.spice
.option gmin=1e-15 abstol=1e-18
* With the default abstol of 1 pA the branch current of a source can stop
* converging long before it reaches the fA of the leakage.

* WWL and n-well at VDD, WBL at wbl, SN swept
Vsn sn 0 0
Vwbl wbl 0 {wbl}
Xmw sn vdd wbl vdd mw
Vdd vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
dc vsn 0 1.3 0.005
let isn = i(vsn)
wrdata table.txt isn

foreach mv 0 100 300 900 1000 1100 1200
  meas dc i{$mv} find isn at=$mv/1000
  let ifa = i{$mv}*1e15
  echo "isn_fa_at_{$mv}mv = $&ifa"
end

* level where the junction and the channel balance
if vecmax(isn) > 0 & vecmin(isn) < 0
  meas dc vsettle when isn=0 cross=1
  echo "v_settle_v = $&vsettle"
end
.endc
.end
