# gc2t

gc2t is a hybrid two-transistor gain cell for sky130A at 0.9 V, in which a pfet_01v8_hvt write device (MW, gate WWL) connects WBL to the storage node SN and an nfet_01v8_lvt read device (MR) holds the charge on its gate and conducts from RBL to RWL. In hold WWL and RWL sit at VDD, WBL at VSS and RBL at its precharge level VDD, while a write pulls WWL to VNEG and a read pulls the selected RWL to VSS.

## Sizing

The cell was sized by hand from the ngspice decks in sizing/, because `bugram size` does not exist yet. The values below are the ones in designs/gc2t.tcl. The shortest write pulse was chosen later on the retention bench, and the WWL edge, the sense time and the column periphery on the read column bench. No metal capacitor is placed on SN at this stage.

| value | chosen | main reason |
|---|---|---|
| mw_w / mw_l | 0.42 / 0.25 um | MW at fs leaks 4.6 fA nominal and at most 17 fA in five draws of 40 samples, against 245 fA nominal at L = 0.15 um. The narrow MW keeps a fresh 1 near 1.17 V |
| mr_w / mr_l | 0.42 / 0.25 um | a wider MR couples more of the falling RWL into SN and reads a 1 more slowly at fs. Vt mismatch 16.8 mV. The generator refuses MR shorter than 0.22 um, whose SN pad would come too close to the partner (see Layout) |
| vneg | -0.8 V | t90 of 7.8 ns at ss against the 20 ns row, stress 1.70 V |
| t_write_ns | 30 | the shortest write pulse. With 0.2 ns WWL edges the worst of 40 samples at sf left a 0 18 mV below V0_max after the partner's step (see Benches) |
| wwl_edge_ns | 0.8 | the edge of every WWL pulse, which the macro's row driver must give. A slower release lowers a fresh 1 and the read clamp at sf below the sense trip, and a faster one keeps more hold margin of a 1 (see Read column) |
| v1_min | 0.85 V | worst separation of 40 samples is 230 mV at fs on the bare column. Half of the samples at fs settle below 0.85 V, and the first reaches it after 23 ms |
| v0_max | 0.35 V | a 0 stays off during a read, and has 0.17 V to 0.19 V of allowed loss |
| t_sense_ns | 30 | the slowest read of a 1 is at fs. The worst of 40 samples at fs separates by 262 mV at 30 ns on the read column bench. 10 ns was enough on the bare column of the sizing decks (230 mV at fs), not with the sense buffer's load (191 mV, see Read) |
| t_window_ns | 100 | RBL reading a 0 at V0_max stays above 0.877 V for 2 us at every corner. On the read column bench no DOUT is wrong at the end of the window |
| pre_w / pre_l | 0.42 / 0.15 um | the RBL precharge pfet_01v8, the smallest device, so that its drain adds little to RBL |
| sense_p_w / sense_p_l | 1.68 / 0.35 um | the sense inverter's pfet_01v8_lvt pull-up (finding R3), wide to raise the trip at sf |
| sense_n_w / sense_n_l | 0.42 / 0.15 um | each of the sense inverter's two nfet_01v8 pull-down devices in series, which raise the trip at sf |

### Decks

Unless a paragraph says otherwise, every figure in this section comes from `make -C sizing -j3 all`, which ran in 2 min 46 s on three cores. Each figure names its make target, and target TARGET keeps run RUN in build/sizing/TARGET/RUN and prints its figures as `TARGET.RUN.name = value`, also written to build/sizing/TARGET.txt. All runs are at 27 C and 0.9 V. In the kit's combined models sf has the fast NMOS and the slow PMOS, and fs the reverse. The read decks keep the sense time of 10 ns that the design held when they ran (sizing/run.tcl), while the design's t_sense_ns is now 30.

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

Four benches check the cell against the specification on the extracted layout. Each is an xschem schematic in benches/, and its netlist is the deck that signoff runs. `make benches` writes the netlists to build/benches, with the design values of designs/gc2t.tcl filled in through `tcleval`. `signoff run signoff/gc2t.toml` extracts the tile and the array and runs every row at the five corners, at 27 C and 0.9 V.

| bench | circuit | what it does | figures | rows |
|---|---|---|---|---|
| write | gc2t_tile | writes a 1 over a 0 (x00) and a 0 over a 1 (x01) with a 200 ns pulse, then a 1 over a 1 and a 0 over a 0 in row 1, then the opposite values in row 0 with the shortest pulse | write.t90_ns (the worse of the two), t90_0_ns, t90_1_ns, v0_short_v, v1_short_v, write.vstress_v | write (ss), stress (every corner) |
| retention | gc2t_tile | writes a 0 into x00 and a 1 into x01 with the shortest pulse over the opposite value, rewrites the partners 0 to 1 and 1 to 0, then parks WBL0 at VDD and WBL1 at VSS for 200 ms | retention.tret_us (the worse of the two), tret0_us, tret1_us, lower_bound, the levels after release and after the partner's step | retention (40 samples at every corner), retention_nominal, retention_tt_1ms and retention_85c (stretch) |
| hold | gc2t_array | row 0 holds 0 1 0 1 from the shortest pulse while rows 1 to 3 are each written with both data patterns and read for the whole read window, RBL precharged by the cell rbl_precharge in each column | margin1_mv (lowest 1 above V1_min), margin0_mv (highest 0 below V0_max), reads_seen | hold_1, hold_0 (project rows, every corner) |
| read | 16 gc2t_tile, each column of 16 cells from 8 of them | reads a weak 1 and a high 0 among 1s and among 0s through the precharge and sense inverter cells (see Read column) | read.sep_mv, read.vclamp_mv, read.iclamp_ua, sn1_read_v, read.errors, access_ns | separation (40 samples at every corner), separation_nominal, read_errors (40 samples) and read_errors_nominal (project rows) |

WWL edges take wwl_edge_ns (0.8 ns) in every bench, and the macro's row driver must give that edge. The sizing decks showed that a faster edge raises a fresh 1 (1.28 V with 50 ps against 1.17 V with 0.2 ns at tt) and leaves the stress at 1.70 V even for a 1 written over a 1 with 20 ps edges (target edge). The read column bench showed why the edge is slower now (see Read column). All other edges take 0.2 ns. WBL is an ideal source. Retention and hold start from the levels that the shortest write pulse leaves, and the partner is rewritten after the selected cell is set, as F1 of the design review asks. A 1 is lost below V1_min and a 0 above V0_max. A level that has not crossed its bound by the end of the 200 ms span prints the span with lower_bound = 1, and the deck says so.

Every bench sets `chgtol=1e-18`. ngspice's default charge tolerance of 10 fC is ten times the charge on SN, and with it a fresh 1 in the hold bench came out 30 mV low at 0.1 ns steps and 1 ns steps alike. With the tolerance lowered, 1 ns steps agree with 0.02 ns steps within 0.3 mV and run about 17 times faster. The hold bench counts the 24 reads of rows 1 to 3 whose RBL shows the written value, and prints its margins only when all 24 did, so a broken read leaves both rows without a figure.

### Shortest write pulse

The shortest write pulse, t_write_ns, is a design value. It is the time that WWL spends at VNEG, edges excluded, and retention and hold start from the levels it leaves. A PMOS pulls a 0 down ever more slowly, so a short pulse leaves the 0 higher, and sf with its slow PMOS is the worst corner. sizing/pulse.sh runs the retention bench at sf with 40 samples for several pulses, each in a copy of the committed tree with t_write_ns changed:

| t_write_ns | v0_after_partner_v over 40 samples at sf | worst retention of 40 at sf |
|---|---|---|
| 20 | 0.290 V to 0.353 V | 0.22 us (sample 18), 2 samples below 100 us |
| 25 | 0.279 V to 0.341 V | 13.4 ms (sample 18) |
| 30 | 0.270 V to 0.332 V | 21.7 ms (sample 18) |
| 40 | 0.255 V to 0.318 V | 34.6 ms (sample 18) |
| 50 | 0.246 V to 0.307 V | 44.2 ms (sample 18) |

The sweep ran on commit 4d476a6, with WWL edges of 0.2 ns.

At 20 ns two samples at sf already sit above V0_max after the partner's step, so their retention ends at that step, 0.22 us after the write. We chose 30 ns, which left the worst of 40 samples 18 mV below V0_max, with 21.7 ms of retention. With the WWL edge of 0.8 ns chosen later (see Read column), the sign-off run below leaves the worst sample at sf 20 mV below V0_max with 21.4 ms of retention, and the 40 samples have a mean of 0.293 V and a standard deviation of 13.2 mV, so V0_max lies 4.4 sigma above the mean. Longer pulses gain about 12 mV for each further 10 ns, at the cost of a longer write cycle. A pulse of 30 ns is 1.9 times the nominal t90 at sf (15.6 ns with the 0.8 ns edge).

### Read column

The read bench (benches/read.sch) holds four columns of 16 cells. Each column is one column of 8 extracted tiles stacked by their rows, so its RBL carries the wiring of 16 rows and the drain junctions of 16 MR devices exactly as extracted. The tiles abut with no wire between them. Every RBL ends in the column periphery that the macro will reuse, drawn as two xschem cells with sizes from designs/gc2t.tcl:

| cell | devices | design values |
|---|---|---|
| rbl_precharge | pfet_01v8 from VDD to RBL, gate PRE_N | pre_w / pre_l = 0.42 / 0.15 um |
| sense_inv | pfet_01v8_lvt pull-up over two nfet_01v8 in series, input RBL, output DOUT | sense_p_w / sense_p_l = 1.68 / 0.35 um, sense_n_w / sense_n_l = 0.42 / 0.15 um |

DOUT drives a minimum inverter of kit devices as the next gate. The routing from the array edge to the periphery is not in the bench.

Row 0 is read. Its cells start at the weakest readable levels through `.ic`, V1_min in columns 0 and 2 and V0_max in columns 1 and 3. Rows 1 to 15 are then written with the partner's first value, rows 2 to 15 with the background (1s in columns 0 and 1, 0s in columns 2 and 3), and row 1 with the partner's last value, each with the shortest write pulse. So the partner of a weak 1 steps from 1 to 0 and the partner of a high 0 from 0 to 1 just before the read, as F1 of the design review asks. The precharge then turns off and RWL of row 0 falls with a 0.2 ns edge. Times count from the 50 % point of that edge.

| column | selected cell | other 15 cells | case |
|---|---|---|---|
| 0 | weak 1 | 1s, the partner a 0 | the separation row |
| 1 | high 0 | 1s | the separation row |
| 2 | weak 1 | 0s | C1 of the second review |
| 3 | high 0 | 0s, the partner a 1 | C1 of the second review |

| figure | meaning |
|---|---|
| read.sep_mv | the lowest RBL of a high 0 minus the highest RBL of a weak 1, over both backgrounds, at the sense time. The trip of the sense inverter is fixed, so the figure pairs the worst of either background |
| sep_ones_mv, sep_zeros_mv | the same within one background (sep_ones_mv is the specification's own case) |
| read.vclamp_mv | RBL of the weak 1 among 1s at the end of the read window |
| read.iclamp_ua | current out of RWL of row 0 in columns 0 and 1, the mean of the last 10 ns of the window |
| sn1_read_v, sn0_read_v | SN of the selected weak 1 and high 0 at the sense time (finding R2) |
| read.errors | DOUT on the wrong side of VDD/2 at the sense time and at the end of the read window, over the four columns (eight checks) |
| access_ns | from the RWL edge until DOUT of a weak 1 rises through VDD/2, the slower background |

signoff/gc2t.toml runs the bench at the five corners with 40 samples each (rows separation and read_errors) and nominal at every corner (rows separation_nominal and read_errors_nominal).

#### Trip, clamp and the WWL edge

A weak 1 reads correctly only when its clamp lies below the trip of the sense inverter, and a high 0 only when RBL stays above it. The trip moves against the clamp across corners. At sf the fast NMOS of the other 15 cells holds RBL up, so the clamp is highest, while the fast NMOS of the inverter pulls its trip down. At fs the trip is highest. `make -C sizing sense` (deck sizing/sense.sp, the design's sense inverter alone) gives

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| trip of sense_inv | 0.684 V | 0.672 V | 0.703 V | 0.548 V | 0.823 V |

Sizing the two devices moves the trip only a little, because both sit near threshold at 0.9 V. A plain inverter of a 1.26/0.35 um pull-up over one 0.42/0.15 um nfet_01v8 trips at 0.512 V at sf (target inv). The two series pull-down devices raise the sf trip, and the fs trip stays 77 mV below VDD.

With the WWL edges of 0.2 ns used so far, the clamp at sf sat above that trip. A slower release edge lets more of MW's channel charge flow back to WBL, so the fresh 1 of the other 15 cells is lower and so is the clamp. The same lower 1 leaves less margin to V1_min in the hold bench. sizing/edge.sh runs the read bench at sf with 40 samples and the hold bench at ff and sf for several edges, each in a copy of the committed tree with wwl_edge_ns changed. On commit 063bf6e it gave

| wwl_edge_ns | fresh 1 among the 15, sf | clamp at sf, 40 samples | lowest DOUT of a weak 1 among 1s, sf | samples with read errors, sf | hold_1 at ff | hold_1 at sf |
|---|---|---|---|---|---|---|
| 0.2 | 1.152 V to 1.159 V | 537 mV to 593 mV | 0.008 V | 23 of 40 | 84.1 mV | 93.5 mV |
| 0.5 | 1.086 V to 1.097 V | 481 mV to 539 mV | 0.136 V | 1 of 40 | 36.8 mV | 41.1 mV |
| 0.7 | 1.070 V to 1.079 V | 460 mV to 519 mV | 0.532 V | 0 of 40 | 17.3 mV | 26.9 mV |
| 0.8 | 1.064 V to 1.073 V | 457 mV to 514 mV | 0.626 V | 0 of 40 | 9.8 mV | 17.2 mV |
| 1.0 | 1.056 V to 1.065 V | 446 mV to 506 mV | 0.746 V | 0 of 40 | 1.7 mV | 10.1 mV |

We chose 0.8 ns. It is the shortest edge tried whose weakest DOUT at sf stays more than 0.15 V above VDD/2, and it keeps hold_1 positive at every corner. The two margins pull in opposite directions, and neither is large. The edge is a requirement on the macro's row driver, listed as `bugram:gc16x16:wwl_edge` in signoff/pending until that driver is drawn. V1_min stays at 0.85 V, because hold_1 has only 9.8 mV left at ff with the 0.8 ns edge, and every millivolt of a higher V1_min comes off it.

The sense time is set by fs, where the slow NMOS of the selected cell discharges RBL slowly. We chose 30 ns. In the run below the slowest sample at fs (sample 15) still reads 0.639 V on RBL at 30 ns against its clamp of 0.485 V at the end of the window, and separates by 262 mV. Access through the inverter takes 1.9 ns (ff) to 9.8 ns (ss) nominal and 20.8 ns at most (ss, sample 15), well inside the 40 ns of the macro's access row. The read window stays at 100 ns. With the other 15 cells at 0, RBL of a high 0 falls no lower than 0.884 V by the end of the window (sf, sample 6), far above the trip at every corner.

### Results

The figures below come from `signoff run signoff/gc2t.toml` on commit b91f967, run by `.ci/run` in a clean clone on two cores (taskset), and the bench report (reports/gc2t/bench.md) holds every figure at every corner. The verdict was SIGNOFF PASS. The sign-off took 656 s, of which 490 s were the specification rows (the read bench about 400 s of it) and 165 s the four faults, and CI as a whole took 741 s.

| row | limit | worst | where |
|---|---|---|---|
| retention | at least 100 us | 16.2 ms | fs, sample 13 |
| retention_nominal | at least 100 us | 31.0 ms | fs |
| write | at most 20 ns | 9.96 ns | ss |
| separation | at least 200 mV | 262 mV | fs, sample 15 |
| separation_nominal | at least 200 mV | 414 mV | sf |
| stress | at most 1.95 V | 1.700 V | every corner |
| hold_1 | at least 0 mV | 9.8 mV | ff |
| hold_0 | at least 0 mV | 58.7 mV | sf |
| read_errors | at most 0 | 0 | every corner and sample |
| read_errors_nominal | at most 0 | 0 | every corner |
| retention_tt_1ms (stretch) | at least 1 ms | 104 ms | tt |
| retention_85c (stretch) | at least 20 us | 140 us | fs, 85 C |

Retention is set by the 0 at every corner, nominal and sampled. No stored 1 reached V1_min within 200 ms in the nominal runs or in the samples at tt, ss, ff and sf. At fs, where half of the samples settle below V1_min (see Sizing), 20 of the 40 sampled 1s crossed it, the first after 25.6 ms. The bench figures lie within 20 % of the transient in the Sizing section, which started from the levels of a 200 ns pulse without the partner's step: nominal retention at fs is 31.0 ms against 38.5 ms there. t90 at ss is 9.96 ns against 7.84 ns in the sizing deck, which used 0.2 ns WWL edges and simulated one cell with its wiring split to fixed nets (see Decks). With the 0.8 ns edge a fresh 1 starts near 1.09 V instead of 1.17 V, and the 0 takes longer to reach 90 % of its swing. The same bench with 0.2 ns edges gave 8.26 ns on commit 6f6da3b.

The stress of 1.700 V at every corner is VDD - VNEG, between WWL at VNEG and a WBL or SN at VDD during a write. The step of a 1 at release (to 1.09 V to 1.10 V) stays below it.

At 85 C retention falls to 140 us at fs and 280 us to 490 us elsewhere, so the stretch row of 20 us holds with a factor of 7.

In the hold bench the deepest disturbance of a stored 1 is a read of a 1 in another row of its column. Its RBL falls to 0.20 V to 0.24 V, MR of the held cell turns on, and its channel pulls SN down by about 0.2 V until RBL is precharged again. With the lower fresh 1 of the 0.8 ns edge this leaves hold_1 only 9.8 mV at ff. The highest 0 comes from WBL rising to VDD (23.7 mV at tt against 24.9 aF x 0.9 V / 0.961 fF = 23.3 mV from the extracted coupling) and from the partner's 0 to 1 step (13.4 mV against 13.5 mV by the same estimate). Both were compared on one scratch run at tt with 0.2 ns edges.

In the read bench the selected 1 starts at 0.839 V after its partner's step (V1_min less 11 mV) and its SN falls to 0.546 V to 0.611 V at the sense time over every corner and sample, as R2 of the design review expects. The high 0 starts at 0.363 V. The clamp of a weak 1 among 1s ends at 437 mV (fs) to 479 mV (sf) nominal and 515 mV at most (sf, sample 15), against a trip of 0.548 V there. The lowest DOUT of a weak 1 at sf is 0.626 V (sample 15). The clamp current runs from 0.15 uA (fs) to 2.1 uA (sf) nominal.

### Checks of the bench figures

`make crosscheck` compares figures of a sign-off run with a hand calculation on an operating point of the same extracted netlist, using the run's own models and cells (sizing/crosscheck.tcl). CI runs it after the sign-off, and it fails when a ratio lies outside 1/1.5 to 1.5. In the run above it gave

| figure | run | bench | hand | ratio |
|---|---|---|---|---|
| retention.tret_us | retention, fs nominal | 30996 us | 29641 us | 1.046 |
| write.t90_ns | write, ss | 9.956 ns | 9.582 ns | 1.039 |
| sep_ones_mv | read, tt nominal | 444.08 mV | 444.64 mV | 0.999 |
| read.vclamp_mv | read, tt nominal | 455.33 mV | 455.36 mV | 1.000 |
| read.iclamp_ua | read, tt nominal | 0.6486 uA | 0.6486 uA | 1.000 |

For retention the hand figure is C_SN x (V0_max - v0_after_partner_v) / I, with the current into x00_sn held at the middle of that swing and C_SN from an AC source on SN at 1 MHz. For t90 it is the sum of C_SN(V) dV / I(V) over 40 steps of the swing, with WWL0 at VNEG and WBL1 at VSS. For the read column the hand figures come from an operating point of columns 0 and 1 of the bench (deck sizing/crosscheck_read.sp), with RWL of row 0 at 0, the precharge off and every storage node held by a source at its level at the sense time. The clamp is RBL0 of that point and the separation is VDD less the clamp, because a 0 keeps RBL at its precharge level through the window (0.899 V in the bench), while at DC its leakage has unlimited time and RBL1 settles at 0.806 V. All of these start from the levels that the bench printed, so a wrong starting level in a bench would not show here. At fs the clamp current of an ideal RWL source rings from step to step after its edge, which is why the bench takes its mean over the last 10 ns of the window.

### Fault mw_regular_vt

The fault tests/faults/mw_regular_vt.patch turns MW into a pfet_01v8 in designs/gc2t.tcl, and its build remakes the layout, the netlists and the benches. DRC and LVS still pass, and the extracted MW becomes a pfet_01v8. At fs a 0 at 0.25 V then takes 1.19 pA through MW instead of 4.09 fA. In the run above the fault failed the retention row at 36.3 us (fs, sample 15), with 25 of the 200 samples below 100 us.

### Fault sense_regular_vt

The fault tests/faults/sense_regular_vt.patch turns the pull-up of the sense inverter into a regular-Vt pfet_01v8, as in finding R3. It must fail the row read_errors_nominal, which keeps the fault to five nominal runs, because the sampled row would cost about 400 s more. `signoff sim signoff/gc2t.toml read --samples 0` on a copy of commit b91f967 with the patch applied printed 2 or 3 read errors at every corner, where the committed inverter prints none.

### What the benches leave out

- Only 27 C and 0.9 V are run in sign-off, apart from retention at 85 C. sizing/crossings.sh runs the read and write benches once, nominal, at ss (27 C) and at ff and fs (85 C), all at 0.7 V, and writes reports/gc2t/crossings.md. On commit b91f967 every figure met its limit except the read at fs, 85 C and 0.7 V, where the sense inverter's series NMOS cannot pull DOUT below 0.68 V with RBL at VDD and every 0 reads as 1 (4 errors). gc2t has no row at 0.7 V, and the case stands in signoff/pending as `bugram:gc2t:crossing_fs_85c_0v7`.
- The WWL edge is a design value that the row driver is not drawn to yet, and WBL, RWL and PRE_N are ideal sources.
- The hold bench runs nominal devices only, on a column of four rows. With so few rows RBL falls to 0.2 V during a read of a 1, lower than the clamp of a 16-row column, so its dip of a held 1 is larger than in the macro.
- A precharge device that never turns off is not caught by the hold bench (finding B3). The read bench would count it as read errors, but no such fault is run, because the precharge cell has no VSS port that a patch could tie its gate to. The fault sense_regular_vt stands for the read column instead.
- The read column has no routing from the array edge to the periphery, and its tiles carry no neighbour across their side. In gc2t_array the bit lines RBL1 and RBL2 couple by 0.48 fF across that side, against 10 aF between RBL0 and RBL1 inside a tile. In the hold bench a column reading a 0 next to a falling 1 across that side droops to 0.80 V to 0.83 V, while the others stay near 0.93 V. Over 16 rows this is about 1.9 fF beside an RBL of 11.3 fF. This stands as an open item in signoff/pending for the macro's access bench.
- read.sep_mv is a difference of RBL levels and does not show how close a clamp lies to the sense trip. Only read.errors sees that, at two instants, and the printed DOUT levels (0.626 V for the weakest 1 at sf) show the margin.
- The read bench starts its selected cells at V1_min and V0_max through `.ic` and its other cells from writes, so the levels of a real hold time come only from the retention bench.
