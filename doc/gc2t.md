# gc2t

gc2t is a hybrid two-transistor gain cell for sky130A at 0.9 V, in which a pfet_01v8_hvt write device (MW, gate WWL) connects WBL to the storage node SN and an nfet_01v8_lvt read device (MR) holds the charge on its gate and conducts from RBL to RWL. In hold WWL and RWL sit at VDD, WBL at VSS and RBL at its precharge level VDD, while a write pulls WWL to VNEG and a read pulls the selected RWL to VSS.

## Sizing

The cell was sized by hand from short ngspice decks, because `bugram size` does not exist yet. The values below are the ones in designs/gc2t.tcl. No metal capacitor is placed on SN at this stage.

| value | chosen | main reason |
|---|---|---|
| mw_w / mw_l | 0.42 / 0.25 um | MW leakage at fs reaches the junction floor at L = 0.25 um, and the narrow MW keeps the step on a written 1 (and so the RBL clamp) low |
| mr_w / mr_l | 0.42 / 0.25 um | fastest read of a weak 1 at fs on the grid, smallest RWL step, mismatch 17 mV |
| vneg | -0.8 V | t90 of 6.4 ns at ss, stress 1.70 V |
| v1_min | 0.85 V | worst separation of 40 samples is 284 mV at fs, and a 1 does not fall below it within 9 ms at any corner |
| v0_max | 0.35 V | a 0 stays off during a read, and the 0 has 0.23 V to 0.26 V of allowed loss |
| t_sense_ns | 10 | a weak 1 at fs has reached its clamp level by then |
| t_window_ns | 100 | a 0 at V0_max pulls RBL to the sense trip after about 1.6 us at sf |

### Decks

All numbers come from scratch ngspice-45 batch runs at 27 C, on decks and small generator scripts that are not kept in the repository. The key lines of each deck are given below. Every deck has `.option gmin=1e-15`, and a `.spiceinit` in that folder holds `set ngbehavior=hsa`. To keep each run near 0.2 s, the decks include only the FET part of the combined models instead of `.lib sky130.lib.spice` (about 10 s of CPU per run). The include file for corner C is

    .param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_C.spice
    .include .../continuous/parameters_res_nom.spice
    .include .../continuous/parameters_cap_nom.spice
    .include .../continuous/models_global.spice
    .include .../continuous/models_fet.spice

It gives the same current as the full library (-1.56927e-15 A for a test MW at tt in both). Mismatch runs set MC_MM_SWITCH=1, so every instance draws its own Vt offset, and a deck with 40 instances is 40 samples. The draws of these runs were not seeded. In this ngspice only `.option seed=N` in the netlist repeats a draw, while `setseed` in the control section does not.

Every device carries drain and source diffusions of 0.29 um length (`ad=as=0.29*W`, `pd=ps=2*(W+0.29)`), and SN carries `Cw sn 0 0.1f` of wiring. The cell in each deck is

    Xmw sn wwl wbl vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
    Xmr rbl sn rwl 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

### Storage node capacitance

    C_SN = Cgg(MR, hold) + C_MW(SN side) + C_wire

We drove SN with a 1 V AC source at 1 MHz and took C = Im(I)/(2 pi f), separately for each device of the grid in its hold bias (deck `csn_C_V.sp`, run as `ngspice -b csn_tt_0.9.sp`).

    Vr r 0 dc 0.9 ac 1
    Xr vdd r vdd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ...   (MR: drain and source at VDD)
    Vw w 0 dc 0.9 ac 1
    Xw w vdd 0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ...   (MW: WWL at VDD, WBL at 0)
    ac lin 1 1e6 1e6
    let cr=-imag(i(vr))/(2*pi*1e6)*1e15

| SN level | Cgg(MR) | C_MW | C_wire | C_SN |
|---|---|---|---|---|
| 0.10 V (a 0) | 0.356 fF | 0.252 fF | 0.1 fF | 0.708 fF |
| 0.90 V | 0.324 fF | 0.322 fF | 0.1 fF | 0.746 fF |
| 1.15 V (a fresh 1) | 0.353 fF | 0.375 fF | 0.1 fF | 0.828 fF |

The values are at tt. At 0.9 V the total spans 0.720 fF (fs) to 0.774 fF (sf). C_MW is mostly the junction (capbd 0.287 fF at 0 V across it, from `show` after `op` in `mwcap.sp`) plus the WWL overlap Cgd(MW) of 0.031 fF to 0.034 fF (deck `cgd.sp`, AC on WWL). The MR gate in hold matches the plan's 0.28 fF at 0.42/0.15 um (0.277 fF) and grows to 0.324 fF at L = 0.25 um.

### MW leakage

Deck `leak_C_wblV.sp` holds every grid size of MW with WWL and the n-well at VDD and WBL at V, and sweeps SN (`dc vsn 0 1.3 0.01`, `wrdata`). Run as `ngspice -b leak_fs_wbl0.9.sp`.

    Vwbl wbl 0 0.9
    Vm sn d 0
    Xw d vdd wbl vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ...

Current into a 0 with WBL at VDD (fA, MW 0.42/0.25 um):

| SN | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 V | 1.59 | 1.51 | 2.01 | 1.49 | 4.67 |
| 0.1 V | 1.46 | 1.38 | 1.87 | 1.37 | 4.44 |
| 0.3 V | 1.25 | 1.18 | 1.62 | 1.17 | 4.01 |

About 1.5 fA of this is the floor of the SN junction, and 0.8 fA of that floor is gmin itself (4.44 fA becomes 3.64 fA at fs with gmin 1e-18). The channel part depends strongly on L. At fs and 0.9 V across MW, the nominal current is 245 fA at L = 0.15 um, 49.6 fA at 0.18 um and 4.67 fA at 0.25 um. We took five draws of 40 mismatch samples at fs (deck `leakmc_fs_0.42_L_wbl0.9.sp`, 40 instances), and the largest sample of each draw was

| MW | nominal | worst of 40, five draws |
|---|---|---|
| 0.42/0.15 | 245 fA | 589 fA to 1974 fA |
| 0.42/0.18 | 49.6 fA | 129 fA to 212 fA |
| 0.42/0.25 | 4.67 fA | 8.3 fA to 15.5 fA |

σVt of MW is 5.5 mV / sqrt(W L) from `sw_mm_vth0` in models_global.spice, which gives 21.9 mV at 0.42/0.15 um and 17.0 mV at 0.42/0.25 um.

A 1 above VDD with WBL at VSS turns MW weakly on. At fs the current out of SN is 291 pA at 1.2 V, 8.27 pA at 1.1 V, 178 fA at 1.0 V and 3.18 fA at 0.9 V. At 0.8 V the junction current into SN wins (net 0.58 fA in), so a 1 settles where the two balance. That level is 0.852 V at fs, 0.882 V at ff and 0.895 V to 0.900 V at the other corners. Over 40 samples at fs it ranges from 0.817 V to 0.864 V (median 0.851 V).

Note that the 0.42/0.5 um MW is unusable at ss. Its model bin (phighvt_model.45) gives Vth 0.41 V at 0.9 V across the device against 0.91 V at 0.42/0.35 um, and it leaks 17 pA (deck `anom.sp`, full combined library).

### Retention

    tret = sum over V of C_SN(V) dV / I_MW(V)

We integrate from the level after release (see the next part) to the bound, with C_SN(V) from the capacitance deck and I_MW(V) from the leakage deck at the same corner (`python3 retention.py 0.42 0.25 0.42 0.25 0.85 0.35 ...`). For a 0 at fs

    tret = 0.71 fF x (0.35 V - 0.12 V) / 4.3 fA = 38 ms

| corner | 0, nominal | 0, worst of 40 | 1, nominal | 1, worst of 40 |
|---|---|---|---|---|
| tt | 135 ms | 120 ms | does not reach 0.85 V | does not reach 0.85 V |
| ss | 149 ms | 145 ms | does not reach 0.85 V | does not reach 0.85 V |
| ff | 99 ms | 65 ms | does not reach 0.85 V | does not reach 0.85 V |
| sf | 147 ms | 145 ms | does not reach 0.85 V | does not reach 0.85 V |
| fs | 38 ms | 17 ms | does not reach 0.85 V | 9.1 ms |

A transient confirms the integral at one point. In `hold_fs.sp` a 0 written at fs and held with WBL at VDD (`.tran 1n 2m`) rose from 0.1194 V at 230 ns to 0.1258 V at 1 ms. That is 6.3 mV/ms, or 4.5 fA on 0.71 fF, and a 0.35 V crossing after about 37 ms. At fs a fresh 1 falls to 1.0 V after 108 us and to 0.9 V after 5.4 ms, so a refresh at 100 us reads a 1 near 1.0 V. The bench will report these times as lower bounds at the length of its simulated span.

### Write and the step at release

Deck `wr_C_...sp` (made by `python3 write.py C 0.42 0.25 0.42 0.25 -0.8 D`) first writes the opposite value with a 200 ns pulse, releases it, and then writes D. WWL edges take 0.2 ns and WBL is an ideal source.

    Vwwl wwl 0 pwl(0 0.9 1n 0.9 1.2n -0.8 201n -0.8 201.2n 0.9 231n 0.9 231.2n -0.8 431n -0.8 431.2n 0.9)
    Xmr vdd sn vdd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ...
    meas tran vfinal find v(sn) at=431n
    meas tran t90 when v(sn)=v90 fall=1 from=231n
    meas tran vrel find v(sn) at=451n

| corner | t90, 0 over 1 | t90, 1 over 0 | 0 at end of pulse | 0 after release | 1 after release |
|---|---|---|---|---|---|
| tt | 2.65 ns | 0.11 ns | 0.000 V | 0.095 V | 1.161 V |
| ss | 6.44 ns | 0.13 ns | 0.001 V | 0.087 V | 1.167 V |
| ff | 1.14 ns | 0.11 ns | 0.000 V | 0.107 V | 1.158 V |
| sf | 11.2 ns | 0.13 ns | 0.012 V | 0.097 V | 1.153 V |
| fs | 0.50 ns | 0.10 ns | 0.000 V | 0.120 V | 1.167 V |

The slowest write is the 0 at sf, as the plan expects. The row holds t90 at ss. As a hand check of

    t90 = integral of C_SN dV / I_MW(V), from the 1 to 10 % of the swing above the final 0

we swept MW with its gate at -0.8 V (deck `ion_ss.sp`). It conducts 30 uA at SN = 1.0 V, 3.7 uA at 0.5 V, 38 nA at 0.2 V and 7 nA at 0.12 V, and the integral gives 5.1 ns at ss and 9.2 ns at sf. This is about 20 % below the transient, which also contains the WWL edge.

VNEG sets t90 and the stress. With the same cell (ss and sf)

| VNEG | t90 ss | t90 sf | 0 after release, ss | stress |
|---|---|---|---|---|
| -0.70 V | 14.7 ns | 16.3 ns | 0.125 V | 1.60 V |
| -0.75 V | 11.5 ns | 14.6 ns | 0.095 V | 1.65 V |
| -0.80 V | 6.44 ns | 11.2 ns | 0.087 V | 1.70 V |
| -0.85 V | 2.94 ns | 6.08 ns | 0.094 V | 1.75 V |
| -0.90 V | 1.37 ns | 2.77 ns | 0.104 V | 1.80 V |

We chose -0.8 V. It leaves a factor of 3 on the t90 row at ss and 0.25 V between the stress and 1.95 V. The stress is VDD - VNEG between WWL and the n-well of MW, and between WWL and WBL while a 1 is written. It stayed 1.70 V with 20 ps WWL edges and a 1 written over a fresh 1, because SN follows the falling WWL down before MW turns on.

The plan's step equation Cgd(MW) (VDD - VNEG) / C_SN gives 0.031 fF x 1.7 V / 0.708 fF = 0.074 V for a 0, against 0.087 V to 0.120 V measured. For a 1 it gives 0.070 V, against 0.25 V to 0.27 V measured. A 1 is written with MW far above threshold, and part of its channel charge is left on SN when WWL rises. This part depends on the WWL rise time. At tt a 1 ends at 1.278 V with a 50 ps edge, 1.161 V with 0.2 ns, 1.098 V with 0.5 ns and 1.064 V with 1 ns, while the 0 stays at 0.095 V. The equation therefore holds for the 0 only, and the level of a fresh 1 has to come from a transient with the row driver's edge.

### Read

Deck `rd_C_...sp` (made by `python3 read.py C 0.42 0.25 0.42 0.25 VSEL VOTHER 10 40`) is a column of 16 cells with 2 fF of wire on RBL and an ideal precharge switch. The selected cell starts at VSEL, the other 15 start at the fresh 1 of that corner and keep RWL at VDD. The precharge opens at 2 ns, when RWL of the selected row starts a 0.2 ns fall, and the sense time is counted from the 50 % point of that edge.

    Spre vdd rbl pre 0 swpre
    .model swpre sw vt=0.5 vh=0 ron=10 roff=1e15
    Crbl rbl 0 2f
    Vrwl rwlsel 0 pwl(0 0.9 2n 0.9 2.2n 0)
    .ic v(rbl)=0.9 v(sn0)=0.85 v(sn1)=1.161 ...
    meas tran vs find v(rbl) at=12.1n

Each cell adds 0.27 fF to 0.36 fF to RBL (deck `crbl.sp`), so RBL carries about 6.5 fF.

The falling RWL pulls SN down through MR. With MR off (a 0 at 0.35 V) SN drops by 0.133 V, which is an effective 0.105 fF of overlap on 0.71 fF. A 1 at 0.85 V drops by 0.26 V at tt (to 0.587 V), because MR turns on during the last 0.3 V of the RWL swing and its channel then couples as well. The plan's Cgs(MR) VDD / C_SN with the full inversion Cgs would overstate this, so `size` should take the on-state Cgs only over the part of the swing where MR conducts.

| corner | SN of a 1 at 10 ns | RBL reading a 1 (clamp) | RBL reading a 0 | separation | clamp current |
|---|---|---|---|---|---|
| tt | 0.587 V | 0.523 V | 0.899 V | 376 mV | 0.89 uA |
| ss | 0.605 V | 0.512 V | 0.899 V | 387 mV | 0.47 uA |
| ff | 0.569 V | 0.539 V | 0.898 V | 359 mV | 1.61 uA |
| sf | 0.574 V | 0.542 V | 0.898 V | 356 mV | 2.49 uA |
| fs | 0.601 V | 0.517 V | 0.898 V | 382 mV | 0.24 uA |

For mismatch we ran the column 40 times at each corner with MC_MM_SWITCH=1, for a 1 at V1_min and for a 0 at V0_max. The worst separation, taken as the highest RBL of a 1 against the lowest RBL of a 0 of different samples, is

| t_sense | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 5 ns | 346 mV | 319 mV | 324 mV | 334 mV | 175 mV |
| 10 ns | 348 mV | 367 mV | 324 mV | 332 mV | 284 mV |

The read of a weak 1 at fs is the slow case, so we set the sense time to 10 ns. With V1_min at 0.80 V the fs worst falls to 159 mV at 10 ns and needs 20 ns to reach 258 mV, so V1_min stays at 0.85 V. That bound lies near the level where a 1 settles at fs (0.852 V nominal), but a 1 needs milliseconds to get there, and the worst sample crossed it after 9.1 ms.

A 0 at V0_max leaves MR below threshold, and RBL still droops slowly. At sf the selected cell draws 0.74 nA, so with the sense trip midway between the clamp and the 0 level (0.72 V)

    t = C_RBL (0.898 V - 0.72 V) / I_MR = 6.5 fF x 0.18 V / 0.74 nA = 1.6 us

MR's subthreshold slope is 83 mV/decade at sf (deck `mrss.sp`), so an MR whose Vt sits 2.25 σ (38 mV) low leaks 2.9 times more and reaches the trip after about 0.55 us. We set the longest read window to 100 ns, well inside that time.

### Area

The cell pitch at these sizes is 1.95 x 1.38 um, and the tile adds a tap row
of 0.785 um for every two rows. The layout section gives the arithmetic and
the measured area.

### Alternatives we rejected

- MW 0.42/0.15 um leaks 245 fA at fs and up to 8 times that over 40 samples. MW 0.42/0.18 um leaks 49.6 fA, and a 1 then settles at 0.789 V at fs, which pushes V1_min below the level that reads in 10 ns.
- MW 0.84/0.25 um raises C_SN to about 0.97 fF and reads faster at fs, but a fresh 1 reaches 1.22 V. The clamp rises to 0.61 V at sf, and the worst separation drops to 254 mV at sf (V1_min 0.80 V). It also costs 0.75 um2 per bit.
- A wider or longer MR adds gate capacitance, but its larger Cgs pulls a 1 further down during the read (MR 0.84/0.25 um reads a 1 at 0.9 V only to 0.70 V at fs after 5 ns).

### Predicted figures

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| retention.tret_us, nominal | 1.35e5 | 1.49e5 | 9.9e4 | 1.47e5 | 3.8e4 | >= 100 |
| retention.tret_us, worst of 40 | 1.2e5 | 1.45e5 | 6.5e4 | 1.45e5 | 9.1e3 | >= 100 |
| write.t90_ns | 2.65 | 6.44 | 1.14 | 11.2 | 0.50 | <= 20 at ss |
| read.sep_mv, nominal | 376 | 387 | 359 | 356 | 382 | >= 200 |
| read.sep_mv, worst of 40 | 348 | 367 | 324 | 332 | 284 | >= 200 |
| write.vstress_v | 1.70 | 1.70 | 1.70 | 1.70 | 1.70 | <= 1.95 |
| read.vclamp_mv | 523 | 512 | 539 | 542 | 517 | |
| read.iclamp_ua | 0.89 | 0.47 | 1.61 | 2.49 | 0.24 | |

### Caveats

- The MW junction is a third of C_SN, and we assumed 0.29 um of drain diffusion on SN. The generator draws 0.265 um (licon.11 + licon.1 + licon.5a), about 8 % less junction, and it shares the RBL contact between mirrored cells, which lowers C_RBL. C_SN, the steps and the leakage floor have to be checked again on the extracted cell.
- The fresh 1 depends on the WWL rise time, and a faster edge raises the clamp of the other 15 cells. The benches have to use the edge of the macro's row driver.
- The clamp of 0.51 V to 0.54 V lies close to the trip of a plain inverter at sf. A pfet_01v8_lvt 1.26/0.35 um over an nfet_01v8 trips at 0.51 V to 0.55 V at sf in a scratch deck (`inv_sf.sp`), so the sense buffer needs a lower clamp or a skewed trip. A metal capacitor on SN lowers the clamp (about 0.45 V at sf with 1 fF and 0.41 V with 2 fF, V1_min 0.80 V), and it is the next sizing variable.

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
storage node is MW's lower contact, tied in local interconnect to a poly
contact on MR's gate beside MR.

| layer | carries | direction |
|---|---|---|
| poly | WWL (MW gates), SN (MR gate) | horizontal |
| li1 | SN, contact landings | local |
| met1 | RWL, VDD and VSS rails, WWL contact pads | horizontal |
| met2 | WBL, RBL | vertical |

The spacing between MR's and MW's gates is set by lvtn.9 (0.74 um gate to gate,
the LVT and HVT implants each grown by 0.18 um and kept 0.38 um apart), which
is wider than the n-well edge needs (difftap.9 plus difftap.8, 0.52 um). The
cell pitch is therefore

- width = 1.11 + mr_w + mw_w um,
- height = 0.88 + mr_l + mw_l um,

which is 1.95 x 1.38 um at the sizes in designs/gc2t.tcl.

### Tile and well sharing

A lone cell fails Magic's full DRC, because its n-well has no tap, so the
signed-off unit is the tile gc2t_tile (tcl/bugram/cells/gc2t_tile.tcl). It
holds two rows and two columns of cells and a tap row:

- The two columns are mirror images, so both MW devices sit in one n-well
  strip 1.47 um wide in the middle of the tile.
- The MR columns lie on the tile's left and right edges, so in an array MR
  devices of neighbouring tiles share the substrate and the p-tap between them.
- The two rows are mirror images about their common edge and share each RBL
  contact (Gain-Cell eDRAMs, section 2.3.3.2 describes the two wells of a
  hybrid cell).
- The tap row on top holds the n-tap of the well and the p-taps of both MR
  columns, under a VDD and a VSS rail in met1. It is 0.785 um tall, set by the
  met1 spacing between the rails and the WBL landing pads above and below.

The tile is 3.9 x 3.545 um at the sizes in designs/gc2t.tcl, 3.46 um2 per
bit on the drawn pitch. Its edges cut no contact. WWL poly, RWL and the rails run through
its sides, and the bit lines through its top and bottom, so an array is
tiles and nothing else. WWL reaches met1 once per row in each tile, over MR
of the left column, where the port WWL0 or WWL1 is labelled.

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

### Measured area

`signoff run signoff/gc2t.toml` on the tree of commit ac11d9e measured
gc2t_tile.area_um2 = 15.293 and bitcell_area_um2 = 3.8232 against the goal
of 6 um2. Signoff takes the bounding box of the GDS, which includes the p+
implant of the p-taps and the n-well beyond the tile's pitch. In an array
those overhangs are shared with the neighbouring tiles. The same run passed
drc, lvs, pex, lef, lock and both layout faults.

Magic's full DRC also ran on the tile at the sixteen corners of the size grid
(each W at 0.42 and 1.26 um and each L at 0.15 and 0.5 um, for MR and MW) and
found nothing. KLayout's deck ran only at the committed sizes and at
0.42/0.15 um for both devices.
