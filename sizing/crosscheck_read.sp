* gc2t read crosscheck, DC clamp of the ones columns with every storage node held
.include bench.spice
.include cells.spice
.option gmin=1e-15 abstol=1e-15

* PERIPHERY OF THE BENCH
PERIPHERY_CELLS

* READ LEVELS
* Row 0 is read through RWL0A, every other row is idle and no cell is written.
Vdd VDD 0 VDD_LEVEL
Vss VSS 0 0
Vrwl0a RWL0A 0 0
Vpre PRE_N 0 VDD_LEVEL
Vwbl0 WBL0 0 0
Vwbl1 WBL1 0 0
ROW_SOURCES

* COLUMNS 0 AND 1
* Columns 2 and 3 are left out. They share only ideal sources with columns 0
* and 1, so RBL0 and RBL1 settle as in the bench's own netlist. The DOUT
* loads are left out as well, because they touch no RBL.
TILE_INSTANCES
PERIPHERY_INSTANCES

* STORAGE NODES AT THE SENSE TIME
SN_SOURCES

.control
set numdgt=7
op
let rbl0 = v(rbl0)
let rbl1 = v(rbl1)
let iclamp = i(vrwl0a)
let sn1 = v(sn0_0)
let sn0 = v(sn0_1)
echo "rbl0_v = $&rbl0"
echo "rbl1_v = $&rbl1"
echo "iclamp_a = $&iclamp"
echo "sn1_v = $&sn1"
echo "sn0_v = $&sn0"
.endc
.end
