* gc2t tile, step on x00 when its partner x10 is rewritten
.option gmin=1e-15 seed=1
.include models.spice
.include design.spice
.include tile.spice
.temp 27

* TIMING
* The partner is written first, then x00, then the partner is rewritten.
* WBL0 changes halfway between pulses. The measure times in the control
* section follow these values.
.param edge=0.2n width=200n partner_at=1n own_at=231n rewrite_at=461n
.param data_at=216n rewrite_data_at=446n

Vdd vdd 0 {vdd}
Vwwl0 wwl0 0 pwl(0 {vdd} {own_at} {vdd} {own_at+edge} {vneg}
+ {own_at+width} {vneg} {own_at+width+edge} {vdd})
Vwwl1 wwl1 0 pwl(0 {vdd} {partner_at} {vdd} {partner_at+edge} {vneg}
+ {partner_at+width} {vneg} {partner_at+width+edge} {vdd}
+ {rewrite_at} {vdd} {rewrite_at+edge} {vneg}
+ {rewrite_at+width} {vneg} {rewrite_at+width+edge} {vdd})

* WBL0 for the partner write, the write of x00 and the rewrite
.subckt data wbl partner=0 own=0 rewrite=0
V1 wbl 0 pwl(0 {partner} {data_at} {partner} {data_at+edge} {own}
+ {rewrite_data_at} {own} {rewrite_data_at+edge} {rewrite})
.ends

* TILES
* a  stored 1, partner 1 to 0
* b  stored 1, partner 0 to 0 (reference of a)
* c  stored 0, partner 0 to 1
* d  stored 0, partner 1 to 1 (reference of c)
Xdata_a wbla data partner={vdd} own={vdd} rewrite=0
Xdata_b wblb data partner=0 own={vdd} rewrite=0
Xdata_c wblc data partner=0 own=0 rewrite={vdd}
Xdata_d wbld data partner={vdd} own=0 rewrite={vdd}
Xa wwl0 wwl1 vdd vdd wbla 0 vdd vdd vdd 0 gc2t_tile
Xb wwl0 wwl1 vdd vdd wblb 0 vdd vdd vdd 0 gc2t_tile
Xc wwl0 wwl1 vdd vdd wblc 0 vdd vdd vdd 0 gc2t_tile
Xd wwl0 wwl1 vdd vdd wbld 0 vdd vdd vdd 0 gc2t_tile

* Ten steps on each edge are needed: with 0.1 ns steps the fresh 1 came out
* 14 mV low at fs and the step 2 mV high. The run is 35000 steps.
.tran 0.01n 700n 0 0.02n

.control
set numdgt=7
run

* FRESH LEVELS OF THE PARTNER
meas tran one find v(xa.x10_sn) at=214n
meas tran zero find v(xb.x10_sn) at=214n
echo "partner.fresh1_v = $&one"
echo "partner.fresh0_v = $&zero"

* X00 BEFORE AND AFTER THE REWRITE
meas tran a_before find v(xa.x00_sn) at=460n
meas tran b_before find v(xb.x00_sn) at=460n
meas tran c_before find v(xc.x00_sn) at=460n
meas tran d_before find v(xd.x00_sn) at=460n
meas tran a_after find v(xa.x00_sn) at=691n
meas tran b_after find v(xb.x00_sn) at=691n
meas tran c_after find v(xc.x00_sn) at=691n
meas tran d_after find v(xd.x00_sn) at=691n
* 20 ns after the rewrite edge the partner has settled at every corner,
* while a fresh 1 above VDD has had little time to leak back.
meas tran a_edge find v(xa.x00_sn) at=481n
meas tran b_edge find v(xb.x00_sn) at=481n
meas tran c_edge find v(xc.x00_sn) at=481n
meas tran d_edge find v(xd.x00_sn) at=481n
meas tran partner_low find v(xa.x10_sn) at=691n
meas tran partner_high find v(xc.x10_sn) at=691n
echo "partner.sn1_v = $&a_before"
echo "partner.sn0_v = $&c_before"
echo "partner.rewritten0_v = $&partner_low"
echo "partner.rewritten1_v = $&partner_high"

* STEPS
let value = (a_before - b_before) * 1000
echo "partner.start_mv = $&value"
let value = (c_before - d_before) * 1000
echo "partner.start0_mv = $&value"
let value = (b_edge - a_edge) * 1000
echo "partner.edge_mv = $&value"
let value = (c_edge - d_edge) * 1000
echo "partner.edge0_mv = $&value"
let value = (b_after - a_after) * 1000
echo "partner.step_mv = $&value"
let value = (c_after - d_after) * 1000
echo "partner.step0_mv = $&value"
.endc
.end
