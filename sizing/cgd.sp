* MW overlap from WWL to SN in hold
.include run.spice
.option gmin=1e-15 abstol=1e-18

* AC on WWL, SN held by its own source
Vwwl wwl 0 dc {vdd} ac 1
Vsn sn 0 dc {vdd}
Xmw sn wwl 0 vdd mw
Vdd vdd 0 {vdd}

.control
let omega = 2*pi*1e6
foreach mv 100 900 1150
  let v = $mv/1000
  alter vsn dc = $&v
  ac lin 1 1e6 1e6
  let cgd = abs(imag(i(vsn)))/omega*1e15
  echo "cgd_mw_ff_at_{$mv}mv = $&cgd"
end
.endc
.end
