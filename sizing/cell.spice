* gc2t cell with the extracted wiring on SN

* The wiring is split by the net at its far end. Only WWL, RWL and RBL move,
* so the rest goes to ground.
.subckt gc2t sn wwl wbl rwl rbl vdd
Xmw sn wwl wbl vdd mw
Xmr rbl sn rwl 0 mr
Cwwl sn wwl {c_wwl}
Crwl sn rwl {c_rwl}
Crbl sn rbl {c_rbl_sn}
Cwire sn 0 {c_wire-c_wwl-c_rwl-c_rbl_sn}
Cmetal sn 0 {c_metal}
.ends
