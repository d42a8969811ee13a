* gc2t tile, storage node capacitance of x00 in hold
.option gmin=1e-15 seed=1
.include models.spice
.include design.spice
.include tile.spice
.temp 27

* HOLD BIAS
* The storage nodes are driven by their flattened names (xt.x00_sn), which
* ngspice joins to the nets inside the tile instance. The device names after
* each @ are filled in by sizing/coupling.tcl from the extracted netlist.
Vdd vdd 0 {vdd}
Xt vdd vdd vdd vdd 0 0 vdd vdd vdd 0 gc2t_tile
Vsn00 xt.x00_sn 0 dc {vdd} ac 1
Vsn01 xt.x01_sn 0 {vdd}
Vsn10 xt.x10_sn 0 {vdd}
Vsn11 xt.x11_sn 0 {vdd}

.control
set numdgt=7

* A 1 AT VDD
op
let value = v(xt.x00_sn)
echo "csn1.level_v = $&value"
foreach name cgg cgs cgd cgb cgso cgdo cgbo
  let value = @MR_DEVICE[$name] * 1e18
  echo "csn1.mr_$name = $&value"
end
foreach name capbd capbs cgdo cgso
  let value = @MW_DEVICE[$name] * 1e18
  echo "csn1.mw_$name = $&value"
end
* whole C_SN from the source current
ac lin 1 1e6 1e6
let value = -imag(i(vsn00)) / (2 * pi * 1e6) * 1e18
echo "csn1.ac_af = $&value"

* A 0 AT 0.1 V
alter vsn00 dc = 0.1
op
let value = v(xt.x00_sn)
echo "csn0.level_v = $&value"
foreach name cgg cgs cgd cgb cgso cgdo cgbo
  let value = @MR_DEVICE[$name] * 1e18
  echo "csn0.mr_$name = $&value"
end
foreach name capbd capbs cgdo cgso
  let value = @MW_DEVICE[$name] * 1e18
  echo "csn0.mw_$name = $&value"
end
ac lin 1 1e6 1e6
let value = -imag(i(vsn00)) / (2 * pi * 1e6) * 1e18
echo "csn0.ac_af = $&value"
.endc
.end
