* gc2t read of one column
.include run.spice
.include cell.spice
.include column.spice
.option gmin=1e-15 abstol=1e-15
.csparam span={span}
.csparam tstep={tstep}
.csparam trip={trip}

Xcolumn rbl rwl pre set lsel lone vdd column

.control
tran $&tstep $&span

* times from the 50 % point of the RWL edge
let t50 = 2.1n
let t5 = t50 + 5n
let tsense = t50 + t_sense
let twindow = t50 + t_window
let tend = span - 10p
meas tran rbl5 find v(rbl) at=$&t5
meas tran rblsense find v(rbl) at=$&tsense
meas tran snbefore find v(xcolumn.sn0) at=2n
meas tran snread find v(xcolumn.sn0) at=$&tsense
meas tran rblend find v(rbl) at=$&tend
let tlast = tend - 5n
meas tran iend avg i(v.xcolumn.vsense) from=$&tlast to=$&tend
let drop = snbefore - snread
let icell = -iend*1e6
echo "rbl_v_at_5ns = $&rbl5"
echo "rbl_v_at_sense = $&rblsense"
echo "sn_v_at_sense = $&snread"
echo "sn_drop_v = $&drop"
echo "rbl_v_at_end = $&rblend"
echo "icell_ua_at_end = $&icell"

if span > twindow
  meas tran rblwindow find v(rbl) at=$&twindow
  echo "rbl_v_at_window = $&rblwindow"
end

* time until RBL of a 0 falls to the given trip level
if trip > 0
  if rblend < trip
    let distance = v(rbl) - trip
    meas tran tcross when distance=0 fall=1 from=$&t50
    let ttrip = (tcross - t50)*1e9
    echo "t_trip_ns = $&ttrip"
  else
    let tlow = (tend - t50)*1e9
    echo "t_trip_ns_lower_bound = $&tlow"
  end
end
.endc
.end
