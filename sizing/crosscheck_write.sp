* gc2t write crosscheck, current and C_SN of x01 along the fall of a 0 written over a 1
.include bench.spice
.include cells.spice
.option gmin=1e-15 abstol=1e-18

* WRITE LEVELS
* Row 0 writes a 1 into x00 and a 0 into x01. The storage node of x01 is
* driven by the flattened name, which ngspice joins to the net inside the
* tile instance.
Vdd VDD 0 VDD_LEVEL
Vss VSS 0 0
Vwwl0 WWL0 0 VNEG_LEVEL
Vwwl1 WWL1 0 VDD_LEVEL
Vrwl0 RWL0 0 VDD_LEVEL
Vrwl1 RWL1 0 VDD_LEVEL
Vrbl0 RBL0 0 VDD_LEVEL
Vrbl1 RBL1 0 VDD_LEVEL
Vwbl0 WBL0 0 VDD_LEVEL
Vwbl1 WBL1 0 0
TILE_INSTANCE
Vsn xdut.x01_sn 0 dc SN_LEVEL ac 1

.control
set numdgt=7

* ONE OPERATING POINT AND ONE AC POINT PER LEVEL
* C_SN is the imaginary part of the source current over omega. The kit's
* FET models are quasi-static (acnqsmod = 0), so the conductance of the open
* MW adds to the real part alone.
LEVEL_POINTS
.endc
.end
