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
Vrwl0 RWL0_DRIVE 0 dc VDD_LEVEL ac 0
Rrwl0 RWL0_DRIVE RWL0 RWL_OHMS
Vpre PRE_N 0 VDD_LEVEL

* COLUMNS
* Only column 1 is read. Columns 0, 2 and 3 keep their bit lines at VDD,
* which are AC ground for RBL1, and their cells of rows 1 to 15 at VSS. The
* DOUT load is left out, because it touches no RBL.
Vrblh RBLH 0 VDD_LEVEL
Vrbl1 RBL1 0 dc RBL_LEVEL ac 0
ARRAY_INSTANCES
PERIPHERY_INSTANCES

* STORAGE NODES
* Every storage node of row 0 is set through an inductor, which holds it at
* its source's level in an operating point and lets it float in an AC
* analysis, so that its coupling to the line that moves appears as its AC
* voltage. Row 0 floats in all four columns, because the selected SN couples
* to its neighbours in columns 0 and 2, and they fall with RWL0 as well.
Vrow0_0 ROW0_0_SET 0 ROW0_0_LEVEL
Lrow0_0 ROW0_0_SET ROW0_0 1e6
Vrow0_1 ROW0_1_SET 0 ROW0_1_LEVEL
Lrow0_1 ROW0_1_SET ROW0_1 1e6
Vrow0_2 ROW0_2_SET 0 ROW0_2_LEVEL
Lrow0_2 ROW0_2_SET ROW0_2 1e6
Vrow0_3 ROW0_3_SET 0 ROW0_3_LEVEL
Lrow0_3 ROW0_3_SET ROW0_3 1e6

* The partner and the background of column 1 at their levels at the sense time
Vpartner PARTNER 0 PARTNER_LEVEL
Vbackground BACKGROUND 0 BACKGROUND_LEVEL

.control
set numdgt=7
op
let level = v(row0_0)
echo "row0_0_v = $&level"
let level = v(row0_1)
echo "row0_1_v = $&level"
let level = v(row0_2)
echo "row0_2_v = $&level"
let level = v(row0_3)
echo "row0_3_v = $&level"
let level = v(partner)
echo "partner_v = $&level"
let level = v(background)
echo "background_v = $&level"
destroy all
set row0_0_start = ROW0_0_LEVEL
set row0_1_start = ROW0_1_LEVEL
set row0_2_start = ROW0_2_LEVEL
set row0_3_start = ROW0_3_LEVEL

* RWL0 FALLS WITH RBL1 AT VDD
alter vrwl0 acmag = 1
RWL_POINTS
alter vrwl0 dc = 0
alter vrwl0 acmag = 0

* RBL1 FALLS WITH RWL0 AT VSS
alter vrbl1 acmag = 1
RBL_POINTS
.endc
.end
