* MW junction on SN in hold
.include run.spice
.option gmin=1e-15 abstol=1e-18

Vsn sn 0 dc {vdd}
Xmw sn vdd 0 vdd mw
Vdd vdd 0 {vdd}

.control
foreach mv 100 900 1150
  let v = $mv/1000
  alter vsn dc = $&v
  op
  let cj = @m.xmw.x0.msky130_fd_pr__pfet_01v8_hvt[capbd]*1e15
  echo "capbd_mw_ff_at_{$mv}mv = $&cj"
end
.endc
.end
