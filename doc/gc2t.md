# gc2t

gc2t is a hybrid two-transistor gain cell for sky130A at 0.9 V, in which a pfet_01v8_hvt write device (MW, gate WWL) connects WBL to the storage node SN and an nfet_01v8_lvt read device (MR) holds the charge on its gate and conducts from RBL to RWL. In hold WWL and RWL sit at VDD, WBL at VSS and RBL at its precharge level VDD, while a write pulls WWL to VNEG and a read pulls the selected RWL to VSS.

## Sizing

designs/gc2t.tcl is written by `bugram size` from device tables (section bugram size below), and its first line holds the call that wrote it. The search picks the sizes and VNEG that the hand study of this section had chosen from the ngspice decks in sizing/. V1_min, V0_max, the sense time and the values of the column periphery are inputs of size, chosen on the read column and hold benches, and the shortest write pulse on the retention bench. The hand study below ran with V1_min = 0.85 V and the first sense inverter, the values of its own commit, while `make sizing` now runs its decks at the current design values. No metal capacitor is placed on SN.

| value | chosen | main reason |
|---|---|---|
| mw_w / mw_l | 0.42 / 0.25 um | MW at fs leaks 4.6 fA nominal and at most 17 fA in five draws of 40 samples, against 245 fA nominal at L = 0.15 um. The narrow MW keeps a fresh 1 near 1.17 V |
| mr_w / mr_l | 0.42 / 0.25 um | a wider MR couples more of the falling RWL into SN and reads a 1 more slowly at fs. Vt mismatch 16.8 mV. The generator refuses MR shorter than 0.22 um, whose SN pad would come too close to the partner (see Layout) |
| vneg | -0.8 V | t90 of 7.8 ns at ss against the 20 ns row, stress 1.70 V |
| t_write_ns | 30 | the shortest write pulse. With 0.2 ns WWL edges the worst of 40 samples at sf left a 0 18 mV below V0_max after the partner's step (see Benches) |
| wwl_edge_ns | 1.0 | the edge of every WWL pulse, which the macro's row driver must give. A faster release leaves a fresh 1 higher and lifts the read clamp at sf, and a slower one leaves less hold margin of a 1 at ff (see Trip, clamp and the WWL edge) |
| v1_min | 0.82 V | a 1 held for 100 us dips by up to 0.18 V while other rows of its column read a 1, and at fs it has decayed to 1.007 V by then, so 0.82 V leaves hold_1 7.5 mV at fs. At 0.85 V hold_1 is -22.5 mV at fs and -13.2 mV at ff (see Hold and the weakest 1) |
| v0_max | 0.35 V | a 0 stays off during a read, and has 0.17 V to 0.19 V of allowed loss |
| t_sense_ns | 60 | the slowest read of the read bench is a weak 1 among 0s at fs, which nothing clamps. With the bench's high 0 among 0s beside that weak 1 across the tile side, the worst of 40 samples at fs at V1_min = 0.82 V separates by 130 mV at 30 ns, 183 mV at 45 ns and 227 mV at 60 ns (see Hold and the weakest 1). These among-0s figures hold only for a high 0 beside the weak 1. A high 0 among 0s beside a strong 1 droops further (see Read column) |
| t_window_ns | 100 | RBL reading a 0 at V0_max stays above 0.877 V for 2 us at every corner in the sizing deck. On the read column bench no DOUT is wrong at the end of the window |
| precharge before a read | bench timing, not a design value | the hold bench pulls PRE_N low 10 ns after RWL of a read is back at VDD, holds it low for 72.2 ns, through the write of the next row, and lets the next RWL fall 10 ns after PRE_N is high again. Its last read, of row 0, reads a 0 on RBL0 right after a read of a 1 there, and RBL0 stood at 0.90 V at the sense time of that read at every corner in the sign-off run of commit d18214b (see Results). The read bench reads once, after a precharge held from the start of the run through the writes of the other rows (225 ns), which turns off 5 ns before RWL falls. A read needs RBL back near VDD: a much shorter precharge after a read of a 1 leaves RBL low, and the next 0 reads as a 1. The macro, not built yet, sets this time |
| pre_w / pre_l | 0.42 / 0.15 um | the RBL precharge pfet_01v8, the smallest device, so that its drain adds little to RBL |
| sense_p_w / sense_p_l | 3.36 / 0.35 um | the sense inverter's pfet_01v8_lvt pull-up (finding R3), which sets the trip together with the pull-down (see Sense inverter) |
| sense_n_w / sense_n_l | 0.42 / 1.2 um | the sense inverter's single nfet_01v8 pull-down, long to raise the trip and cut its mismatch |
| r_rwl_ohm | 100 | the resistance of the RWL driver and its wiring for a row of 16 columns, which the macro's RWL driver must meet. The read and hold benches drive the selected RWL through 16 times it (read) or 8 times it (hold), so that the few columns of a bench lift RWL as a full row would |

### bugram size

    bugram size -topo 2T -mw pfet_01v8_hvt -mr nfet_01v8_lvt -vdd 0.9 -rows 16 -tret 100u

Device tables are made on first use by one ngspice run per device and corner (tables/gen.spice, filled in by tcl/bugram/tables.tcl), one thread each and as many at once as there are cores. Each run holds every W (0.42, 0.84, 1.26 um) and L (0.15, 0.18, 0.25, 0.35, 0.5 um) at once, with the drawn diffusion of the tile (0.265 um beside each gate), and sweeps VGS from -0.9 V to 2.2 V in 0.1 V steps, VDS over 12 points from 0 V to 1.3 V and VBS over 11 points from -0.9 V to 0.4 V, in the voltages of an n-type device. A p-type device is driven with every source reversed. Each point holds the drain and source currents from a DC sweep and nine capacitances from 1 V of AC at 1 MHz on the gate, drain or source of its own copy of the device (cgg, cgd, cgs, cdg, csg, cdd, css, cdb, csb, with cXY the charge on X per volt on Y). gmin is 1e-15 and the models are the FET part of the combined library. The tables go to build/tables/sky130/CORNER/DEVICE.tsv with their axes in the header.

Currents are interpolated in log |I| between the eight grid points around a bias, capacitances linearly, and a bias past the grid is refused. A size is only ever a grid point of W and L, because the model bins move Vt by hundreds of millivolts between them. Every MW and MR current is W times the density of its own width.

For each candidate, size works out at each corner

- C_SN from MR's Cgg in hold, the self capacitance of MW's SN terminal at its biases, the wiring on SN and the metal capacitor,
- the level after a write pulse of t_write_ns (30 ns) from the sum of C_SN dV / I_MW(V),
- the level after release, stepped over the WWL edge of the design (wwl_edge_ns, 20 steps from VNEG to VDD), where SN takes Cdg(MW) at each step's bias plus the wiring to WWL and MW's current pulls it back towards WBL while MW conducts, so the share of the channel charge that a 1 ns edge leaves on SN is counted,
- retention from those levels moved by the partner's rewrite (c_partner x VDD / C_SN) and by WBL moving to the level that disturbs them (MW's drain-source capacitance and 24.9 aF of wiring to WBL, about 20 mV up for a 0 and down for a 1), to V0_max with WBL at VDD and to V1_min with WBL at VSS, as the sum of C_SN dV / I_MW(V),
- t90 of both data over the level after 200 ns, plus half the WWL edge,
- the read level of V1_min and V0_max after the partner's step and the RWL step, integrated over the fall of RWL with Cgs(MR) and the wiring to RWL,
- RBL at the sense time, the clamp, the clamp current and the time to the sense trip for a column whose other 15 rows hold a fresh 1 with WBL back at VSS, from C_RBL dV / I(V), with the selected SN following RBL through Cgd(MR) and the 15 unselected SNs following it through their own MR, whose channel carries them down once RBL falls below SN less Vt. The clamp is RBL at the end of the read window (t_window_ns), where the read bench measures it, or the level where RBL settles sooner,
- the hold margins of rows hold_1 and hold_0 after a hold of -tret, with the partner rewritten, for the 0 WBL at VDD while another row is written, and for the 1 RBL pulled by another row's read to where the held 1 alone holds it up,
- the stress, VDD - VNEG.

Each figure has a nominal value and the expected worst of the bench's sample count, with MW's or MR's Vt moved by the expected largest of 40 standard normal draws (2.16) times the Pelgrom sigma from the kit's sw_mm_vth0. The plan's figure of about 2.25 sigma was an estimate. The wiring is that of the extracted tile at MW and MR 0.42/0.25 um (c_wire 0.362 fF, 53.6 aF to WWL, 24.9 aF to WBL, 64.0 aF to RWL, 10.1 aF to RBL, 13.8 aF to the partner, 0.345 fF of RBL wiring a cell, section Wiring on SN) and is held at other sizes. The precharge device and the sense inverter lie off the table grid (W 3.36 um, L 1.2 um), so their load on RBL (6.5 fF at ss to 8.7 fF at ff, `make -C sizing senseload`) and the inverter's trip (mean of `make -C sizing sensemc`) are measured at the committed sizes.

The search takes every pair of MW and MR sizes that the tile generator can draw, in rising order of area, the metal capacitor at 0, 0.5, 1 and 2 fF and VNEG from -0.30 V to -0.95 V in 50 mV steps. A size above the bitcell area goal of 6 um2 is dropped. Retention at every corner and t90 at ss are worked out first. The candidates of one size whose worst-corner retention lies within 1.2 times of the longest are then tried from the fastest write at ss, because retentions that close lie inside size's own gap to the bench, and the others follow from the longest retention down. Each is held against these limits, and the first that meets them all is the pick.

| figure | limit | where |
|---|---|---|
| retention | at least -tret, expected worst | every corner |
| t90 | at most 20 ns, nominal | ss |
| separation | at least 200 mV, nominal and expected worst | every corner |
| stress | at most 1.95 V | |
| hold margins of a 1 and a 0 | at least 0, nominal, after a hold of -tret | every corner |
| hold margin of a 1 | at least 0, expected worst (row hold_1_samples) | ff, fs |
| access to the sense trip | at most 40 ns (row read_access of gc16x16), nominal and expected worst, for a column of -rows rows | ss |
| clamp | at least clamp_margin_mv (20 mV) below the sense trip of that corner, nominal and expected worst | every corner |
| bitcell area | at most 6 um2 (goal of gc2t) | |

A figure of never breaks its limit. The clamp margin of 20 mV is three sigma of the trip of the sense inverter (6.5 mV, `make -C sizing sensemc`), and size's clamp lies 8 mV to 29 mV above the bench's (below), so the margin is not spent on the model. Every objective searches within the same limits. With `-objective retention` or `access` every candidate is tried and the longest worst-corner retention or the shortest worst access wins. A call that no candidate meets exits 1 and writes nothing. Its one line counts the sizes that break each kind of limit and names every limit, at every corner, that the closest candidate breaks, the closest being the one that got furthest through the search and then broke the fewest. The periphery's trip and load were measured at 0.9 V only, so any other `-vdd` is refused. A candidate whose biases leave the device tables is counted, and the first is named with the bias that left the grid. The generator draws no metal capacitor, so a size that needs one is only printed beside the pick (pending row bugram:size:metal_capacitor). The design file carries -tret as the hold time t_hold_us of the hold bench and -rows as rows, and bench and compare refuse a design whose rows differ from the 16 of the read column.

The call picks MW 0.42/0.25 um, MR 0.42/0.25 um and VNEG -0.8 V at 3.895 um2 a bit, the committed design. Of the smaller cells, MW at L = 0.15 um and 0.18 um fails the hold margin of a 1 at fs. With 1 fF of metal on SN, MW 0.42/0.15 um would meet every limit at 3.70 um2. Its prediction (nominal / expected worst of 40), as the call writes it into designs/gc2t.tcl:

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| retention, us | 1.14e5 / 7.99e4 | 9.22e4 / 8.22e4 | 8.00e4 / 3.86e4 | 5.84e4 / 5.64e4 | 2.91e4 / 1.08e4 | >= 100 |
| t90, ns | 4.17 / 6.09 | 7.89 / 13.4 | 2.08 / 3.36 | 15.1 / 17.0 | 1.15 / 1.58 | <= 20 at ss |
| separation, mV | 417 / 389 | 426 / 364 | 408 / 371 | 394 / 365 | 383 / 221 | >= 200 |
| hold_1 margin, mV | 70.1 / 60.9 | 86.3 / 83.9 | 45.3 / 26.9 | 73.0 / 72.2 | 29.1 / 3.5 | >= 0 |
| hold_0 margin, mV | 124 | 90.2 | 119 | 54.7 | 120 | >= 0 |
| access to the trip, ns | 6.98 / 14.6 | 16.7 / 37.4 | 3.07 / 5.89 | 3.94 / 7.40 | 13.0 / 30.5 | <= 40 at ss |
| clamp, mV | 482 / 511 | 474 / 505 | 492 / 525 | 505 / 531 | 485 / 585 | <= trip - 20 |
| sense trip, mV | 664 | 624 | 706 | 561 | 772 | |
| clamp current, uA | 0.33 / 0.17 | 0.15 / 0.07 | 0.68 / 0.36 | 1.15 / 0.66 | 0.078 / 0.044 | |
| 0 after release, V | 0.189 | 0.223 | 0.193 | 0.258 | 0.192 | |
| 1 after release, V | 1.084 | 1.091 | 1.079 | 1.088 | 1.096 | |

Against the full bench call of commit e687836 (reports/gc2t/bench.md) these are the gaps we know of. `bugram compare` lists them (section bugram bench and compare).

- The levels after release agree within 1 % for a 1 and 9 % for a 0 (ff), and nominal retention is 0.94 (fs) to 1.10 (tt) times the bench's. Before the release was stepped over the WWL edge, the fresh 1 came out 55 mV to 70 mV low and retention 1.15 to 1.28 times long. `make -C sizing releasecheck` (CI) holds the 0 after release and the step of a 1 above VDD at fs against the sign-off's retention run within a ratio of 1.25. Against the sign-off of the CI run of a88bbba the ratios of bench over size were 0.97 and 0.94, where the old release step would have given about 1.4 on the 1.
- t90 at ss is 7.9 ns against the bench's 10.2 ns.
- The clamp is 8 mV (ff) to 12 mV (sf) above the bench's at tt to sf and 29 mV at fs, where RBL of the bench has not settled at the end of the window either. Three causes were measured at sf against the read bench's own levels: size moves the selected weak 1 down by its partner's step (about 10 mV) where the bench's weak 1 starts the read at V1_min, the RWL step of size is 10 mV deeper than the bench's (0.575 V against 0.585 V after the edge), and the background 1s of the bench sit 11 mV to 22 mV below the level after release, which the WBL step explains in part. With the bench's selected level and background level the column of size gives 494.0 mV against the bench's 493.0 mV.
- The clamp current is that of the selected cell alone. The bench's read.iclamp_ua is the current out of RWL of row 0 over the four columns in the last 10 ns of the window, so the other cells of row 0 add to it. Every corner comes out at 0.45 to 0.72 of the bench, and ss and fs cross the line.
- The hold margin of a 1 is 1.6 to 3.9 times the bench's at every corner but ss (29.1 mV against 7.5 mV at fs), and its expected worst of 40 is 3.5 mV against the bench's -12.5 mV (row hold_1_samples, open). The dip leaves out the coupling of the other rows' RWL and the reads that follow each other. With the fresh 1 now at the bench's level this gap grew at tt, ff and sf.
- size moves no Vt for the hold margin of a 0, so its expected worst is the nominal figure (54.7 mV at sf), while the samples of the bench at sf spread down to 36.4 mV.
- The separation is that of a column of 1s, as the specification defines it, and not the bench's weak 1 among 0s, which is the slow read. Its expected worst at fs (221 mV) lies near the bench's worst of 40 at fs (271.9 mV in this draw, 227.1 mV in the sign-off's).
- Access is the time for RBL to reach the inverter's trip. The inverter's own delay and the RWL driver's resistance are not in it, so at sf it is 0.68 of the bench's.

The calls of finding H1 of the design review, run once on commit 48a40d8 with the device tables of tables/gen.spice, now end as follows.

| call | exit | answer |
|---|---|---|
| `bugram size -tret 1m` | 1 | none of 922 drawable sizes meets the limits; the closest, MW 0.42/0.35 um and MR 0.42/0.25 um at VNEG -0.9 V, breaks the clamp at sf (555 mV nominal, 580 mV expected worst, against 541 mV) and the expected worst hold margin of a 1 at fs (-9.4 mV); the longest worst-corner retention of a size that meets the other limits is 0.996 ms |
| `bugram size -rows 64` | 1 | none of 1057 drawable sizes meets the limits; the closest, MW and MR 0.42/0.35 um at VNEG -0.9 V, breaks access at ss (57.7 ns nominal, never as the expected worst), the clamp at ss and sf and the separation at fs and ss |
| `bugram size -v1min 0.75` | 0 | MW 1.26/0.15 um, MR 0.42/0.25 um, VNEG -0.7 V, 5.294 um2 a bit, every printed figure within its limit |
| `bugram size -objective retention` | 0 | MW and MR 0.42/0.25 um, VNEG -0.75 V, 3.895 um2 a bit, every printed figure within its limit, the longest worst-corner retention of the drawable sizes (11.1 ms at fs, expected worst) after trying 3861 candidates in 1378 s on one core of a loaded host |

Each refused call names a further 3 candidates that left the table grid, the first being MW 0.84/0.5 um at VNEG -0.95 V, whose fresh 1 at 1.298 V needs VGS 2.23 V, past the tables' 2.2 V.

H1 of the design review found the clamp of the `-tret 1m` cell at sf 20 mV above its read bench. That was two errors of opposite sign. The 15 unselected 1s were held at their fresh level while RBL fell, where the bench's dip by 77 mV to 86 mV through MR's channel, which put the clamp high, and the fresh 1 itself came out 0.1 V low, which put it low. With only the first mended (commit 494ee49), the clamp of the `-tret 1m` pick (MW 0.42/0.35 um, VNEG -0.95 V) at sf came out 474.9 mV against 547.5 mV on its own extracted tile, optimistic by 73 mV. With both mended it is 564.1 mV at sf against the bench's 547.5 mV and 540.9 mV at tt against 524.4 mV, and access at sf is never, because the clamp lies above the trip (`sizing/sized.sh "0.42 0.35 0.42 0.25 -0.95" -tret 1m` on commit e6cb77c, which draws that size in a copy of the tree and runs the nominal retention and read benches at tt and sf on its extraction, then compare). The bench's clamp at sf lies only 13.5 mV below the mean trip, inside three sigma of it, so the refusal is the right answer.

The read figures that no bench prints are held against the hand column deck. `make -C sizing sizecheck` runs read.sp at fs with size's fresh 1, its load on RBL and its trip, the selected cell at V1_min, and compares the access, the clamp swing from VDD, the clamp current and the swing of RBL at the sense time. It fails outside a ratio of 1.5 either way. On the committed case (tests/cases/sizecheck) the ratios of deck over size are 0.77 (access 7.66 ns against 9.96 ns), 1.17, 1.11 and 1.16. Before the selected SN followed RBL, size gave twice the deck's clamp current and the check failed.

After the tables exist the call answers in 36 s on one idle core (commit 09d1b9f), about 6 s of it reading the ten tables from their cache. The release stepped over the WWL edge costs about 6 s of that, and the candidates of one size are now tried from the fastest write, which tries 73 candidates where 59 were tried before. reports/gc2t/size.md gives the times of the CI run on two cores.

### Decks

Unless a paragraph says otherwise, every figure in this section comes from `make -C sizing -j3 all`, which ran in 2 min 46 s on three cores. Each figure names its make target, and target TARGET keeps run RUN in build/sizing/TARGET/RUN and prints its figures as `TARGET.RUN.name = value`, also written to build/sizing/TARGET.txt. All runs are at 27 C and 0.9 V. In the kit's combined models sf has the fast NMOS and the slow PMOS, and fs the reverse. The read decks keep the sense time of 10 ns that the design held when they ran (sizing/run.tcl), while the design's t_sense_ns is now 60.

| target | deck | gives |
|---|---|---|
| libcheck | libcheck.sp | MW leakage and MR drive through the fast include and through `sky130.lib.spice` |
| csn, cgd, mwcap | csn.sp, cgd.sp, mwcap.sp | C_SN against the SN level, Cgd(MW), the MW junction |
| leak, leakmc, anom | leak.sp, leakmc.sp, anom.sp | MW current into SN against the SN level, nominal and 40 samples |
| write, vneg, edge | write.sp | t90, levels after release, stress |
| hold | hold.sp | transient from the level after release to the bound |
| ion | ion.sp | MW with its gate at VNEG |
| retention, t90, step | calc.tcl | hand integrals and the step equation from the tables above |
| crbl | crbl.sp | load on RBL per cell |
| read, readmc, separation | read.sp, readmc.sp, calc.tcl | 16-cell column, nominal and 40 columns, separation |
| window | read.sp | a 0 at V0_max under RWL low for 2 us |
| mrss, inv | mrss.sp, inv.sp | MR below threshold, trip of a plain sense inverter |
| alt | the decks above | alternatives and the bit-line load |

sizing/run.tcl writes each run's folder: a `.spiceinit` with `set ngbehavior=hsa` and `set num_threads=1`, and a run.spice with the corner's model include, build/sizing/wire.spice, the design values of designs/gc2t.tcl (read with bugram's own loader), the run's parameters and the MW and MR subcircuits. Every deck sets `.option gmin=1e-15`. The decks that measure femtoamperes also set `abstol=1e-18`, because with the default 1 pA the branch current of a source in a DC sweep stayed at zero where MW carries 3.18 fA. The write and read transients keep abstol at 1e-15.

The model include of corner C holds the FET part of the combined library and loads in a fraction of a second, against about 10 s for `.lib sky130.lib.spice C`. The Makefile writes it to build/sizing/models.

    .param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_C.spice
    .include .../continuous/parameters_res_nom.spice
    .include .../continuous/parameters_cap_nom.spice
    .include .../continuous/models_global.spice
    .include .../continuous/models_fet.spice

Both give MW 1.56062 fA and MR 21.8043 uA at tt (libcheck, largest relative difference 0). Mismatch runs use the same include with MC_MM_SWITCH=1, so every instance draws its own Vt offset and a deck with 40 instances is 40 samples. The seeds are fixed with `.option seed=N`: 11 for leakmc (11 to 15 for the five draws of the L table), 21 for every 40-column read of a 1 and 22 for every read of a 0.

sizing/wire.tcl reads build/extracted/gc2t_tile.spice and writes wire.spice. c_wire is the sum of every extracted capacitor on x00_sn, and the decks place the parts to its own WWL, RWL and RBL between those nets and the rest to ground. It also takes the drawn diffusion of x00's devices. MW has 0.265 um on each side, MR 0.265 um on RWL and 0.29 um on its RBL drain, which it shares with the mirrored cell (ad = 0.1218, pd = 1 at W = 0.42 um). The lengths stay at other widths, and the area and perimeter follow W. The device lines carry the sizes as literals, as the extracted netlist does. L = 0.25 um lies on a bin edge of both devices, and a size passed through a subcircuit parameter rounded into the lower bin in a trial run.

### Wiring on SN

Finding F1 of the design review (Review of the landed gc2t tile) was read on the tile of commit 736bda2. wire.tcl on an extraction of that tile, made before the redraw, and on the redrawn tile gives

| on x00_sn | tile of 736bda2 | redrawn tile |
|---|---|---|
| c_wire, all capacitors | 0.366 fF | 0.362 fF |
| to its own WWL0 | 45.4 aF | 53.6 aF |
| to its own RWL0 | 64.8 aF | 64.0 aF |
| to RBL0 | 12.5 aF | 10.1 aF |
| to the partner x10_sn | 68.2 aF | 13.8 aF |
| RBL0 wiring per cell | 0.318 fF | 0.345 fF |

This reproduces the review's 0.37 fF and its 37 aF to 45 aF to WWL (x10_sn had 37.5 aF on that tile). The redraw moved the partner away, but every cell of the new tile has 53.6 aF to its own WWL, which raises the step at release. On the extraction of 736bda2 write.sp put a 0 after release at 0.145 V to 0.169 V, which matches the review's 0.14 V to 0.16 V except at fs. The partner step is the coupling table's (`make -C sizing partner`), 9 mV to 14 mV on the redrawn tile. All other figures below are on the redrawn tile.

### Storage node capacitance

    C_SN = Cgg(MR, hold) + C_MW(SN side) + c_wire

We drove SN with a 1 V AC source at 1 MHz and took C = Im(I)/(2 pi f), for MR with drain and source at VDD and for MW with WWL at VDD and WBL at VSS, at SN levels from 0 V to 1.3 V (target csn, also written as a table for the integrals).

| SN level | Cgg(MR) | C_MW | c_wire | C_SN |
|---|---|---|---|---|
| 0.10 V (a 0) | 0.356 fF | 0.242 fF | 0.362 fF | 0.961 fF |
| 0.90 V | 0.324 fF | 0.309 fF | 0.362 fF | 0.996 fF |
| 1.15 V (a fresh 1) | 0.353 fF | 0.361 fF | 0.362 fF | 1.076 fF |

The values are at tt. At 0.9 V the total spans 0.971 fF (fs) to 1.022 fF (sf). C_MW is mostly the junction (capbd 0.275 fF at 0 V across it and 0.211 fF at 0.8 V, target mwcap at tt) plus the WWL overlap Cgd(MW) of 0.030 fF to 0.032 fF for a 0 (target cgd). The wiring is a third of C_SN and raises it by about 0.25 fF against the 0.1 fF of the first estimate.

### MW leakage

Deck leak.sp holds MW with WWL and the n-well at VDD and WBL at VSS or VDD, and sweeps SN from 0 V to 1.3 V. Current into a 0 with WBL at VDD (fA, target leak, runs CORNER_wbl_vdd):

| SN | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 V | 1.56 | 1.48 | 1.98 | 1.46 | 4.64 |
| 0.1 V | 1.43 | 1.36 | 1.84 | 1.34 | 4.41 |
| 0.3 V | 1.23 | 1.15 | 1.59 | 1.14 | 3.98 |

About 1.4 fA of this is the floor of the SN junction (1.46 fA at SN = 0 V with WBL at VSS, where the channel has no voltage across it). Part of that floor is gmin itself, which puts 1e-15 S across the junction, 0.8 fA at 0.8 V. The channel part depends strongly on L. At fs and 0.9 V across MW the nominal current is 245 fA at L = 0.15 um, 49.6 fA at 0.18 um and 4.64 fA at 0.25 um. Five draws of 40 samples at fs (target leakmc, runs such as fs_l0.25_seed11) give

| MW | nominal | worst of 40, five draws |
|---|---|---|
| 0.42/0.15 | 245 fA | 901 fA to 1812 fA |
| 0.42/0.18 | 49.6 fA | 161 fA to 306 fA |
| 0.42/0.25 | 4.64 fA | 10.3 fA to 16.9 fA |

σVt of MW is 5.5 mV um / sqrt(W L) (`sw_mm_vth0` in the kit's models_global.spice), 17.0 mV at 0.42/0.25 um. For MR it is 5.456 mV um / sqrt(W L), 16.8 mV.

A 1 above VDD with WBL at VSS turns MW weakly on. At fs the current out of SN is 290 pA at 1.2 V, 8.26 pA at 1.1 V, 177 fA at 1.0 V and 3.18 fA at 0.9 V (run fs_wbl_vss). Below that the junction current into SN wins, so a 1 settles where the two balance, at 0.851 V at fs, 0.881 V at ff and 0.895 V to 0.900 V at the other corners. Over 40 samples at fs the level ranges from 0.829 V to 0.865 V (leakmc fs_wbl_vss).

Note that the 0.42/0.5 um MW is unusable at ss. L = 0.5 um selects bin phighvt_model.45, which gives Vth 0.41 V at ss against 0.91 V at 0.42/0.35 um, and MW leaks 17.1 pA (target anom, run ss). ngspice's own model check rejects that bin at ss (Dsub and Pclm negative), so that run sets `ng_nomodcheck` as the kit's spinit does. At tt both sizes behave (Vth 0.94 V and 0.97 V, 1.5 fA).

### Retention

    tret = sum over V of C_SN(V) dV / I_MW(V)

calc.tcl integrates from the level after release (next part) to the bound, with C_SN(V) from csn and I_MW(V) from leak at the same corner, and for the worst of 40 from each sample of leakmc (target retention). A level where I_MW stops pushing towards the bound gives no crossing. For a 0 at fs

    tret = 0.95 fF x (0.35 V - 0.184 V) / 4.2 fA = 38 ms

| corner | 0, nominal | 0, worst of 40 | 1, nominal | 1, worst of 40 |
|---|---|---|---|---|
| tt | 140 ms | 123 ms | does not reach 0.85 V | does not reach 0.85 V |
| ss | 153 ms | 149 ms | does not reach 0.85 V | does not reach 0.85 V |
| ff | 102 ms | 66 ms | does not reach 0.85 V | does not reach 0.85 V |
| sf | 145 ms | 144 ms | does not reach 0.85 V | does not reach 0.85 V |
| fs | 38.5 ms | 16.5 ms | does not reach 0.85 V | 23 ms (20 of 40 samples reach it) |

A transient confirms the integral (target hold). A 0 started at its level after release and held with WBL at VDD crosses 0.35 V after 140, 153, 102, 145 and 38.5 ms at tt, ss, ff, sf and fs, within 1 % of the integral. At fs it rises by 4.5 mV in the first millisecond, which is 4.3 fA on 0.95 fF. A fresh 1 at fs falls to 1.0 V after 145 us and to 0.9 V after 7.3 ms, and stays above 0.85 V for the 20 ms span, so a refresh at 100 us reads a 1 near 1.0 V.

The wiring changes two conclusions of the first sizing. A 0 after release sits higher, so its allowed loss is 0.17 V to 0.19 V instead of 0.23 V to 0.26 V, and the larger C_SN makes up for it. A 1 at fs now settles only 1 mV above V1_min, and half of the samples settle below it. The worst sample needs 23 ms to get there, far beyond the 100 us row, but V1_min has no margin left against the settling level at fs.

### Write and the step at release

Deck write.sp first writes the opposite value with a 200 ns pulse, releases it, and then writes the data. WWL edges take 0.2 ns and WBL is an ideal source. MR sits in hold, and the extracted wiring is split as described under Decks.

    Vwwl wwl 0 pwl(0 {vdd} 1n {vdd} {1n+edge} {vneg} 201n {vneg} {201n+edge} {vdd}
    + 231n {vdd} {231n+edge} {vneg} 431n {vneg} {431n+edge} {vdd})
    Xcell sn wwl wbl vdd vdd vdd gc2t
    meas tran vfinal find v(sn) at=431n
    meas tran vrel find v(sn) at=451n

| corner | t90, 0 over 1 | t90, 1 over 0 | 0 at end of pulse | 0 after release | 1 after release |
|---|---|---|---|---|---|
| tt | 3.28 ns | 0.13 ns | 0.000 V | 0.165 V | 1.171 V |
| ss | 7.84 ns | 0.14 ns | 0.002 V | 0.160 V | 1.178 V |
| ff | 1.40 ns | 0.12 ns | 0.000 V | 0.174 V | 1.168 V |
| sf | 12.5 ns | 0.14 ns | 0.019 V | 0.175 V | 1.165 V |
| fs | 0.61 ns | 0.12 ns | 0.000 V | 0.184 V | 1.174 V |

The slowest write is the 0 at sf, as the plan expects, and the row holds t90 at ss. On the extraction of 736bda2 the same deck gave 8.01 ns at ss and 12.8 ns at sf, against 8.3 ns and 13.0 ns in the review. As a hand check of

    t90 = integral of C_SN dV / I_MW(V), from the 1 to 10 % of the swing above the final 0

MW with its gate at -0.8 V conducts 30.3 uA at SN = 1.0 V, 3.66 uA at 0.5 V, 37.9 nA at 0.2 V and 7.26 nA at 0.12 V at ss (target ion). The integral gives 2.65, 6.57, 1.07, 10.7 and 0.43 ns at tt, ss, ff, sf and fs (target t90), 14 % to 29 % below the transient, which also contains the WWL edge.

VNEG sets t90 and the stress (target vneg, a 0 written over a 1)

| VNEG | t90 ss | t90 sf | 0 at end of pulse, sf | 0 after release, ss | stress |
|---|---|---|---|---|---|
| -0.70 V | 15.6 ns | 17.0 ns | 0.094 V | 0.204 V | 1.60 V |
| -0.75 V | 12.9 ns | 15.3 ns | 0.053 V | 0.172 V | 1.65 V |
| -0.80 V | 7.84 ns | 12.5 ns | 0.019 V | 0.160 V | 1.70 V |
| -0.85 V | 3.63 ns | 7.41 ns | 0.002 V | 0.167 V | 1.75 V |
| -0.90 V | 1.67 ns | 3.40 ns | 0.000 V | 0.176 V | 1.80 V |

We keep -0.8 V. It leaves a factor of 2.5 on the t90 row at ss and 0.25 V between the stress and 1.95 V, and it gives the lowest 0 after release, because a weaker VNEG leaves the 0 unfinished and a stronger one adds to the step. The stress is VDD - VNEG between WWL and the n-well of MW, and between WWL and WBL while a 1 is written. With 20 ps WWL edges and a 1 written over a fresh 1 it reaches at most 1.702 V (target edge, runs CORNER_d1_over_1_20p), because SN follows the falling WWL down before MW turns on.

With the extracted wiring the step equation of the plan becomes (Cgd(MW) + c_wwl) (VDD - VNEG) / C_SN. It gives 0.147 V to 0.153 V for a 0 against 0.156 V to 0.184 V in the transient (target step), so it holds for the 0 to within 20 %. Without the 54 aF of c_wwl it would give 0.055 V. For a 1 it gives 0.14 V to 0.19 V against 0.265 V to 0.278 V. A 1 is written with MW far above threshold, and part of its channel charge is left on SN when WWL rises. At tt a 1 ends at 1.278 V with a 50 ps edge, 1.171 V with 0.2 ns, 1.116 V with 0.5 ns and 1.085 V with 1 ns, while the 0 stays at 0.165 V (target edge). The level of a fresh 1 therefore has to come from a transient with the row driver's edge.

Against the first sizing the 0 after release rose from 0.09 V to 0.12 V to 0.16 V to 0.18 V, and t90 grew by 12 % (sf) to 24 % (tt). VNEG stays.

### Read

Deck read.sp is a column of 16 cells with the extracted RBL wiring (16 times 0.345 fF) and an ideal precharge switch. The selected cell starts at V1_min or V0_max, the other 15 start at the fresh 1 of that corner from write and keep RWL at VDD. The precharge opens at 2 ns, when RWL of the selected row starts a 0.2 ns fall, and times are counted from the 50 % point of that edge. readmc.sp holds 40 such columns.

    Xcolumn rbl rwl pre set lsel lone vdd column
    .model swideal sw vt=0.5 vh=0 ron=10 roff=1e15
    Crbl rbl 0 {16*c_rbl_line + c_load}
    Vrwl rwl 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)

Each cell adds 0.26 fF (a 0) to 0.37 fF (a fresh 1) of device capacitance to RBL at 0.9 V, so RBL carries 11.3 fF in precharge and 13.4 fF at 0.5 V (target crbl, tt). The first sizing assumed 6.5 fF. Both the wiring (5.5 fF extracted against 2 fF assumed) and the longer shared drain of the redrawn tile add to it.

The falling RWL pulls SN down through MR and the 64 aF of wiring to RWL. With MR off (a 0 at 0.35 V) SN drops by 0.150 V to 0.164 V. A 1 at 0.85 V drops by 0.243 V to 0.272 V, to 0.578 V to 0.607 V, because MR turns on during the last part of the RWL swing and its channel then couples as well. `size` should take the on-state Cgs only over the part of the swing where MR conducts. The nominal column gives (targets read and separation)

| corner | SN of a 1 at 10 ns | RBL reading a 1 at 10 ns | clamp (45 ns) | RBL reading a 0 | separation | clamp current |
|---|---|---|---|---|---|---|
| tt | 0.593 V | 0.546 V | 0.546 V | 0.899 V | 353 mV | 0.99 uA |
| ss | 0.607 V | 0.537 V | 0.537 V | 0.899 V | 362 mV | 0.49 uA |
| ff | 0.578 V | 0.560 V | 0.560 V | 0.898 V | 339 mV | 1.90 uA |
| sf | 0.582 V | 0.566 V | 0.566 V | 0.898 V | 333 mV | 2.81 uA |
| fs | 0.606 V | 0.562 V | 0.531 V | 0.898 V | 336 mV | 0.26 uA |

The worst separation of 40 columns, the highest RBL of a 1 against the lowest RBL of a 0 of different samples, is (target separation, runs CORNER_mc)

| t_sense | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 5 ns | 318 mV | 214 mV | 312 mV | 308 mV | 132 mV |
| 10 ns | 326 mV | 322 mV | 312 mV | 308 mV | 230 mV |

The read of a weak 1 at fs is the slow case. On the larger C_RBL it has not reached its clamp by 10 ns (0.562 V against 0.531 V). With V1_min at 0.80 V the fs worst falls to 110 mV at 10 ns and 194 mV at 20 ns (alt fs_v1_0.80_mc), so V1_min stays at 0.85 V.

Finding F2 of the review adds 3 fF of sense inverter and precharge drain to RBL. With that load at fs the nominal separation at 10 ns is 297 mV, and the worst of 40 is 191 mV at 10 ns, 257 mV at 15 ns and 305 mV at 20 ns (alt fs_load3f and fs_load3f_mc). This is close to the review's 300 mV and 180 mV. The 10 ns sense time therefore does not meet the 200 mV row once the column carries the macro's bit-line load. It needs about 15 ns, or a lower clamp.

A 0 at V0_max leaves MR below threshold after the RWL step (SN near 0.19 V), and RBL droops slowly. Held with RWL low for 2 us, RBL stays above 0.894 V at 100 ns and above 0.877 V at 2 us at every corner (target window), so it never reaches the trip of a sense inverter. The selected cell draws 0.39 nA at sf after 2 us, and the worst of 40 draws 0.81 nA in the first 10 ns (readmc sf_d0). The first sizing expected the trip after 1.6 us from C_RBL dV / I_MR. The 15 cells holding a 1 start to source current into RBL as it falls and hold it up. MR's subthreshold slope is 80 mV to 83 mV per decade between 0.15 V and 0.25 V on its gate (target mrss). We keep the longest read window at 100 ns.

### Area

The plan of the redrawn generator (`::bugram::cells::gc2t_tile::plan`) puts the cell pitch at these sizes at 1.95 x 1.575 um, and the tile adds a tap row of 0.845 um for every two rows, 3.9 x 3.995 um or 3.90 um2 per bit. The layout section gives the arithmetic and the measured area.

### Alternatives we rejected

- MW 0.42/0.15 um leaks 245 fA at fs and 0.9 pA to 1.8 pA as the worst of 40 samples. MW 0.42/0.18 um leaks 49.6 fA, and a 1 then settles at 0.788 V at fs (leak fs_wbl_vss_l0.18), below V1_min.
- MW 0.84/0.25 um raises C_SN to 1.26 fF at 0.9 V (alt csn_tt_mw0.84), but a fresh 1 reaches 1.215 V at tt and 1.210 V at sf. The clamp rises to 0.621 V at sf, and with V1_min at 0.80 V the separation at sf is 278 mV nominal and 253 mV as the worst of 40 (alt sf_mw0.84). The tile's plan grows to 4.74 x 3.995 um, 0.84 um2 more per bit.
- A wider MR adds gate capacitance, but its larger Cgs pulls a 1 further down during the read. With a 1 at 0.9 V at fs, MR 0.84/0.25 um pulls RBL only to 0.708 V after 5 ns, against 0.537 V with MR 0.42/0.25 um, and SN drops by 0.316 V against 0.260 V (alt read_fs_d1_0.9_mr0.84 and read_fs_d1_0.9).

### Predicted figures

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| retention.tret_us, nominal | 1.40e5 | 1.53e5 | 1.02e5 | 1.45e5 | 3.85e4 | >= 100 |
| retention.tret_us, worst of 40 | 1.23e5 | 1.49e5 | 6.6e4 | 1.44e5 | 1.65e4 | >= 100 |
| write.t90_ns | 3.28 | 7.84 | 1.40 | 12.5 | 0.61 | <= 20 at ss |
| read.sep_mv, nominal | 353 | 362 | 339 | 333 | 336 | >= 200 |
| read.sep_mv, worst of 40 | 326 | 322 | 312 | 308 | 230 | >= 200 |
| write.vstress_v | 1.70 | 1.70 | 1.70 | 1.70 | 1.70 | <= 1.95 |
| read.vclamp_mv | 546 | 537 | 560 | 566 | 531 | |
| read.iclamp_ua | 0.99 | 0.49 | 1.90 | 2.81 | 0.26 | |

Retention is the worse of 0 and 1, and that is the 0 at every corner. At fs the worst 1 of 40 follows at 23 ms. The separation rows are on the bare column. With the bit-line load of F2 the worst of 40 at fs is 191 mV.

### Caveats

- The clamp of 0.531 V to 0.566 V lies above the trip of a plain inverter at sf. A pfet_01v8_lvt 1.26/0.35 um over an nfet_01v8 0.42/0.15 um trips at 0.512 V at sf, 0.64 V to 0.66 V at tt, ss and ff and 0.787 V at fs (target inv), so at sf it reads a 1 as a 0. A metal capacitor on SN lowers the clamp. With V1_min at 0.80 V at sf the clamp is 0.473 V with 1 fF and 0.431 V with 2 fF (alt read_sf_d1_metal1f and metal2f), and a fresh 1 then reaches only 1.070 V and 1.026 V. It is the next sizing variable, together with the sense time.
- The fresh 1 depends on the WWL rise time, and a faster edge raises the clamp of the other 15 cells. The benches have to use the edge of the macro's row driver.
- Every cell of the column carries the wiring of x00. Wiring to nets other than WWL, RWL and RBL goes to ground, and so does the coupling of RBL to the RWL of the selected row. The decks do not move the partner, whose step the coupling table reports.
- Only 27 C and 0.9 V were run.

## Layout

The bitcell is drawn by tcl/bugram/cells/gc2t.tcl with box and paint commands.
Every coordinate comes from the rules dict in tcl/bugram/kit/sky130.tcl and
the sizes in designs/gc2t.tcl, and the same arithmetic gives the floorplan that
`size` will use as its area model.

Both transistors have horizontal gates. MR sits on the left of the cell and MW
on the right. The RBL contact of MR lies on the bottom edge and is shared with
the mirrored cell below. Above MR's gate is its source contact, which carries
RWL. MW's gate is a piece of the WWL poly line, placed just clear of MR's
diffusion (poly.4), so that WWL crosses the whole row without gating MR. The
storage node is MW's lower contact, tied in local interconnect to a poly pad
on MR's gate beside MR.

| layer | carries | direction |
|---|---|---|
| poly | WWL (MW gates), SN (MR gate and its pad) | horizontal |
| li1 | SN, contact landings, the VDD shield on the shared edge | local |
| met1 | RWL, VDD and VSS rails, WWL contact pads | horizontal |
| met2 | WBL, RBL | vertical |

### The mirrored partner

The two cells of a column face each other across the shared RBL edge, so
their storage nodes couple there. In the layout of commit 736bda2 the SN pads
sat 0.26 um apart and the extracted coupling was 68 aF. The partner transient
of sizing/partner.spice on that extraction moved a stored 1 by 58 mV to 64 mV
when the partner was rewritten (F1 in the design review). Three changes keep
the partner apart.

- MR's gate keeps a partner gap of 0.29 um from the shared edge, 0.15 um more
  than the contact rules need. The poly of MR ends at poly.8 past its
  diffusion.
- The SN pad hangs from the WWL spacing (poly.2 below WWL), as far from its
  mirror as the row allows, and must keep a pad gap of 0.36 um from the shared
  edge. A shorter MR lowers the pad, so MR below 0.22 um is refused by the
  generator.
- An n-tap on the shared edge under MW, shared by the pair, carries a strip of
  li at VDD towards MR, between the two pads and their li.

The extracted coupling to the partner is now 13.8 aF (`signoff extract
signoff/gc2t.toml` on commit b0e6b3e). Most of it is the poly of the two gates,
which no shield in li can reach. The coupling of SN to VDD, which holds still,
grew from 30 aF to 69.5 aF between the two extractions. The pad now sits
0.21 um below WWL, so the coupling of SN to its own WWL grew from 45 aF to
54 aF, which raises the step at release (see Sizing).

The cell pitch is

- width = 1.11 + mr_w + mw_w um,
- height = 1.075 + mr_l + mw_l um,

which is 1.95 x 1.575 um at the sizes in designs/gc2t.tcl. The width is set by
lvtn.9 between MR's and MW's gates (0.74 um gate to gate), which is wider than
the n-well edge needs. The height holds the partner gap (0.29 um), MR and its
RWL contact, MW and its WBL contact, and a margin of difftap.8 (0.18 um) that
keeps the n-well around MW inside the cell.

### Tile and well sharing

A lone cell has no p-tap and no supply rails, so the signed-off unit is the tile gc2t_tile (tcl/bugram/cells/gc2t_tile.tcl).
It holds two rows and two columns of cells and a tap row:

- The two columns are mirror images, so both MW devices sit in one n-well
  strip 1.47 um wide in the middle of the tile.
- The MR columns lie on the tile's left and right edges, so in an array MR
  devices of neighbouring tiles share the substrate and the p-tap between them.
- The two rows are mirror images about their common edge and share each RBL
  contact and the shield's n-tap (Gain-Cell eDRAMs, section 2.3.3.2 describes
  the two wells of a hybrid cell).
- The tap row on top holds the n-tap of the well and the p-taps of both MR
  columns, under a VDD and a VSS rail in met1. It is 0.845 um tall, set by the
  p-tap's implant, which must stay inside the pitch.

Every layer of the tile lies inside its pitch of 3.9 x 3.995 um, so its GDS
box, its LEF size and its area figure are the pitch, and tiles abut by their
LEF. Its edges cut no contact. WWL poly, RWL and the rails run through its
sides, and the bit lines through its top and bottom, so an array is tiles and
nothing else. WWL reaches met1 once per row in each tile, over MR of the left
column, where the port WWL0 or WWL1 is labelled. The LEF is written with each
pin on its top metal only, because the shield's li reaches VDD through the
well alone and must not become part of the VDD pin.

| port | layer | | port | layer |
|---|---|---|---|---|
| WWL0, WWL1 | met1 | | WBL0, WBL1 | met2 |
| RWL0, RWL1 | met1 | | RBL0, RBL1 | met2 |
| VDD | met1 | | VSS | met1 |

Two placements needed more room than the rules alone suggest:

- Magic bridges NPC openings that are closer than npc.2, and the bridge can
  cover the RWL diffusion contact (licon.4_a in KLayout's deck). The WWL poly
  contact therefore keeps its NPC at least 0.27 um from the SN contact's.
- The p-tap stops 0.63 um short of MW's diffusion, so that the p+ implants of
  the tap and of MW do not merge into slivers narrower than 0.38 um.

### Array of tiles

gc2t_array (tcl/bugram/cells/gc2t_array.tcl, xschem/gc2t_array.sch) places
2 x 2 tiles by translation at the tile's pitch, 16 bits in 7.8 x 7.99 um. It
is in the library of signoff/gc2t.toml, so drc and lvs judge the tiles'
abutment on every run. Word lines and rails are labelled on met1 at its left
edge and bit lines on met2 at its bottom edge. WWL is labelled at the left end
of its pad, 0.26 um in from the edge. The VDD rails of the two rows of tiles
meet only through the n-well and the VSS rails only through the substrate,
so the macro must strap them.

### Measured area

The partner gap, the n-well margin and the p-tap implant made the tile
0.45 um taller than the first layout (3.545 um): 0.30 um for the partner gap
of two rows, 0.09 um for the n-well margin of two rows and 0.06 um for the tap
row. `signoff run signoff/gc2t.toml` on the tree of commit b0e6b3e measured
gc2t_tile.area_um2 = 15.581, the pitch, and bitcell_area_um2 = 3.8951 against
the goal of 6 um2, and gc2t_array.area_um2 = 62.322. The first layout gave
3.8232 um2 a bit from a GDS box with overhang, and 3.456 um2 a bit on its
pitch. The same run passed drc, lvs, pex, lef, lock and both layout faults on
the tile and the array.

Sign-off drc, lvs and lef also ran on the tile and the array at the sixteen
corners of the size grid that the generator draws, each W at 0.42 and 1.26 um
and each L at its shortest and 0.5 um (0.25 um for MR, 0.15 um for MW), for
MR and MW (`make grid`, tests/grid_layout.sh, on commit 395c31e). All three
checks passed at every corner.

### Coupling of the storage node

We take C_SN and the coupling steps of x00 from the extracted tile. `make
coupling` extracts the tile (`signoff extract signoff/gc2t.toml gc2t_tile`)
and runs two targets of sizing/coupling.mk. `coupling` prints the coupling
table (sizing/coupling.tcl) and `partner` the partner transient
(sizing/partner.tcl), one ngspice run per corner in build/sizing/coupling and
build/sizing/partner. CI runs both. The figures below are from the run on
commit 2464250, at 27 C and 0.9 V with the FET part of the combined models.

C_SN is the sum of the extracted capacitors on x00_sn and the device
capacitance of an operating point of the tile in hold (deck
sizing/coupling_csn.spice): the whole gate of MR and the junction and gate
overlap of MW on SN. An AC source on SN in the same deck gives the same total
within 0.4 %.

| C_SN, fF | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| a 1 at 0.9 V | 0.994 | 1.002 | 0.986 | 1.021 | 0.967 |
| a 0 at 0.1 V | 0.961 | 0.970 | 0.951 | 0.974 | 0.947 |

Each step is C_c x swing / C_SN, where C_c holds the extracted capacitor and
the device coupling to that net in hold. A storage node swings from the fresh
1 to the fresh 0 of the partner transient (0.99 V to 1.02 V). The steps of the
own WWL and RWL are linear estimates in hold bias, and for a 1 they understate
the real step, because MW leaves channel charge at release and MR turns on
during a read (see Sizing).

| aggressor | edge | wiring | device | swing | step on a 1 | step on a 0 |
|---|---|---|---|---|---|---|
| WWL0, own | write, VDD to VNEG | 53.6 aF | 30 aF to 34 aF | 1.7 V | 144 mV to 152 mV | 147 mV to 153 mV |
| RWL0, own | read, VDD to 0 | 64.0 aF | 81 aF to 95 aF | 0.9 V | 128 mV to 144 mV | 141 mV to 151 mV |
| RBL0 | read, precharge to clamp | 10.1 aF | 88 aF to 122 aF | 0.4 V | 45 mV to 54 mV | 41 mV to 44 mV |
| WBL0 | data of a write to any row | 24.9 aF | none | 0.9 V | 22 mV to 23 mV | 23 mV to 24 mV |
| x10_sn, partner | partner rewritten | 13.8 aF | none | 1.0 V | 13.5 mV to 14.2 mV | 14.2 mV to 14.6 mV |
| x01_sn, neighbour column | written with the same WWL | 15.8 aF | none | 1.0 V | 15 mV to 16 mV | 16 mV to 17 mV |
| RWL1 | read of the partner | 2.3 aF | none | 0.9 V | 2.1 mV to 2.2 mV | 2.2 mV |
| VDD, VSS | none | 69.5 aF, 108 aF | | 0 | 0 | 0 |

The steps of WBL and RBL last only as long as the line stays away from its
hold level, and the neighbour column is written together with x00, so its
step arrives while MW of x00 is on. The partner's step lasts until x00 is
written again. In gc2t_array (`signoff extract signoff/gc2t.toml gc2t_array`)
a storage node also couples by 24.7 aF to the cell across the side of the
next tile, in the same row, and by 6.8 aF to the cell of the same column
across the tap row, which adds a lasting step of about 7 mV when that row is
rewritten.

The partner transient (deck sizing/partner.spice) writes the partner, then
x00, then rewrites the partner with a 200 ns WWL1 pulse and 0.2 ns edges, and
compares this with a tile whose partner is rewritten to the value it already
holds. The step is taken 20 ns after the rewrite edge, and again 30 ns after
the pulse. partner.tcl fails when a step exceeds 20 mV at any corner, or when
the step at the edge and the table's partner row differ by more than 20 %.
The fault shield_dropped of signoff/gc2t.toml leaves the shield's li out
(31.4 aF to the partner) and must make `make coupling` fail.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| partner.edge_mv, a 1, partner 1 to 0 | 12.3 | 12.0 | 12.2 | 10.9 | 12.1 |
| partner.step_mv, the same after the pulse | 12.4 | 12.7 | 11.4 | 11.8 | 9.1 |
| table, a 1 | 14.1 | 14.1 | 14.0 | 13.5 | 14.2 |
| transient / table, a 1 | 0.87 | 0.85 | 0.88 | 0.81 | 0.85 |
| partner.edge0_mv, a 0, partner 0 to 1 | 14.3 | 14.4 | 14.2 | 13.9 | 14.1 |
| partner.step0_mv, the same after the pulse | 14.3 | 14.4 | 14.2 | 13.9 | 14.1 |
| table, a 0 | 14.5 | 14.6 | 14.5 | 14.2 | 14.5 |
| transient / table, a 0 | 0.98 | 0.98 | 0.98 | 0.98 | 0.98 |

On a 1 the transient lies 12 % to 19 % below the table. The transient's 1 is
a fresh 1 at 1.15 V, where C_SN is about 8 % larger than at the 0.9 V that the
table takes, and at sf the partner is still settling 20 ns after its edge. By
the end of the pulse the fresh 1 at fs has leaked back through MW by different
amounts in the run and its reference, which is why its step after the pulse
reads 9.1 mV. The transient needs 0.02 ns steps, because 0.1 ns steps left the
fresh 1 14 mV low at fs.

## Benches

Five benches check the cell against the specification on the extracted layout. Each is an xschem schematic in benches/, and its netlist is the deck that signoff runs. `make benches` writes the netlists to build/benches, with the design values of designs/gc2t.tcl filled in through `tcleval`. `signoff run signoff/gc2t.toml` extracts the tile and the array and runs every row at the five corners, at 27 C and 0.9 V.

| bench | circuit | what it does | figures | rows |
|---|---|---|---|---|
| write | gc2t_tile | writes a 1 over a 0 (x00) and a 0 over a 1 (x01) with a 200 ns pulse, then a 1 over a 1 and a 0 over a 0 in row 1, then the opposite values in row 0 with the shortest pulse | write.t90_ns (the worse of the two), t90_0_ns, t90_1_ns, v0_short_v, v1_short_v, write.vstress_v | write (ss), stress (every corner) |
| retention | gc2t_tile | writes a 0 into x00 and a 1 into x01 with the shortest pulse over the opposite value, rewrites the partners 0 to 1 and 1 to 0, then parks WBL0 at VDD and WBL1 at VSS for 200 ms | retention.tret_us (the worse of the two), tret0_us, tret1_us, lower_bound, the levels after release and after the partner's step | retention (40 samples at every corner), retention_nominal, retention_tt_1ms and retention_85c (stretch) |
| hold | gc2t_array with rbl_precharge and sense_inv on every RBL | row 0 holds 0 1 0 1 from the shortest pulse for 100 us, then rows 1 to 3 are each written with both data patterns and read for the whole read window, and row 0 is read last | margin1_mv (lowest 1 above V1_min), margin0_mv (highest 0 below V0_max), reads_seen, errors of the read of row 0 | hold_1, hold_0 (project rows, every corner) |
| read | four gc2t_array stacked to a column of 16 rows, with rbl_precharge and sense_inv on every RBL | reads a weak 1 and a high 0 among 1s and among 0s (see Read column) | read.sep_mv, read.vclamp_mv, read.iclamp_ua, rwl0_read_mv, sn1_read_v, read.errors, access_ns | separation (40 samples at every corner), separation_nominal, read_errors (40 samples) and read_errors_nominal (project rows) |
| sense | one sense_inv, and column 0 of a gc2t_tile in hold on its input | sweeps RBL from VSS to 1.25 VDD (see Sense inverter) | sense.trip_v | sense_window_tt to sense_window_fs (project rows, 40 samples, 3 sigma, each at its corner) |

Every edge of every source carries eight breakpoints inside it, because ngspice otherwise took the WWL release in one 1 ns step (finding G2 of the design review). The sources are written through `::bugram::pwl` (tcl/bugram/edges.tcl), and tests/edges.test reads every bench netlist, works out its parameters and fails on an edge with fewer than eight points inside it or on a pulse source. In nominal `signoff sim` runs of the write and retention benches with and without the breakpoints, at 0.8 ns WWL edges, a fresh 1 came out 5 mV to 10 mV higher, t90 at ss went from 9.956 ns to 9.915 ns, and retention moved by less than 0.3 %.

WWL edges take wwl_edge_ns (1.0 ns) in every bench, and the macro's row driver must give that edge. All other edges take 0.2 ns. WBL and PRE_N are ideal sources, and so is every RWL except the one that a bench reads, which is driven through the row driver's resistance (see Read column). Retention and hold start from the levels that the shortest write pulse leaves, and the partner is rewritten after the selected cell is set, as F1 of the design review asks. A 1 is lost below V1_min and a 0 above V0_max. A level that has not crossed its bound by the end of the 200 ms span prints the span with lower_bound = 1, and the deck says so.

Every bench sets `chgtol=1e-18`. ngspice's default charge tolerance of 10 fC is ten times the charge on SN, and with it a fresh 1 in the hold bench came out 30 mV low at 0.1 ns steps and 1 ns steps alike. The hold bench counts the 24 reads of rows 1 to 3 whose RBL shows the written value, and prints its margins only when all 24 did, so a broken read leaves both rows without a figure.

The hold bench holds row 0 for 100 us with nothing moving, so it runs with a largest step of 50 ns and lets the breakpoints resolve the edges, about 6,000 steps a run. Its signoff run decks at ff and fs, rerun with ngspice and a largest step of 1 ns over the whole span (105,000 steps, at V1_min = 0.85 V and 0.8 ns edges), gave the same margins within 0.23 mV. Its margins end 1 ns before the RWL edge of row 0's own read, because with the window ending on that edge `meas min` took in a time point past it and printed -81 mV at ff with 0.6 ns WWL edges.

### Shortest write pulse

The shortest write pulse, t_write_ns, is a design value. It is the time that WWL spends at VNEG, edges excluded, and retention and hold start from the levels it leaves. A PMOS pulls a 0 down ever more slowly, so a short pulse leaves the 0 higher, and sf with its slow PMOS is the worst corner. sizing/pulse.sh runs the retention bench at sf with 40 samples for several pulses, each in a copy of the committed tree with t_write_ns changed:

| t_write_ns | v0_after_partner_v over 40 samples at sf | worst retention of 40 at sf |
|---|---|---|
| 20 | 0.290 V to 0.353 V | 0.22 us (sample 18), 2 samples below 100 us |
| 25 | 0.279 V to 0.341 V | 13.4 ms (sample 18) |
| 30 | 0.270 V to 0.332 V | 21.7 ms (sample 18) |
| 40 | 0.255 V to 0.318 V | 34.6 ms (sample 18) |
| 50 | 0.246 V to 0.307 V | 44.2 ms (sample 18) |

The sweep ran on commit 4d476a6, with WWL edges of 0.2 ns and unresolved edges.

At 20 ns two samples at sf already sit above V0_max after the partner's step, so their retention ends at that step, 0.22 us after the write. We chose 30 ns, which left the worst of 40 samples 18 mV below V0_max, with 21.7 ms of retention. With the resolved 1.0 ns WWL edges of the sign-off run below, the worst sample at sf sits 20 mV below V0_max with 21.3 ms of retention, and the 40 samples have a mean of 0.292 V and a standard deviation of 13.2 mV, so V0_max lies 4.4 sigma above the mean. Longer pulses gain about 12 mV for each further 10 ns, at the cost of a longer write cycle. A pulse of 30 ns is 1.9 times the nominal t90 at sf (15.8 ns).

### Read column

The read bench (benches/read.sch) holds four columns of 16 cells, made of four extracted gc2t_array instances stacked by their rows (xa0 holds rows 0 to 3). Each RBL therefore carries the wiring and drain junctions of 16 rows as extracted, the coupling across the tap row between rows 1 and 2 of each array, and the coupling of RBL1 and RBL2 across the side of the tile (0.48 fF per tile). The arrays abut with no wire between them, so the tap-row coupling between rows 3 and 4 of two stacked arrays is missing. Every RBL ends in the column periphery that the macro will reuse, drawn as two xschem cells with sizes from designs/gc2t.tcl:

| cell | devices | design values |
|---|---|---|
| rbl_precharge | pfet_01v8 from VDD to RBL, gate PRE_N | pre_w / pre_l = 0.42 / 0.15 um |
| sense_inv | pfet_01v8_lvt pull-up over one nfet_01v8, input RBL, output DOUT | sense_p_w / sense_p_l = 3.36 / 0.35 um, sense_n_w / sense_n_l = 0.42 / 1.2 um |

DOUT drives a minimum inverter of kit devices as the next gate. The routing from the array edge to the periphery is not in the bench.

Row 0 is read, and its cells start at the weakest readable levels through `.ic`. The columns are arranged so that the high 0 of column 2 sits across the tile side from the weak 1 of column 1, whose RBL falls to VSS because no background 1 clamps it.

| column | selected cell | other 15 cells | case |
|---|---|---|---|
| 0 | weak 1 | 1s, the partner a 0 | the separation row |
| 1 | weak 1 | 0s | the slow read of a 1, beside column 2 across the tile side |
| 2 | high 0 | 0s, the partner a 1 | C1 of the second review, beside column 1 across the tile side |
| 3 | high 0 | 1s | the separation row |

Rows 1 to 15 are written in five slots of the shortest pulse. Slot a writes all of them with the opposite of their background, slot b the even rows 2 to 14 and slot c the odd rows 3 to 15 with the background, and slots d and e write the partner in row 1 with its first and last values. So every even background row has its partner and, where the extraction holds it, its tap-row neighbour rewritten from the opposite value after it. A background 1 in an even row then sits 11 mV above one in an odd row (1.075 V against 1.064 V at tt), which raises the clamp. Rows that share no coupling are written in the same slot. The lasting steps depend only on the order in which coupled rows are written, so the slots leave the steps of a row-by-row fill in that order, while a slot per row would make the bench three times longer. The brief steps from WBL during the other rows' writes differ, and no run compared the two fills. The partner of a weak 1 steps from 1 to 0 and the partner of a high 0 from 0 to 1 just before the read, as F1 of the design review asks. The precharge then turns off and RWL of row 0 falls with a 0.2 ns edge. Times count from the 50 % point of that edge.

RWL of row 0 is driven through a resistor of 16 times r_rwl_ohm (1.6 kOhm), so that the clamp current of column 0 lifts RWL as far as a row of 16 such columns lifts it through the driver. During the fall of RBL columns 0 and 1 both draw through it, which lifts RWL about twice as far as a row would. The highest RWL level at the sense time is 3.3 mV (sf) over every corner and sample of the sign-off run below. The macro's RWL driver must stay at or below r_rwl_ohm, and `bugram:gc16x16:rwl_driver` stands in signoff/pending until it is drawn.

| figure | meaning |
|---|---|
| read.sep_mv | the lowest RBL of a high 0 minus the highest RBL of a weak 1, over both backgrounds, at the sense time. The trip of the sense inverter is fixed, so the figure pairs the lowest 0 and the highest 1 of the bench's two backgrounds (see below the table) |
| sep_ones_mv, sep_zeros_mv | the same within one background (sep_ones_mv is the specification's own case) |
| read.vclamp_mv | RBL of the weak 1 among 1s at the end of the read window |
| read.iclamp_ua | current out of RWL of row 0 over the four columns, the mean of the last 10 ns of the window. Column 0 carries the clamp current |
| rwl0_read_mv | RWL of row 0 at the sense time, behind the driver's resistance |
| rbl0_zeros_low_v | the lowest RBL of the high 0 among 0s from the RWL edge to the end of the window |
| sn1_read_v, sn0_read_v | SN of the selected weak 1 and high 0 among 1s at the sense time (finding R2) |
| read.errors | DOUT on the wrong side of VDD/2 at the sense time and at the end of the read window, over the four columns (eight checks) |
| access_ns | from the RWL edge until DOUT of a weak 1 rises through VDD/2, the slower background |

The figures among 0s (read.sep_mv, sep_zeros_mv and rbl0_zeros_low_v) hold for a high 0 beside the weak 1 of column 1. A weak 1 pulls its RBL down slowly, and so it is a slow aggressor. A high 0 among 0s beside a strong 1, such as a freshly written one, droops further, because that RBL falls faster and further. At fs with mismatch that case separates by less than the 200 mV of the separation row at the sense time, although no bit reads wrong in it. That was seen on a column like this bench's, run outside the project's committed decks, so no figure of it stands in this note, and no bench of the project holds the case. The separation row of the specification is the column of 1s (sep_ones_mv), which that case does not touch.

The partner of the weak 1 among 0s is printed as partner1_zeros_read_v, the partner of that 1, although it holds a 0 at the read.

signoff/gc2t.toml runs the bench at the five corners with 40 samples each (rows separation and read_errors) and nominal at every corner (rows separation_nominal and read_errors_nominal).

### Sense inverter

A weak 1 reads correctly only while its RBL lies below the trip of the sense inverter, and a high 0 only while its RBL stays above it. Both ends of that window move with the corner, and the trip moves too. At sf the fast NMOS of the other 15 cells holds the RBL of a weak 1 up, while the fast NMOS of the inverter pulls its trip down. At fs the trip is highest. The window of the read column, over the nominal run and 40 samples at each corner in the sign-off runs of commits cccf1c8, 61234c7 and d18214b (the run below), which printed the same read figures, is

| corner | highest RBL of a weak 1 at the sense time | lowest RBL of a high 0 over the window |
|---|---|---|
| tt | 0.498 V | 0.800 V |
| ss | 0.491 V | 0.802 V |
| ff | 0.509 V | 0.800 V |
| sf | 0.517 V | 0.787 V |
| fs | 0.649 V (the weak 1 among 0s) | 0.825 V |

The inverter of the first read column bench (a pfet_01v8_lvt 1.68/0.35 um over two nfet_01v8 0.42/0.15 um in series) tripped at 0.548 V at sf and 0.823 V at fs with about 25 mV of mismatch sigma, and a fresh draw of 240 samples at fs read a 0 as 1 twice (finding G1 of the design review). The two short series devices sit near their threshold at 0.9 V and their mismatch sets the sigma. Longer devices cut the sigma, but no sizing takes out the move of the trip from sf to fs, because sf weakens the pull-up and strengthens the pull-down at once. Finding G1 puts devices of L = 0.5 um at 0.513 V (sf) and 0.706 V (fs), and the chosen inverter moves by 0.211 V (table below). A regular-Vt pull-up would see less than its threshold at the clamp (finding R3). The window is wide enough for the move only when the trip at sf sits just above the clamp, so we chose a pfet_01v8_lvt 3.36/0.35 um over one nfet_01v8 0.42/1.2 um. `make -C sizing sensemc` on commit 8503405 (deck sizing/sensemc.sp, 1000 instances of the cell sense_inv on one swept input, each with its own mismatch, seed 31) gives

| corner | trip, mean | sigma | lowest of 1000 | highest of 1000 | margin to the 1, in sigma | margin to the 0, in sigma |
|---|---|---|---|---|---|---|
| tt | 0.664 V | 6.44 mV | 0.645 V | 0.684 V | 25.8 | 21.2 |
| ss | 0.624 V | 6.48 mV | 0.605 V | 0.644 V | 20.6 | 27.5 |
| ff | 0.706 V | 6.43 mV | 0.688 V | 0.726 V | 30.7 | 14.6 |
| sf | 0.561 V | 6.48 mV | 0.542 V | 0.581 V | 6.8 | 34.9 |
| fs | 0.772 V | 6.44 mV | 0.753 V | 0.792 V | 19.1 | 8.3 |

The margins count from the window above. The tightest are the 1 at sf (44 mV) and the 0 at fs (53 mV). The sense bench (benches/sense.sch) sweeps RBL of one sense_inv and prints its trip, and the rows sense_window_tt to sense_window_fs of signoff/gc2t.toml hold the mean less and plus 3 sigma of 40 samples inside the window of their corner. Column 0 of an extracted tile in hold hangs on RBL in that bench, because signoff runs only benches that hold a cell of the block. The fault sense_short_pulldown draws the pull-down at 0.15 um, which widens the sigma of the trip at sf to 36 mV, and must fail the row sense_window_sf.

The long pull-down adds its 0.50 um2 of gate to RBL while it conducts. That slows the read of a weak 1 among 0s at fs and lowers the droop of a 0 beside it. A fresh draw of 240 samples at fs and sf on commit cccf1c8 (`signoff sim signoff/gc2t.toml read --corner C --samples 240`, samples 41 to 240 never run in CI) read no bit wrong. Its worst separation was 227.1 mV at fs (sample 39) and 269.3 mV at sf (sample 59), the weakest DOUT of a 1 0.818 V (sf) and the highest DOUT of a 0 0.074 V (fs).

### Hold and the weakest 1

The hold bench reads the other rows of the column at the end of a 100 us hold. By then a fresh 1 has fallen from about 1.085 V to 1.007 V at fs and 1.036 V at ff, and each read of a 1 in another row pulls RBL to about 0.2 V, where MR of the held cell conducts from its RWL at VDD and its channel drags SN down by about 0.18 V until RBL is precharged again. At V1_min = 0.85 V this leaves hold_1 at -22.5 mV at fs and -13.2 mV at ff (finding G5 and the table below). A lower V1_min lets the read start from a weaker 1, which reads more slowly at fs, so the sense time rose with it. `sizing/sweep.sh` on commit 4127ef5, with the WWL edge at 1.0 ns, gives

| V1_min | t_sense_ns | least separation of 40, sf | least separation of 40, fs | highest RBL of a weak 1 at fs | hold_1 at ff | hold_1 at sf | hold_1 at fs |
|---|---|---|---|---|---|---|---|
| 0.85 V | 30 | 293.6 mV | 206.8 mV | 0.671 V | -13.2 mV | 10.8 mV | -22.5 mV |
| 0.85 V | 60 | 293.0 mV | 332.8 mV | 0.531 V | -13.2 mV | 10.8 mV | -22.5 mV |
| 0.82 V | 30 | 276.0 mV | 130.2 mV | 0.757 V | 16.8 mV | 40.8 mV | 7.5 mV |
| 0.82 V | 45 | 275.7 mV | 182.7 mV | 0.698 V | 16.8 mV | 40.8 mV | 7.5 mV |
| 0.82 V | 60 | 275.4 mV | 227.1 mV | 0.649 V | 16.8 mV | 40.8 mV | 7.5 mV |
| 0.80 V | 60 | 263.2 mV | 167.8 mV | 0.715 V | 36.8 mV | 60.8 mV | 27.5 mV |

We chose V1_min = 0.82 V and a sense time of 60 ns. At 0.85 V hold_1 fails at ff and fs whatever the sense time. At 0.82 V the separation at fs needs 60 ns (130 mV at 30 ns, 183 mV at 45 ns), and 0.80 V misses it even at 60 ns (168 mV), because the weaker 1 among 0s reads too slowly at fs. The read of that 1 at fs with 60 ns also takes the longest access through the buffer (28.6 ns, sample 39), and at ss 37.5 ns (sample 39) against 19.2 ns nominal. The retention row is set by the 0 and does not move.

The hold rows run nominal devices. With 40 mismatch samples (row hold_1_samples, at ff and fs) the held 1 at fs spreads from 0.984 V to 1.029 V after the hold, because MW's leakage spreads, and 21 of the 40 samples dip below V1_min, the worst by 16.9 mV (sample 2, `signoff sim signoff/gc2t.toml hold --corner fs --samples 40` on commit 148eb93, and the same in the sign-off run below). At ff every sample holds, with 1.9 mV at least. The row stands open in signoff/pending. A scratch copy with MW at 0.42/0.35 um and a 50 ns write pulse held every sample at fs with 29.7 mV at least and passed DRC and LVS, but its fresh 1s at 1.13 V lifted the clamp at sf to 0.568 V, above the sense trip, and two samples at sf read a 1 as 0. A larger C_SN from a metal capacitor on SN would lower the fresh 1, the RWL step of a read and this dip together, and is the next lever.

### Trip, clamp and the WWL edge

A slower WWL release lets more of MW's channel charge flow back to WBL, so the fresh 1 of the other 15 cells is lower and so is the clamp at sf. The same lower 1 leaves less hold margin at ff. At fs the 1 has decayed to about the same level after 100 us whatever its start, and the hold margin there grows a little with slower edges. `sizing/sweep.sh` on commit 4127ef5, with V1_min = 0.82 V and the sense time at 60 ns, gives

| wwl_edge_ns | fresh 1 in the hold bench, ff | highest RBL of a weak 1 at sf | least separation of 40, sf | hold_1 at ff | hold_1 at sf | hold_1 at fs |
|---|---|---|---|---|---|---|
| 0.5 | 1.116 V | 0.546 V | 246.2 mV | 20.4 mV | 58.6 mV | 4.2 mV |
| 0.6 | 1.107 V | 0.537 V | 254.7 mV | 20.0 mV | 54.2 mV | 5.3 mV |
| 0.7 | 1.099 V | 0.530 V | 261.5 mV | 19.4 mV | 50.2 mV | 6.1 mV |
| 0.8 | 1.093 V | 0.525 V | 266.9 mV | 18.6 mV | 46.6 mV | 6.7 mV |
| 1.0 | 1.084 V | 0.516 V | 275.4 mV | 16.8 mV | 40.8 mV | 7.5 mV |
| 1.2 | 1.077 V | 0.510 V | 281.8 mV | 14.9 mV | 36.2 mV | 8.0 mV |
| 1.5 | 1.069 V | 0.503 V | 289.2 mV | 12.2 mV | 30.8 mV | 8.1 mV |

We chose 1.0 ns. It raises the least hold margin of a 1 (at fs) and the separation at sf over 0.8 ns, the edge chosen on the unresolved benches, and slower edges gain less than 0.5 mV at fs while the margin at ff falls by 2 mV to 3 mV a step. Faster edges also crowd the sense trip at sf: at 0.5 ns the highest weak 1 there (0.546 V) sits only 2.3 sigma below the mean trip of 0.561 V. The edge is a requirement on the macro's row driver, listed as `bugram:gc16x16:wwl_edge` in signoff/pending until that driver is drawn.

### Results

The figures below come from `signoff run signoff/gc2t.toml` on commit d18214b, run by `.ci/run` in a clean clone on two cores (taskset), and the sign-off report (reports/gc2t/signoff.md) holds every figure at every corner. The verdict was SIGNOFF OPEN: every item passed except the row hold_1_samples, which stands in signoff/pending. The sign-off took 432 s, of which 368 s were the specification rows and 64 s the six faults, and CI as a whole took 501 s. The run of commit 61234c7, before hold_1_samples was added, printed the same figures and ended in SIGNOFF PASS after 465 s.

| row | limit | worst | where |
|---|---|---|---|
| retention | at least 100 us | 16.2 ms | fs, sample 13 |
| retention_nominal | at least 100 us | 31.0 ms | fs |
| write | at most 20 ns | 10.18 ns | ss |
| separation | at least 200 mV | 227.1 mV | fs, sample 39 |
| separation_nominal | at least 200 mV | 301.2 mV | sf |
| stress | at most 1.95 V | 1.700 V | every corner |
| hold_1 | at least 0 mV | 7.5 mV | fs |
| hold_0 | at least 0 mV | 64.5 mV | sf |
| hold_1_samples | at least 0 mV | -16.9 mV, open (21 of 40 samples below 0) | fs, sample 2 |
| read_errors | at most 0 | 0 | every corner and sample |
| read_errors_nominal | at most 0 | 0 | every corner |
| sense_window_sf | trip from 0.517 V to 0.786 V | 0.540 V (mean less 3 sigma) | sf |
| sense_window_fs | trip from 0.649 V to 0.824 V | 0.793 V (mean plus 3 sigma) | fs |
| sense_window_tt, _ss, _ff | their windows | met with 50 mV or more to spare | |
| retention_tt_1ms (stretch) | at least 1 ms | 104 ms | tt |
| retention_85c (stretch) | at least 20 us | 140 us | fs, 85 C |

Retention is set by the 0 at every corner, nominal and sampled, and no stored 1 reached V1_min within 200 ms. t90 at ss is 10.18 ns against 9.92 ns on the resolved benches with the 0.8 ns edge, mostly because t90 counts from the 50 % point of the slower WWL edge. The stress of 1.700 V is VDD - VNEG. At 85 C retention falls to 140 us at fs and 282 us to 487 us elsewhere, so the stretch row of 20 us holds with a factor of 7.

In the hold bench a fresh 1 starts at 1.084 V (ff) to 1.093 V (ss) and has fallen to 1.007 V (fs) to 1.061 V (ss) after the 100 us hold. Each later read of a 1 in another row pulls RBL to 0.20 V to 0.25 V, and the held 1 dips to 0.828 V at fs, 7.5 mV above V1_min. The highest 0 is 0.286 V (sf). Row 0 reads without errors at every corner after the hold.

In the read bench the selected 1 starts at 0.821 V after its partner's step, and its SN falls to 0.537 V to 0.581 V at the sense time over every corner and sample, as R2 of the design review expects. The clamp of a weak 1 among 1s ends at 456 mV (fs) to 493 mV (sf) nominal and 517 mV at most (sf, sample 13), and the high 0 among 0s droops to 0.787 V at the lowest (sf, sample 21) beside the falling 1 across the tile side. The weakest DOUT of a 1 is 0.857 V (sf). RWL of row 0 rises by 3.3 mV at most through the driver's resistance (sf, sample 27). Access through the sense inverter takes 3.5 ns (ff) to 19.2 ns (ss) nominal and 37.5 ns at most (ss, sample 39, the weak 1 among 0s).

### Checks of the bench figures

`make crosscheck` compares figures of a sign-off run with hand calculations on the same extracted netlists, using the run's own models and cells (sizing/crosscheck.tcl). CI runs it after the sign-off, and it fails when a ratio lies outside 1/1.5 to 1.5. In the run above it gave

| figure | run | bench | hand | ratio |
|---|---|---|---|---|
| retention.tret_us | retention, fs nominal | 31005 us | 29677 us | 1.045 |
| write.t90_ns | write, ss | 10.184 ns | 9.726 ns | 1.047 |
| t_sense_ns | read, fs nominal | 60 ns (design) | 58.949 ns | 1.018 |

For retention the hand figure is C_SN x (V0_max - v0_after_partner_v) / I, with the current into x00_sn held at the middle of that swing and C_SN from an AC source on SN at 1 MHz. For t90 it is the sum of C_SN(V) dV / I(V) over 40 steps of the swing, with WWL0 at VNEG and WBL1 at VSS. For the read it is the time that the weak 1 among 0s at fs, nominal, needs to pull RBL1 from VDD to the level that the bench printed at the sense time, t = sum of C_RBL(V) dV / I(V) over 40 steps (deck sizing/crosscheck_read.sp). The column is built from the run's extracted arrays and its periphery cells, not from the bench's top level, so a load or a sense time that the bench adds on its own does not reach the hand figure, and the ratio is the design's sense time over that time. The storage nodes of row 0 float: they follow the RWL edge from the levels that the bench printed before the read and then the fall of RBL1, each by its own coupling ratio from AC runs of the same column. Holding the selected node at its level at the sense time instead made the hand figure 1.47 times too slow, because MR at fs draws about 2.3 times as much at the start of the fall. tests/crosscheck.test runs the comparison on a committed fs run, which passes at 1.018, on the same run with a second C_RBL added to RBL0 and RBL1 (ratio 2.04) and on one sensed at 180 ns (ratio 0.34), both of which must fail.

### bugram bench and compare

    bugram bench gc2t -corners {tt ss ff sf fs} -mc 40 -seed 11

bench runs the five benches of the sign-off (retention, write, hold, read and sense) on the extracted tile and array at each corner, once with nominal devices and once for each mismatch sample, so 1025 runs for this call. Each run is the bench's xschem netlist with the combined models of its corner, the extracted cells from `signoff extract` in place of their schematics, `.option seed` and the mismatch switch. Sample k uses the seed 1000 x 11 + k, so none of its samples repeats one of the sign-off's seeds 1 to 40. The hold bench runs every sample at every corner here, where the sign-off runs hold_1_samples at ff and fs only. The figures of the specification rows and those that compare needs are kept in reports/gc2t/bench.csv, one line per figure and run, and reports/gc2t/bench.md gives the nominal value at each corner and the spread of the samples.

bench first writes cace/gc2t.yaml (CACE datasheet format 5.2) and runs CACE 2.13.0 from build/cace-venv. Each bench, corner and kind of run (nominal or mismatch) is one CACE parameter, 50 for this call, so that each limit of the specification applies only where its row does, for example t90 at most 20 ns only on write at ss and margin1_mv at least 0 under mismatch only at ff and fs. The conditions are the corner, VDD, the temperature, the mismatch switch and the seeds. CACE 2.13 substitutes only xschem templates and stops on a SPICE one, and netlisting benches/*.sch through CACE would bring in the schematic tile and array. Each template under build/cace/gc2t is therefore an xschem schematic with one code block that holds the same deck as the plain ngspice path, with CACE placeholders for corner, seed, mismatch switch, VDD and temperature. CACE reads only numeric columns from a file that each run writes, so the figures are read from each run's ngspice output, as in the plain path. CACE's exit status is that of the last parameter it checks, so bench reads every row of CACE's summary. Parameters run one at a time, because xschem runs started together by CACE collided on fixed /tmp folders and one crashed. The sense window rows take a 3-sigma statistic that CACE cannot compute, so trip_v has no limit in the datasheet. When CACE fails, bench says why in one line and runs the same decks through plain ngspice, one folder and one thread per run under build/bench/gc2t, as many at once as there are cores.

Both paths judge their records against one set of limits, the datasheet's, which come from the `[[spec]]` rows of signoff/gc2t.toml for each bench, corner and kind of run. Every figure beyond its limit is printed in the same line on both paths, and the rows that the datasheet only notes (the 3-sigma sense window rows and the stretch rows) are printed once each as left to signoff. On the CACE path a line is added when CACE's own verdicts differ from the judged ones. bench exits by its runs. Figures beyond their limits, and the flags of compare, leave its status at 0, because the sign-off judges them.

The full call runs outside CI (`make benchmark`). On commit e687836 it ran through CACE in 533 s with eight runs at once on eight cores (34.5 min of CPU) and wrote reports/gc2t/bench.md and bench.csv. It printed 13 of the 40 samples of hold.margin1_mv at fs below 0 (worst -12.5 mV, sample 30), which is the open row hold_1_samples, and no other figure beyond its limit, and CACE's verdicts agreed with the judged ones. The CI run of commit b4259b1 had run the same call on two cores in 858 s. CI now runs a short form, `bugram bench gc2t -corners ss,fs -mc 2 -seed 11 -path cace` (tests/bench_call.sh, 30 runs), which passes through the datasheet, the templates, CACE, the record reader and compare, and puts the committed datasheet and reports of the full call back. It took 64 s on eight cores. `make benchcheck` holds the nominal retention at tt of both paths against the sign-off run of the same deck within 0.5 %.

The plain ngspice path (`-path ngspice`) ran the call on commit a0e3a52 in 222 s on five cores of this machine (16.8 min of CPU), and its nominal figures equal those of the sign-off run of d18214b to every printed digit (tret_us 104110 at tt, t90_ns 10.18 at ss, margin1_mv 7.546 at fs, sep_mv 301.2 at sf).

compare of designs/gc2t.tcl against the full call of e687836 prints 74 lines, of which 11 are flagged.

| figure | line | predicted | simulated | ratio |
|---|---|---|---|---|
| retention_us | worst corner | 29050 at fs | 31010 at fs | 0.94 |
| retention_us | worst sample | 10840 at fs | 10400 at fs sample 3 | 1.04 |
| one_v | sf | 1.088 | 1.087 | 1.00 |
| zero_v | ff | 0.193 | 0.178 | 1.09 |
| t90_ns | worst corner | 15.09 at sf | 15.85 at sf | 0.95 |
| sep_mv | worst sample | 220.7 at fs | 271.9 at fs sample 11 | 0.81 |
| tacc_ns | worst corner | 16.69 at ss | 19.23 at ss | 0.87 |
| vclamp_mv | sf | 504.8 | 493.0 | 1.02 |
| iclamp_ua | fs | 0.0778 | 0.174 | 0.45, flagged |
| iclamp_ua | ss | 0.152 | 0.294 | 0.52, flagged |
| margin1_mv | fs | 29.08 | 7.546 | 3.85, flagged |
| margin1_mv | ff | 45.25 | 16.83 | 2.69, flagged |
| margin1_mv | sf, tt | 72.95, 70.11 | 40.82, 42.83 | 1.79, 1.64, flagged |
| margin1_mv | worst sample | 3.522 at fs | -12.51 at fs sample 30 | -0.28, flagged |
| margin0_mv | worst sample | 54.65 at sf | 36.42 at sf sample 8 | 1.50, flagged |

The flagged lines are gaps of size that we know of (section bugram size), and none of them is retention. A design that holds `never` or lacks a corner is compared as far as both sides go, and compare names the rest under its table and exits 0.

### Faults size_drops_w and size_min_max

Both faults are own tests. `make sizefault` (tests/size_fault.tcl) has size predict the committed sizes, MW and MR 0.42/0.25 um with VNEG -0.8 V, at every corner with the call of tests/cases/compare/fault/case.tcl, writes the design file under build/compare/fault, and runs compare against tests/cases/compare/fault/bench.csv, which is the bench call above on commit a0e3a52. It fails when compare flags a line of retention_us and prints those lines. On the clean tree no retention line is flagged, the closest being the worst sample at 1.34.

- tests/faults/size_drops_w.patch takes every current of size as the table's density without the factor W, so MW leaks as a 1 um device would. Every retention line falls to about 0.5 (15650 us against 31010 us at fs) and is flagged.
- tests/faults/size_min_max.patch swaps min and max in size's worst pick, so the design file names the best corner as the worst. The worst-corner line sets 130000 us at tt against 31010 us at fs (4.19) and the worst sample 95350 us at ss against 10400 us (9.17), both flagged.

Both patched copies were also run once outside the sign-off, on the tree of commit a0e3a52 with the patches applied, and printed the lines above.

### Fault mw_regular_vt

The fault tests/faults/mw_regular_vt.patch turns MW into a pfet_01v8 in designs/gc2t.tcl, and its build remakes the layout, the netlists and the benches. DRC and LVS still pass, and the extracted MW becomes a pfet_01v8. At fs a 0 at 0.25 V then takes 1.19 pA through MW instead of 4.09 fA, and the fault failed the retention row in the sign-off run above.

### Fault sense_regular_vt

The fault tests/faults/sense_regular_vt.patch turns the pull-up of the sense inverter into a regular-Vt pfet_01v8, as in finding R3. It must fail the row read_errors_nominal, which keeps the fault to five nominal runs. `signoff sim signoff/gc2t.toml read --samples 0` on a copy of commit 4567549 with the patch applied printed 2 read errors at tt and sf and 4 at fs, where the committed inverter prints none.

### What the benches leave out

- Only 27 C and 0.9 V are run in sign-off, apart from retention at 85 C. sizing/crossings.sh runs the read and write benches once, nominal, at ss (27 C) and at ff and fs (85 C), all at 0.7 V, and writes reports/gc2t/crossings.md. On commit 8503405 the read at ss and every write met their limits. At fs, 85 C and 0.7 V the long pull-down holds DOUT of a high 0 only down to 0.68 V, so every 0 reads as 1 (4 errors), and at ff, 85 C and 0.7 V the high 0 among 0s droops beside the falling 1 until DOUT stands at 0.43 V to 0.45 V (2 errors). gc2t has no row at 0.7 V, and the two cases stand in signoff/pending as `bugram:gc2t:crossing_fs_85c_0v7` and `bugram:gc2t:crossing_ff_85c_0v7`.
- The WWL edge and the RWL driver's resistance are design values that the row drivers are not drawn to yet, and WBL, PRE_N and the unselected RWLs are ideal sources.
- The hold bench runs nominal devices only, on a column of four rows. Its reads of a 1 in another row pull RBL to about 0.2 V, which a 16-row column of 0s would do as well.
- The read column stacks four arrays, so the tap-row coupling between rows 3 and 4 of two arrays is missing, and it has no routing from the array edge to the periphery. The 14 background rows are written in two slots (even rows, then odd rows), not one row at a time.
- A precharge device that never turns off is not caught by the hold bench (finding B3). The read bench would count it as read errors, but no such fault is run, because the precharge cell has no VSS port that a patch could tie its gate to. The fault sense_regular_vt stands for the read column instead.
- read.sep_mv is a difference of RBL levels and does not show how close a level lies to the sense trip. The sense window rows and read.errors see that, and the printed DOUT levels show the margin.
- The read bench starts its selected cells at V1_min and V0_max through `.ic` and its other cells from writes, so the levels of a real hold time come only from the retention and hold benches.
- The sense window rows hold the trip of the buffer alone against a window taken from 40 samples of the read column, so a column and a buffer both in their tails at once are only seen by the fresh draws of 240 samples above.
