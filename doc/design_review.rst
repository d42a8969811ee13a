Design review
=============

The first table holds what the design review of the plan found (findings R1
to R10 and one check). Its figures come from the reviewers' short ngspice
decks on the sky130A combined models, and no requirement was eased. The
second table holds four cases from a second reading of the plan, with the
shortest simulation run for each so far. Each row names the part that holds
its covering test. When that part lands, the row names the test or row and the
run that passed it. A case that fails stays in the table and in
``signoff/pending``. The third table holds what the first sizing found, the
fourth the findings F1 to F3 of the review of the landed tile, with the
redraw that answers them, the fifth what the first benches found, the sixth
the findings G1 to G5 of the review of the landed benches, and the last one
the findings H1 to H5 of the review of the landed size, bench and compare.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - A stored 1 was timed from its overshoot above VDD. When WWL returns to
       VDD, a written 1 is coupled up to 1.0 V to 1.2 V, and MW drains it back
       (1.36 nA at 1.15 V, fs). Measured from the peak, a 0.1 V loss took
       3.5 us at fs, and at ss a 0.15 V loss was never reached, so the
       measure failed. The single-leakage formula of ``size`` predicted 398 us
       where the cell held 49 us.
     - high
     - A 1 is lost below V1_min, counted from VDD. A 0 is lost above V0_max.
       ``size`` integrates ``C_SN dV / I_MW(V)`` from the level after release,
       using MW's real biases. It takes C_SN with MR's gate in hold (about
       0.28 fF, not 0.46 fF). A level still inside its bound at the end of the
       span prints the span as a lower bound.
     - Retention bench (benches/retention.sch): row retention at five
       corners with 40 samples each and row retention_nominal, both judged
       from the level after release with V1_min and V0_max, in
       ``signoff run signoff/gc2t.toml`` (the run named in the gc2t notes,
       section Benches). The worst is 16.1 ms at fs, sample 13. tret at fs
       against C_SN x loss / I from an operating point of the same extracted
       tile (``make crosscheck``, ratio 1.066). On the sizing side
       ``bugram size`` integrates from the level after release with MW's
       biases from the device tables, and tests/size.test holds that
       integral against C x 0.01 V / I read by hand from one point of a
       committed table slice (size-travel-hand, within 0.01 %, and
       size-travel-double, which must be 2 times off). Still to come:
       ``compare`` (*bench through CACE and ngspice, and compare*).
   * - R2
     - The falling RWL (MR's source) pulls SN down while MR conducts. A 1 at
       1.19 V reads with its gate at 0.87 V (MR 0.42 um) or 0.73 V (MR
       1.26 um). The wider MR is slower: RBL reaches 0.6 V in 2.7 ns against
       9.8 ns at ss. ``size`` took the gate at the stored level, so it would
       have favoured a wide MR.
     - high
     - ``size`` subtracts the RWL step ``Cgs(MR) x VDD / C_SN`` while MR
       conducts. A metal capacitor on SN becomes a sizing variable.
     - Read column bench (benches/read.sch): the SN of the selected weak 1
       at the sense time is printed as sn1_read_v, 0.546 V to 0.611 V over every
       corner and sample of the run named in the gc2t notes (section Read
       column), against V1_min of 0.85 V before the read. ``make crosscheck``
       holds the clamp and clamp current at tt against an operating point of
       the column with every SN held at its level during the read.
       ``bugram size`` integrates the RWL step over the fall of RWL with
       Cgs(MR) from the tables and lets the selected SN follow RBL.
       ``make -C sizing sizecheck`` (run by CI) holds its access, clamp,
       clamp current and RBL at the sense time at fs against read.sp with
       the same inputs (ratios 0.77 to 1.17 in the committed case),
       and tests/sizecheck.test fails a deck 1.51 times off and a halved
       clamp current. Still to come: ``compare`` (*bench through CACE and
       ngspice, and compare*).
   * - R3
     - The sense inverter runs below threshold at the clamp level. RBL clamps
       at 0.37 V to 0.46 V, so a pfet_01v8 pull-up sees 0.49 V to 0.53 V
       against a threshold of 0.66 V to 0.82 V. Access took 57 ns at ss. At
       sf, DOUT stopped at 0.375 V, so every 1 read as 0.
     - high
     - The pull-up is a pfet_01v8_lvt: 12 ns at ss and 2.5 ns at sf at
       1.26/0.35 um in a review deck. ``size`` takes the buffer delay from the
       tables at each corner's clamp level. The sense inverter as drawn
       (3.36/0.35 um over 0.42/1.2 um) lies off the table grid, so
       ``size`` takes its trip from ``make -C sizing sensemc`` and its
       access ends at the trip, without the inverter's own delay.
     - Row read_access at ss and the nominal access at every corner
       (*gc16x16 macro*, with the buffer drawn in *macro periphery*).
   * - R4
     - read_w_third cannot fail the 40 ns access row. Every MR shrinks
       together, so the clamp ratio stays the same and access only grows
       about three times (4.2 ns to 12 ns at ss). Only a nominal access
       between 13 ns and 40 ns would be caught. A third of 0.42 um has no
       model, and a crash is no catch.
     - high
     - The fault points at the project's row access_datasheet. That row holds
       access at every corner to the datasheet's promise, which is at most 1.5
       times the worst signed-off access. The fault also needs MR of at least
       1.26 um. MR is never widened for it. While MR is narrower, the fault
       stays a listed miss with that reason.
     - The read_w_third ``[[fault]]`` of gc16x16 and row access_datasheet
       (*gc16x16 macro*). The MR width is a size constraint. *gc2t tile*
       does not change it.
   * - R5
     - A 0 reads as 1 when RSEL stays high. A 0 that has risen to 0.4 V lets
       MR conduct: RBL settled at 0.57 V, and DOUT flipped after 73 ns at ff
       and 367 ns at tt. A slow controller may hold RSEL for microseconds.
     - medium
     - The datasheet, Liberty and the Verilog model give a longest read
       window, after which DOUT is x. The pattern bench samples DOUT at the
       sense time and at the end of that window.
     - For the cell, row read_errors of the read column bench
       (benches/read.sch), which samples DOUT at the sense time and at the
       end of the 100 ns read window with a high 0 among 1s and among 0s, at
       five corners with 40 samples: no error in the run named in the gc2t
       notes. Still to come: the pattern rows of gc16x16 (*gc16x16 macro*)
       and the read window in the datasheet, Liberty and Verilog (*views*).
   * - R6
     - ``compare`` flags retention on the clean copy. ``size`` shifted Vt by
       3 sigma, but the bench reports the worst of 40 samples (about
       2.25 sigma). The clean gap therefore sat near 1.4 to 1.6 and crossed
       1.5 for about half of all seeds, so the size faults' tests would fail
       on the clean copy. Also, dropping W moves the leakage only 1.19 times
       at W = 0.84 um.
     - medium
     - ``size`` prints a nominal prediction and the expected worst of the
       bench's sample count. ``compare`` holds nominal against nominal at each
       corner, and the expected worst against the worst sample. Both size
       faults run on a fixed case in ``tests/cases`` with MW at 0.42 um: no
       flag without the patch, a flag with it.
     - ``bugram size`` prints and writes a nominal prediction and the
       expected worst of ``-samples`` (40 by default), with Vt moved by the
       expected largest of that many normal draws, 2.16 sigma for 40
       (tests/size.test, size-expected-2 and size-expected-40). The design
       file also holds size's worst corner of each figure (size-corners-*).
       ``bugram compare`` sets nominal beside nominal at each corner, the
       worst corner beside the worst nominal run and the expected worst
       beside the worst sample, with its own worst pick (tests/compare.test:
       compare-flag-limits, compare-pick-*, compare-pick-own, compare-table).
       The [[fault]] entries size_drops_w and size_min_max run
       tests/size_fault.tcl on the fixed case tests/cases/compare/fault
       (MW 0.42/0.25 um and bench results of the same sizes), which fails
       when compare flags a retention line.
   * - R7
     - The macro benches would exceed CI's 60 minutes. 256 cells and 80
       driver transistors ran at 0.32 s per simulated ns before parasitics.
       That is 5 to 9 minutes for a 16-cycle run, and 40 to 60 minutes on 2
       cores for ten pattern runs and 40 mismatch access runs. A second claim,
       4.9 s of model loading per run, did not hold: 40 samples at fs took 19 s
       of CPU.
     - high
     - The macro's mismatch row is dropped, because the cells carry 40 samples
       at every corner. Macro benches start from ``.ic`` states with cycles of
       about 30 ns. Each bench gets a budget in simulated ns, measured first.
       ``.ci/run`` prints every step's time.
     - Bench budgets and the step times of ``.ci/run`` (*gc16x16 macro*).
   * - R8
     - The VNEG search ends exactly at the stress bound. At VNEG = -1.05 V,
       writing a 1 over a 1 put exactly 1.950 V between WWL and SN at ff with
       ideal edges. A real driver overshoots.
     - medium
     - The VNEG search stops at -0.95 V.
     - Stress row of gc2t on the write bench (benches/write.sch), which
       covers every terminal pair of the eight devices of the tile and
       writes a 1 over a 1: 1.700 V at every corner at VNEG = -0.8 V, in the
       run named in the gc2t notes. The VNEG search of ``bugram size``
       runs from -0.30 V to -0.95 V (tests/size.test, size-vneg-range). Still
       to come: the stress row of gc16x16 (*gc16x16 macro*).
   * - R9
     - Liberty's slow view is not the slowest read. The slowest read is at fs,
       30 % to 110 % slower than at ss.
     - low
     - Liberty is characterised at all five corners, and the datasheet names
       the slowest.
     - One Liberty arc against a fresh ngspice run at fs (*views*).
   * - R10
     - Retention power cannot reach 10 pW/bit with every cell at 1. A read
       draws the clamp current, about 72 fJ per bit for 5 ns of RWL low, so
       refreshing every millisecond costs about 80 pW/bit.
     - low (stretch)
     - No fix to the row, which is a stretch row and gates nothing. The study
       ends RWL at the sense time and uses hvt devices in the periphery that
       is off in hold. It reports the figure with every cell at 1 and with
       half at 1.
     - Stretch row retention_power (*stretch studies*).
   * - check
     - MW leakage at fs over 40 signoff samples (0.42/0.15 um, VGS 0, 0.9 V
       across) ran from 56 fA to 1.8 pA, 7.4 times the nominal 245 fA.
     - none (a check)
     - None needed. The mismatch row of retention, not the nominal one, sets
       the cell.
     - Retention row with 40 samples at every corner (benches/retention.sch,
       in the run named in the gc2t notes).

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 5 30 30 20 10

   * - ID
     - Case
     - Suggested check
     - Status
     - Result
   * - C1
     - A risen 0 in a column of 0s can read as 1. At sf, the selected cell is
       at V0_max and the other 15 cells are at 0, so nothing holds RBL up. RBL
       may fall through the buffer trip before the sense time or before the
       end of the read window.
     - A project row that counts DOUT errors with the selected cell at V0_max
       and the other 15 at 0, at every corner. It sets the trip point and the
       read window.
     - built for gc2t (read column bench); not built yet: *gc16x16 macro*
     - Passes. Rows read_errors and read_errors_nominal count DOUT errors
       with the selected cell at V0_max and the other 15 at 0 (column 3 of
       benches/read.sch), at the sense time and at the end of the 100 ns
       window, at five corners with 40 samples: none in the run named in the
       gc2t notes. RBL of that column fell to 0.884 V at the lowest (sf, sample 6),
       against a sense trip of 0.548 V to 0.823 V. The trip point and the
       window are set in the gc2t notes, section Read column. Before, in a
       scratch column at sf (trip 0.72 V), RBL crossed the trip 1.84 us after
       the RWL edge, and 485 ns for the fastest of 40 samples.
   * - C2
     - WSEL high with WE low writes 0 into the whole row. WBL is at VSS
       whenever WE is low, while WWL may still be at VNEG.
     - Gate each WWL with WE, and hold the data on WBL until WWL is back at
       VDD. The pattern bench ends writes with WE first, and with both
       together.
     - not built yet: *macro periphery*, *gc16x16 macro*, *views*
     - Not run: the macro periphery is not drawn. Listed as
       ``bugram:gc16x16:write_gating``.
   * - C3
     - The macro's promised T_RET ignores mismatch among its 256 cells.
       hold.tret_us has no samples, and the worst of 40 gc2t samples still
       overstates the worst of 256 cells.
     - Fit the log retention of the gc2t samples at the worst corner. Set
       T_RET at its low tail for 256 cells at a stated yield, and never above
       the macro's hold figure.
     - not built yet: *gc2t benches and rows*, *views*
     - Not run: the benches and views are not built. Listed as
       ``bugram:views:t_ret_256``.
   * - C4
     - Retention can start from a deeper 0 than the promised write pulse
       leaves. The final level is taken after a 200 ns pulse, but a user's
       pulse may last only t90.
     - One design value for the shortest write pulse, promised in the
       datasheet and Liberty. Retention, hold and pattern start from the
       levels that this pulse leaves at each corner, written over the
       opposite value.
     - built for gc2t; not built yet: *views*, *gc16x16 macro*
     - t_write_ns = 30 in designs/gc2t.tcl. The retention and hold benches
       write the opposite value with 200 ns and then the data with this
       pulse. sizing/pulse.sh ran the retention bench at sf with 40 samples
       for pulses of 20 ns to 50 ns: at 20 ns two samples sat above V0_max
       after the partner's step, at 30 ns the worst sat 18 mV below it with
       21.7 ms of retention. The promise in the datasheet and Liberty and
       the macro's pattern bench stay listed as
       ``bugram:gc2t:write_pulse``.

.. list-table:: Findings of the first sizing
   :header-rows: 1
   :widths: 5 40 25 30

   * - ID
     - Finding (scratch decks of the sizing in the gc2t notes)
     - Consequence
     - Part that acts on it
   * - S1
     - RBL of a 1 clamps at 0.51 V to 0.54 V, and a pfet_01v8_lvt 1.26/0.35 um
       over an nfet_01v8 trips at 0.51 V to 0.55 V at sf.
     - An inverter sense buffer is marginal at sf. A metal capacitor on SN
       lowers the clamp (about 0.45 V with 1 fF).
     - *device tables and size -topo 2T* (metal capacitor), *macro
       periphery* (buffer trip)
   * - S2
     - The step at release is 0.25 V to 0.27 V for a 1 and depends on the WWL
       edge (1.28 V with a 50 ps edge, 1.06 V with 1 ns at tt). The plan's
       Cgd (VDD - VNEG) / C_SN gives 0.07 V. For a 0 it gives 0.074 V against
       0.087 V to 0.120 V.
     - ``size`` cannot take the level of a fresh 1 from the equation, and the
       benches must use the row driver's edge.
     - *device tables and size -topo 2T*, *gc2t benches and rows*
   * - S3
     - The RWL step on a 1 at 0.85 V is 0.26 V at tt, because MR conducts
       only over the last 0.3 V of the RWL swing.
     - The full inversion Cgs overstates the step.
     - *device tables and size -topo 2T*
   * - S4
     - pfet_01v8_hvt 0.42/0.5 um at ss has a threshold of 0.41 V and leaks
       17 pA (model bin 45).
     - Tables and ``size`` must not interpolate across that bin.
     - *device tables and size -topo 2T*
   * - S5
     - MW leakage is not proportional to W: at fs and L = 0.15 um, W = 0.84 um
       leaks 107 fA against 245 fA at 0.42 um.
     - The W factor of ``size`` must come from the table at that W.
     - *device tables and size -topo 2T*
   * - S6
     - In this ngspice only ``.option seed=N`` repeats a mismatch draw;
       ``setseed`` and ``rndseed`` did not.
     - Benches fix their seeds with ``.option seed``.
     - *gc2t benches and rows*
   * - S7
     - About 0.8 fA of the 1.5 fA leakage floor of a 0 is gmin (1e-15 S)
       itself.
     - Retention of a 0 at tt, ss and sf is partly set by the simulator.
     - *gc2t benches and rows*

.. list-table:: Findings of the review of the landed tile
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - F1
     - The two cells of a column couple through their storage nodes across
       the shared RBL edge (68 aF extracted). The partner transient
       (``make -C sizing partner``) on the tile of commit 736bda2 gave a step
       of 57.9 mV to 64.2 mV on a stored 1 when the partner was rewritten
       from 1 to 0, and 69.2 mV to 71.2 mV on a stored 0 for 0 to 1.
     - high
     - MR's gate keeps a partner gap of 0.29 um from the shared edge, the SN
       pad hangs from the WWL spacing and keeps a pad gap of 0.36 um, and
       MR's gate ends at poly.8 past its diffusion. An n-tap on the shared
       edge under MW carries a VDD strip of li between the two pads. MR
       shorter than 0.22 um is refused, because its pad would fall inside
       the pad gap. The extracted coupling is 13.8 aF, and the partner step
       is 10.9 mV to 12.3 mV on a 1 and 13.9 mV to 14.4 mV on a 0 at the
       edge (9.1 mV to 14.4 mV after the pulse), against 13.5 mV to 14.6 mV
       from the coupling table, in the run of commit 2464250.
     - ``make coupling``, whose partner transient fails above 20 mV at any
       corner and runs in CI, the fault shield_dropped of
       ``signoff/gc2t.toml`` (the shield's li left out, 31.4 aF to the
       partner), which it must catch, and the pad gap cases of the floorplan
       tests. The retention bench (benches/retention.sch) rewrites the
       partner 0 to 1 after a stored 0 and 1 to 0 after a stored 1, and
       the hold bench writes the partner row with both data. The read
       column bench (benches/read.sch) rewrites the partner 1 to 0 before
       reading a weak 1 and 0 to 1 before reading a high 0, just before the
       read.
   * - F2
     - The sense time was chosen on a bit line with no sense buffer. With
       3 fF of buffer input and precharge drain on the extracted column, the
       worst of 40 samples at fs separated by 180 mV at 10 ns.
     - high
     - None in the tile. The read column bench carries the macro's bit-line
       load, and the sense time and design values are chosen on it. The
       sizing decks repeat the case on the redrawn tile (``make sizing``,
       target alt, run fs_load3f_mc): the worst of 40 at fs separates by
       191 mV at 10 ns and 257 mV at 15 ns. The partner gap of F1 lengthens
       MR's drain, so the shared RBL diffusion of a pair grows from
       0.118 um2 to 0.244 um2, and RBL carries 11.3 fF in precharge.
     - Read column bench (benches/read.sch), whose RBL carries the
       extracted wiring of 16 rows, the precharge cell and the sense
       inverter: row separation at five corners and 40 samples and row
       separation_nominal. In the run named in the gc2t notes the worst is
       262 mV (fs, sample 15), at the sense time of 30 ns chosen on that bench.
   * - F3
     - p-tap implant and n-well overhang made the tile's GDS box 4.15 x
       3.685 um against a 3.9 x 3.545 um pitch, and the LEF said SIZE 3.900
       BY 3.590 with ORIGIN 0 0.045.
     - low
     - The n-well encloses MW inside each cell (a margin of difftap.8 above
       MW), the p-taps stand half a diffusion space inside the tile's sides,
       and the tap row is tall enough to hold the p-tap implant. The LEF is
       written with pins on their top metal, so that no li reached only
       through the well becomes a pin. ``signoff run signoff/gc2t.toml`` on
       commit b0e6b3e measured gc2t_tile.area_um2 = 15.581, which is the
       pitch of 3.9 x 3.995 um.
     - The tile tests tile-lef-size, tile-gds-box and tile-array-lef-size,
       and gc2t_array (2 x 2 tiles at their pitch) in the library of
       ``signoff/gc2t.toml``, whose drc and lvs judge abutment on every run.

.. list-table:: Findings of the first benches
   :header-rows: 1
   :widths: 5 40 25 30

   * - ID
     - Finding (benches in benches/, runs named in the gc2t notes, section
       Benches)
     - Consequence
     - Part that acts on it
   * - B1
     - ngspice's default charge tolerance (chgtol, 10 fC) is ten times the
       charge on SN. With it the hold bench left a fresh 1 30 mV low at
       0.1 ns and at 1 ns steps, against 0.02 ns steps. The partner deck of
       the coupling section needed 0.02 ns steps for the same reason.
     - Every bench sets ``chgtol=1e-18``. Then 1 ns steps agree with
       0.02 ns steps within 0.3 mV and run about 17 times faster.
     - All benches. The partner deck still runs with 0.02 ns steps.
   * - B2
     - In gc2t_array RBL1 and RBL2 couple by 0.48 fF across the side of the
       tile, against 10 aF between the two RBLs inside a tile. In the hold
       bench a column reading a 0 beside a falling 1 across that side
       drooped to 0.80 V to 0.83 V, while the others stayed near 0.93 V.
       Over 16 rows that is about 1.9 fF beside the 11.3 fF of RBL.
     - A read of a 0 beside a read of a 1 may lose separation in the macro.
       The read column bench holds one column and cannot show it.
     - The read column bench is now built from gc2t_array and reads a high
       0 among 0s beside a weak 1 among 0s across the tile side (G3), and
       the listed row ``bugram:gc2t:rbl_neighbour`` is closed. The access
       bench of *gc16x16 macro* must read a high 0 among 0s beside a strong
       1 across the tile side, which droops further than beside the weak 1
       (gc2t notes, section Read column).
   * - B3
     - A precharge device that never turns off is not caught by the hold
       bench. RBL of a 1 still falls to 0.35 V, so every read counts.
     - The hold rows only judge SN. A stuck precharge is a fault of the
       periphery.
     - *macro periphery* and the access bench of *gc16x16 macro*.
   * - B4
     - The trip of an inverter sense buffer moves against the clamp. At sf
       the other 15 cells hold RBL up, while the inverter's fast NMOS pulls
       its trip down to 0.548 V. With 0.2 ns WWL edges the clamp at sf was
       537 mV to 593 mV over 40 samples, and 23 of 40 samples read a weak 1
       as 0 (sizing/edge.sh on commit 063bf6e).
     - A WWL release edge of 0.8 ns (design value wwl_edge_ns) lowers the
       fresh 1 of the other cells to about 1.07 V and the clamp at sf to
       457 mV to 514 mV. The lower 1 leaves hold_1 9.8 mV at ff.
     - *macro periphery* (the row driver's edge, listed as
       ``bugram:gc16x16:wwl_edge``). The edge is now 1.0 ns and the sense
       inverter a new one (G1, G2).
   * - B5
     - The current of an ideal RWL source rings from step to step after its
       edge under trapezoidal integration (0.29 uA and 0.014 uA alternately
       at fs, against 0.15 uA of drain current).
     - The read bench takes the clamp current as the mean of the last 10 ns
       of the window.
     - The read bench.
   * - B6
     - At fs, 85 C and 0.7 V the sense inverter's two series NMOS cannot
       pull DOUT below 0.68 V with RBL at VDD, so every 0 reads as 1
       (reports/gc2t/crossings.md).
     - gc2t has no row at 0.7 V. Listed as
       ``bugram:gc2t:crossing_fs_85c_0v7``. With the sense inverter of G1
       it still fails there, and a high 0 among 0s also reads as 1 at ff,
       85 C and 0.7 V (``bugram:gc2t:crossing_ff_85c_0v7``, crossings
       report of commit 8503405).
     - *macro periphery* (the sense inverter) and the 0.7 V stretch rows of
       *gc16x16 macro*.

.. list-table:: Findings of the review of the landed benches
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Finding (section "Review of the landed gc2t benches" of the design
       review)
     - Fix
     - Covered by
   * - G1
     - Mismatch in the sense inverter read a 0 as 1 at fs. Its two series
       nfet_01v8 0.42/0.15 um had a threshold of 0.887 V mean and 55 mV
       sigma at fs, and in a fresh draw of 240 samples at fs samples 137
       and 225 read a 0 as 1. The trip ran from 0.548 V (sf) to 0.823 V
       (fs) with 25 mV sigma.
     - The pull-down is one nfet_01v8 0.42/1.2 um under a pfet_01v8_lvt
       3.36/0.35 um, chosen on a DC Monte Carlo deck of the buffer alone
       (``make -C sizing sensemc``). Its trip runs from 0.561 V (sf) to
       0.772 V (fs) with 6.4 mV to 6.5 mV of sigma, inside the RBL window
       of the read column at every corner. V1_min and the sense time moved with
       it (see G5).
     - Rows read_errors and separation (40 samples at every corner) and
       the sense bench rows sense_window_tt to sense_window_fs in the
       sign-off run of commit 61234c7. Fresh
       draws of 240 samples at fs and sf (``signoff sim signoff/gc2t.toml
       read --samples 240`` on commit cccf1c8): no wrong read, worst
       separation 227.1 mV at fs (sample 39) and 269.3 mV at sf (sample
       59), weakest DOUT of a 1 0.818 V (sf) and highest DOUT of a 0
       0.074 V (fs).
   * - G2
     - ``tran 1n`` took the 0.8 ns WWL release in one step, which left a
       fresh 1 7 mV low and flattered the read at sf.
     - Every edge of every bench source carries eight breakpoints
       (``::bugram::pwl``). The edge sweep ran again on the resolved
       benches and the WWL edge became 1.0 ns.
     - tests/edges.test (every bench netlist, with planted cases of an edge
       with seven points and a pulse source that must fail);
       ``sizing/sweep.sh`` on commit 4127ef5, in the gc2t notes.
   * - G3
     - The read bench wrote its 14 background rows in one pulse, so no
       background 1 saw a later rewrite of its partner, and a stack of
       single tiles had no tap-row neighbour and no RBL neighbour across
       the tile side.
     - The read column is four extracted gc2t_array instances. The even
       background rows are written before the odd ones, each over the
       opposite value, and the high 0 among 0s sits across the tile side
       from the weak 1 among 0s, whose RBL falls to VSS. That 0 droops to
       0.787 V at sf.
     - Rows separation and read_errors in the sign-off run of commit
       61234c7. The tap-row coupling between two stacked arrays (rows 3
       and 4) is not in the bench.
   * - G4
     - An ideal RWL source hid the read driver's budget. 20 mV on the
       selected RWL dropped fs sample 15 to 195.8 mV of separation.
     - RWL of the read row goes through 16 times r_rwl_ohm (100 Ohm, a
       design value that the macro's RWL driver must meet). The highest
       RWL level at the sense time is 3.3 mV (sf).
     - Rows separation and read_errors in the sign-off run of commit
       61234c7. The driver itself is listed as
       ``bugram:gc16x16:rwl_driver``.
   * - G5
     - hold_1 was read about 30 ns after row 0 was written. Read after a
       100 us hold it was -13.2 mV at ff and -22.5 mV at fs at V1_min =
       0.85 V (``sizing/sweep.sh`` on commit 4127ef5). The read crosscheck
       at tt passed a doubled bit-line load and a tripled sense time.
     - The hold bench holds row 0 for 100 us before rows 1 to 3 are written
       and read, and then reads row 0 through the sense inverters. V1_min
       came down to 0.82 V and the sense time went to 60 ns, where the
       weak 1 among 0s at fs separates by 227 mV. The read crosscheck runs
       at fs nominal against the time that the weak 1 among 0s needs to
       pull its RBL to the bench's level, integrated from C_RBL(V) and
       I(V) of the same extracted column.
     - Rows hold_1 (7.5 mV at fs) and hold_0 in the sign-off run of
       commit 61234c7. Under mismatch 21 of 40 samples at fs dip below
       V1_min (row hold_1_samples, open in ``signoff/pending``). ``make
       crosscheck`` (ratio 1.018), with the cases read_fs_double_load
       (ratio 2.04) and read_fs_sense_tripled (ratio 0.34) that must fail
       in tests/crosscheck.test.

.. list-table:: Findings of the review of the landed size, bench and compare
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Finding (section "Review of the landed size, bench and compare" of the
       design review)
     - Fix
     - Covered by
   * - H1
     - size checked no read access, no clamp against the sense trip and no
       bitcell area. ``-tret 1m`` printed an access of never at sf,
       ``-rows 64`` an expected worst access of 46.3 ns at ss,
       ``-objective retention`` 7.614 um2 a bit, and the clamp of the
       ``-tret 1m`` cell was 20 mV above its read bench.
     - Every objective searches within the access at ss (40 ns, expected
       worst, for -rows), the clamp at least clamp_margin_mv (20 mV, a
       design value) below the sense trip at every corner, and the area
       within 6 um2. A figure of never breaks its limit. A call that no
       candidate meets names every limit that the closest one breaks. The
       clamp error was two errors of opposite sign: the unselected 1s did
       not follow RBL down (they dip 77 mV to 86 mV in the bench) and the
       fresh 1 came out 0.1 V low. Both are mended, and the clamp of size
       lies 10 mV to 17 mV above the read bench at tt and sf on the
       committed cell and on the former ``-tret 1m`` pick (gc2t notes,
       section bugram size).
     - tests/size.test: size-breaks-access_past (40.01 ns), -access_never,
       -clamp_past (1 mV above the bound at sf), -clamp_trip, -clamp_fs_past,
       size-area-past (6.01 um2), the cases at each limit, size-closest-*.
       The four calls of the finding, run once on commit 48a40d8 and
       listed in the gc2t notes; ``sizing/sized.sh "0.42 0.35 0.42 0.25
       -0.95" -tret 1m`` on the same commit for the bench of the former
       ``-tret 1m`` pick.
   * - H2
     - compare exited 1 on a design holding never ("not a number") or one
       that lacked a corner ("predicts nothing at tt"), and bench exited 1
       with it after writing its results.
     - compare reads never as infinite and flags it against a finite figure
       on either side, names every corner or figure that only one side
       holds in a line under the table, and exits 0 whatever it flags. bench
       prints an error of compare in one line and keeps its own status.
     - tests/compare.test: compare-never, compare-never-worst,
       compare-ratio-never, compare-fewer-corners, compare-shell-never,
       compare-shell-fewer-corners; tests/bench.test: bench-run-compare-error,
       bench-run-compare-flags.
   * - H3
     - The plain ngspice path judged no limit: hold at fs sample 3 printed
       margin1_mv -8.82 mV and bench exited 0 without a word.
     - One set of limits, the datasheet's, is judged on the records of both
       paths and every figure beyond its limit is printed in the same line.
       On the CACE path a line is added where CACE's own verdicts differ.
     - tests/bench.test: bench-judge-minimum, -maximum, -kind,
       bench-verdicts-plain, -cace, -differ, bench-run-plain, -cace;
       tests/cace.test: cace-path-beyond, cace-path-differ. The full call
       of reports/gc2t/bench.md (commit e687836) printed 13 samples of
       hold.margin1_mv at fs below 0, the open row hold_1_samples, and no
       difference from CACE's verdicts.
   * - H4
     - ``-vdd 0.8`` predicted with the sense trip and bit-line load measured
       at 0.9 V, and ``-vdd 1.0`` said "none of 0 drawable sizes" when every
       candidate left the table grid in VBS.
     - size refuses a supply at which the periphery was not measured,
       naming 0.9 V. A candidate that leaves the grid is counted, and the
       first is named with the bias that left it, in the report and in the
       error of a call that nothing meets.
     - tests/size.test: size-supply-low, size-supply-high,
       size-supply-measured, size-closest-off-grid, size-travel-off-slice.
   * - H5
     - The design file carried neither -tret nor -rows, so a design sized
       for a 10 us hold was benched at 100 us and one sized for 64 rows on
       the 16-row column.
     - The design file carries t_hold_us and rows. The hold bench holds row
       0 for t_hold_us. bench and compare refuse a design whose rows differ
       from the 16 of the read column, with one line and exit status 1.
     - tests/design.test: design-hold_*, design-rows_*;
       tests/benches.test: benches-hold-time, benches-hold-time-case (a
       design of 10 us); tests/size.test:
       size-write-load (-tret 10u -rows 32); tests/bench.test:
       bench-run-rows; tests/compare.test: compare-rows, compare-shell-rows.
