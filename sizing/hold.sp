* gc2t hold from the level after release, WBL at the level that disturbs the data
.include run.spice
.include cell.spice
.option gmin=1e-15 abstol=1e-18
.csparam data={data}
.csparam span={span}
.csparam vstart={vstart}

Xcell sn vdd wbl vdd vdd vdd gc2t
Vdd vdd 0 {vdd}
Vwbl wbl 0 {(1-data)*vdd}
.ic v(sn)={vstart}

.control
let tmax = span/4000
tran 1n $&span 0 $&tmax

let tend = span - 1n
meas tran vend find v(sn) at=$&tend
echo "vstart_v = $&vstart"
echo "vend_v = $&vend"

* a 0 rises towards V0_max, a 1 falls through 1.0 V and 0.9 V towards V1_min
if data < 0.5
  meas tran vms find v(sn) at=1m
  let rate = (vms - vstart)*1e3
  echo "rise_mv_in_first_ms = $&rate"
  if vend > v0_max
    let distance = v(sn) - v0_max
    meas tran tcross when distance=0 rise=1
    let tret = tcross*1e6
    echo "tret_us = $&tret"
  else
    let tlow = tend*1e6
    echo "tret_us_lower_bound = $&tlow"
  end
else
  if vend < 1.0
    let distance = v(sn) - 1.0
    meas tran t1v0 when distance=0 fall=1
    let t = t1v0*1e6
    echo "t_1v0_us = $&t"
  end
  if vend < 0.9
    let distance = v(sn) - 0.9
    meas tran t0v9 when distance=0 fall=1
    let t = t0v9*1e6
    echo "t_0v9_us = $&t"
  end
  if vend < v1_min
    let distance = v(sn) - v1_min
    meas tran tcross when distance=0 fall=1
    let tret = tcross*1e6
    echo "tret_us = $&tret"
  else
    let tlow = tend*1e6
    echo "tret_us_lower_bound = $&tlow"
  end
end
.endc
.end
