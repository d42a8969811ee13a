* gc2t read crosscheck, C_RBL and the current out of RBL1 reading a weak 1 among 0s
.include bench.spice
.include cells.spice
.option gmin=1e-15 abstol=1e-15

* PERIPHERY OF THE BENCH
PERIPHERY_CELLS

* LINES
* Row 0 is read through the design's RWL resistance with the precharge off.
* Every other row idles and no cell is written.
Vdd VDD 0 VDD_LEVEL
Vss VSS 0 0
Vwwl WWL 0 VDD_LEVEL
Vwbl WBL 0 0
Vrwlh RWLH 0 VDD_LEVEL
Vrwl0 RWL0_DRIVE 0 0
Rrwl0 RWL0_DRIVE RWL0 RWL_OHMS
Vpre PRE_N 0 VDD_LEVEL

* COLUMNS
* Columns 0, 2 and 3 are held with their storage nodes at VSS and their bit
* lines at VDD. They draw nothing through the RWL resistance, and their bit
* lines are AC ground for RBL1. The DOUT load is left out, because it
* touches no RBL.
Vrblh RBLH 0 VDD_LEVEL
Vrbl1 RBL1 0 dc RBL_LEVEL ac 1
ARRAY_INSTANCES
PERIPHERY_INSTANCES

* STORAGE NODES OF COLUMN 1 AT THE SENSE TIME
* In the bench the selected SN follows RBL1 down by about 40 mV at fs. Held
* at its final level, MR draws less than in the bench early in the fall, so
* the hand time comes out long.
Vsn0 SN0 0 SELECTED_LEVEL
Vsn1 SN1 0 PARTNER_LEVEL
Vsnb SNB 0 BACKGROUND_LEVEL

.control
set numdgt=7
op
let selected = v(sn0)
let partner = v(sn1)
let background = v(snb)
echo "selected_v = $&selected"
echo "partner_v = $&partner"
echo "background_v = $&background"
destroy all

LEVEL_POINTS
.endc
.end
