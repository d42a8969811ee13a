* gc2t retention crosscheck, leak and C_SN of x00 halfway through the rise of a 0
.include bench.spice
.include cells.spice
.option gmin=1e-15 abstol=1e-18

* HOLD LEVELS
* WBL0 at VDD pulls the 0 of x00 up. Its storage node is driven by the
* flattened name, which ngspice joins to the net inside the tile instance.
Vdd VDD 0 VDD_LEVEL
Vss VSS 0 0
Vwwl0 WWL0 0 VDD_LEVEL
Vwwl1 WWL1 0 VDD_LEVEL
Vrwl0 RWL0 0 VDD_LEVEL
Vrwl1 RWL1 0 VDD_LEVEL
Vrbl0 RBL0 0 VDD_LEVEL
Vrbl1 RBL1 0 VDD_LEVEL
Vwbl0 WBL0 0 VDD_LEVEL
Vwbl1 WBL1 0 0
TILE_INSTANCE
Vsn xdut.x00_sn 0 dc SN_LEVEL ac 1

.control
set numdgt=7

* LEAK INTO SN
op
let level = v(xdut.x00_sn)
let leak = i(vsn)
echo "level_v = $&level"
echo "leak_a = $&leak"

* C_SN
* The imaginary part of the source current over omega. At 1 MHz omega C_SN
* is near 6 nS, which must stay decades above the leak conductance that the
* run prints as conductance_s.
ac lin 1 FREQUENCY FREQUENCY
let csn = -imag(i(vsn)) / (2 * pi * FREQUENCY)
let conductance = -real(i(vsn))
echo "csn_f = $&csn"
echo "conductance_s = $&conductance"
.endc
.end
