* gc2t write of data over first, and the step at release
.include run.spice
.include cell.spice
.option gmin=1e-15 abstol=1e-15
* abstol stays at 1 fA here. At 1e-18 the WWL edge stalls the time step with
* a metal capacitor on SN, and the currents of a write are nA and above.
.csparam data={data}
.csparam first={first}
.csparam edge={edge}

Xcell sn wwl wbl vdd vdd vdd gc2t
Vdd vdd 0 {vdd}

* first value from 1 ns to 201 ns, data from 231 ns to 431 ns
Vwwl wwl 0 pwl(0 {vdd} 1n {vdd} {1n+edge} {vneg} 201n {vneg} {201n+edge} {vdd}
+ 231n {vdd} {231n+edge} {vneg} 431n {vneg} {431n+edge} {vdd})
Vwbl wbl 0 pwl(0 {first*vdd} 216n {first*vdd} 216.2n {data*vdd})

.control
tran 10p 452n 0 50p

meas tran vstart find v(sn) at=231n
meas tran vfinal find v(sn) at=431n
meas tran vrel find v(sn) at=451n
let v90 = vstart + 0.9*(vfinal - vstart)
let distance = v(sn) - v90
meas tran tcross when distance=0 cross=1 from=231n
let t90 = (tcross - 231n - edge/2)*1e9
let step = vrel - vfinal

* largest voltage across any two terminals of MW and MR
let across = vector(7)*0
let across[0] = vecmax(abs(v(wwl) - v(wbl)))
let across[1] = vecmax(abs(v(wwl) - v(sn)))
let across[2] = vecmax(abs(v(wwl) - v(vdd)))
let across[3] = vecmax(abs(v(sn) - v(wbl)))
let across[4] = vecmax(abs(v(sn) - v(vdd)))
let across[5] = vecmax(abs(v(sn)))
let across[6] = vecmax(abs(v(wbl) - v(vdd)))
let stress = vecmax(across)

echo "vstart_v = $&vstart"
echo "vfinal_v = $&vfinal"
echo "t90_ns = $&t90"
echo "vrel_v = $&vrel"
echo "step_v = $&step"
echo "vstress_v = $&stress"
.endc
.end
