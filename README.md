# bugram

bugram sizes, draws, simulates and signs off gain-cell eDRAM on the sky130A
PDK. It is a Tcl package that loads in tclsh, xschem and Magic, and the same
words run from a shell through `bin/bugram`.

The first block is gc2t, a hybrid 2T gain cell with a pfet_01v8_hvt write
device (MW) and an nfet_01v8_lvt read and storage device (MR). Its signed-off
unit is the tile `gc2t_tile`: two rows of two cells and a tap row, 4 bits in
3.9 x 3.995 um. The cell `gc2t_array` places 2 x 2 tiles at their pitch and is
signed off with the tile, so that DRC and LVS judge the tiles' abutment.
doc/gc2t.md describes the cell, its layout, its coupling, its first sizing and its benches. gc3t (a 3T cell) and gc16x16 (a 16 x 16 macro of gc2t cells) follow.

## Getting started

On a fresh machine with the tools below, draw and check gc2t:

    make signoff

Install CACE into build/cace-venv, then run the tests, every layout and
netlist from source, the user's size call, a short bench call and the
sign-off:

    make cace
    make test

`make test` is what CI runs (`.ci/run`). It prints the time of every step and
ends by printing `signoff/pending`, the list of items not built or not met yet.

The benches of gc2t are xschem schematics in benches/ (write, retention,
hold, read and sense). `make benches` netlists them into build/benches with the
design values of designs/gc2t.tcl, and `signoff run signoff/gc2t.toml` runs
them on the extracted tile and array at every corner of the specification,
retention and the read column with 40 mismatch samples at each. Every edge of
every bench source carries breakpoints (`::bugram::pwl`), and
tests/edges.test fails on a bench edge without them. The read column is four
extracted gc2t_array instances stacked to 16 rows and carries the column
periphery of the macro, the xschem cells xschem/rbl_precharge.sch and
xschem/sense_inv.sch, with the selected RWL driven through the row driver's
resistance. The gc2t run took 1126 s on two cores in the CI run of doc/ci.md, which gives the time of every CI step. After a sign-off run:

| command | does |
|---|---|
| `make crosscheck` | compares nominal retention at fs and t90 at ss of the run with a hand calculation on an operating point of the same extracted tile, and the sense time of the read column at fs with the time its weak 1 among 0s takes to pull RBL to the bench's level, integrated from C_RBL(V) and I(V) of the same extracted column, and fails outside a ratio of 1.5; CI runs it |
| `make report` | writes reports/gc2t/signoff.md, every bench figure at every corner and the worst sample, naming the run |

The sizing decks and the layout sweep run outside CI:

| command | does |
|---|---|
| `make sizing` | extracts the tile and runs every hand-sizing deck of sizing/ at the five corners (about 3 minutes on 3 cores); doc/gc2t.md names the target of each figure |
| `make coupling` | extracts the tile, prints the coupling table of SN and runs the partner transient, which fails above 20 mV at any corner; CI runs it |
| `make grid` | sign-off drc, lvs and lef of the tile and the array at the sixteen corners of the size grid, in a copy of the committed tree under build/grid |
| `sizing/pulse.sh` | the retention bench at sf with 40 samples for shortest write pulses of 20 ns to 50 ns, in a copy of the committed tree under build/pulse |
| `sizing/sweep.sh "KEY=VALUE ..." ...` | the read bench at sf and fs with 40 samples and the hold bench at ff, sf and fs for each setting of design values given (the WWL edge, V1_min, the sense time), in a copy of the committed tree under build/sweep |
| `sizing/sized.sh "MW_W MW_L MR_W MR_L VNEG" [size options]` | draws one size in a copy of the committed tree under build/sized with the figures that size predicts for it, and runs the nominal retention and read benches at tt and sf on its extraction, ending with compare |
| `sizing/crossings.sh` | the read and write benches once at ss (27 C) and at ff and fs (85 C), all at 0.7 V, writing reports/gc2t/crossings.md |
| `make -C sizing sense` | the trip of the sense inverter at the five corners |
| `make -C sizing senseload` | the load of the precharge device and the sense inverter on RBL at the five corners, which `bugram size` uses |
| `make -C sizing releasecheck` | after a sign-off run, the levels after release that `bugram size` predicts at fs (a 0 above VSS, the step of a 1 above VDD) against the sign-off's retention run at fs, failing outside a ratio of 1.25; CI runs it |
| `make -C sizing sizecheck` | the access, clamp, clamp current and RBL at the sense time of `bugram size` at fs against the hand column deck read.sp with the same inputs, failing outside a ratio of 1.5; needs the device tables and the extracted tile, and CI runs it |

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the package and its tests |
| Magic | layout generators, GDS and LEF |
| xschem | schematics and their netlists |
| ngspice | device tables, sizing decks, coupling table, partner transient and cross-checks in sizing/, the benches through signoff and through `bugram bench` |
| Python 3 with venv | CACE 2.13.0 from PyPI, in build/cace-venv |
| Netgen, KLayout | through signoff |
| sky130A under `$PDK_ROOT` | models, Magic and xschem set-up |
| `signoff` | DRC, LVS, extraction, LEF, specification rows, goals and faults |

`signoff` is the project's sign-off tool and the project needs it. bugram has
no DRC, LVS or extraction of its own: `bugram check` and `bugram pex` call
signoff and return its exit status. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

## Commands

| command | does |
|---|---|
| `bugram layout gc2t` | draws gc2t, gc2t_tile and gc2t_array into build/mag, build/gds and build/lef, inside a running Magic or through `magic -dnull` |
| `bugram check gc2t` | `signoff run signoff/gc2t.toml --only drc,lvs` |
| `bugram pex gc2t` | `signoff extract signoff/gc2t.toml` |
| `bugram size -topo 2T -mw pfet_01v8_hvt -mr nfet_01v8_lvt -vdd 0.9 -rows 16 -tret 100u` | sizes gc2t from device tables and prints the smallest cell that meets the limits with its predicted figures at every corner; `-write designs/gc2t.tcl` stores them with the call in the first line, `-tret` as the hold time t_hold_us and `-rows` as rows. Options `-objective area|retention|access`, `-corners`, `-samples`, `-v1min`, `-v0max`, `-tsense`, `-jobs` |
| `bugram bench gc2t -corners {tt ss ff sf fs} -mc 40 -seed 11` | the full call (`make benchmark`, outside CI) runs every gc2t bench on the extracted tile and array at each corner, nominal and with the given count of mismatch samples, writes reports/gc2t/bench.csv and bench.md, and ends with `compare`. It writes the CACE datasheet cace/gc2t.yaml and runs CACE. When CACE fails, it runs the same decks through plain ngspice and says why. Options `-jobs`, `-benches`, and `-path auto|cace|ngspice` to choose the path |
| `bugram compare gc2t` | sets each figure that `bugram size` predicted in designs/gc2t.tcl beside the simulated one in reports/gc2t/bench.csv, and flags every ratio beyond 1.5 either way. Options `-design FILE`, `-results FILE` |
| `bugram views` | not built yet, listed in signoff/pending |

The device tables are made on first use under build/tables, one ngspice run
per device and corner, as many at once as there are cores, with one progress
line per finished table (121 s to 148 s a table on one core in the CI run of
doc/ci.md). After that the size call answers in about 36 s on one core
(reports/gc2t/size.md).

Every objective of size searches within the same limits: retention of at
least -tret, t90 at ss, separation, stress and the hold margins of gc2t (that
of a 1 also as the expected worst sample at ff and fs), the
read access of a column of -rows rows at ss within 40 ns (the read_access row
of gc16x16), the clamp of a weak 1 at every corner at least clamp_margin_mv
(20 mV) below the sense trip of that corner, and the bitcell area within
6 um2. A figure of `never` breaks its limit. A call that no candidate meets
exits 1 with one line that counts the sizes breaking each kind of limit and
names every limit that the closest candidate breaks. The sense trip and the
bit-line load of the periphery were measured at 0.9 V only, so size refuses
any other `-vdd`. A candidate whose biases leave the device tables is counted
and the first one is named with the bias that left the grid. `-objective retention`
and `-objective access` try every candidate, 3861 of them, and took about 21 minutes each on one core (reports/gc2t/size.md). `make size` runs the call, fails when
designs/gc2t.tcl is not what it writes, and checks that the calls it must
refuse are refused. CI runs it.

### The compare table

compare prints one line for each figure at each simulated corner (the nominal
prediction against the nominal run), one line `worst corner` (the corner that
size picked as worst against the worst nominal run), and one line
`worst sample` (size's expected worst of `-samples` draws against the worst
mismatch sample of every corner). The ratio is predicted over simulated. A
ratio above 1.5 or below 1/1.5, or one that is negative or infinite, is
flagged, and the flagged lines are printed again under the table.

A figure written as `never` (size writes it for an infinite figure or one
above 1e12) is read as infinite on either side. Against a finite figure it is
flagged, and `never` against `never` gives a ratio of 1. A corner or figure
that only one side holds is named in a plain line under the table, with the
figures concerned. The worst lines of a figure are printed only when the
results hold every corner at which size predicted it, and the simulated worst
is then picked over those corners alone. compare gates nothing and exits 0
whatever it flags or lists. A missing or garbled design or results file gives
a one-line error and exit status 1, and so does a design sized for other rows
than the read column holds.

| prediction | bench figure |
|---|---|
| zero_v, one_v | retention.v0_release_v, v1_release_v |
| stress_v | write.vstress_v |
| retention_us | retention.tret_us |
| t90_ns | write.t90_ns |
| sep_mv, tacc_ns, vclamp_mv, iclamp_ua | read.sep_mv, access_ns, vclamp_mv, iclamp_ua |
| margin1_mv, margin0_mv | hold.margin1_mv, margin0_mv |

### The bench paths

CACE 2.13.0 comes from PyPI into build/cace-venv (`make cace`, which CI runs).
The plain ngspice path puts each run in its own folder under build/bench/gc2t
with one ngspice thread, runs as many at once as there are cores, and prints
one line per finished run. Mismatch sample k of `-seed S` uses the ngspice
seed 1000 S + k. Both paths empty their folders (build/bench/gc2t and
build/cace/gc2t) when they start, so only one bench call may run in a tree
at a time.

The records of both paths are judged against the datasheet's limits, which
come from the `[[spec]]` rows of signoff/gc2t.toml for each bench, corner and
kind of run (nominal devices or mismatch samples). Every figure beyond its
limit is printed in one line, such as
`bench: hold.margin1_mv at fs sample 3 is -8.82, below its minimum 0 (hold_1_samples)`.
Rows on a statistic of the samples, at other conditions or marked stretch are
printed once each as left to signoff. On the CACE path a parameter that CACE
did not run counts as a CACE failure, and one more line is printed when
CACE's Fail set differs from the judged one.

bench exits 1 when an option is refused, when a run gives no figures, when
CACE fails under `-path cace`, or when the design file was sized for other
rows than the 16 of the read column, which is refused before anything is
built. Figures beyond their limits leave the status at 0, because signoff
gates them, and so do the flags and errors of the closing compare. An error
of compare is printed in one line starting with `bench: `.

The full call runs 1025 ngspice runs and takes many minutes (533 s with eight
runs at once in the run that wrote reports/gc2t/bench.md), so it runs outside
CI as `make benchmark`. `make bench` (tests/bench_call.sh) is its short form,
which CI runs: `bugram bench gc2t -corners ss,fs -mc 2 -seed 11 -path cace`,
30 runs through the datasheet, the templates, CACE, the record reader and
compare, followed by the calls it must refuse. It puts the committed
datasheet and reports of the full call back afterwards. `make benchcheck`,
after a sign-off run, holds nominal retention at tt from both paths against
the sign-off's figure of the same deck within 0.5 %. CI runs both. In a shell, a
braced list such as `{tt ss ff sf fs}` is taken as one word, as in tclsh.

A bad block or option, or an unset `PDK_ROOT`, gives a one-line error and exit
status 1. In tclsh, `lappend auto_path tcl` and `package require bugram` give
the same `bugram` command. Magic started with the kit's magicrc loads it the
same way, and `xschem --rcfile xschem/xschemrc` loads it for the schematics,
whose device sizes come from designs/gc2t.tcl.

## Layout of the repository

| path | holds |
|---|---|
| bin/bugram | shell entry |
| tcl/bugram/ | the package, one file per command |
| tcl/bugram/kit/sky130.tcl | devices and logic rules under the kit's rule names |
| tcl/bugram/cells/ | Magic generators, one cell per file |
| designs/ | sizes and design values of each block, written by `bugram size` |
| tables/ | the ngspice control script of the device tables |
| xschem/ | schematics and symbols |
| benches/ | xschem benches, which are the signoff decks, and the report script |
| signoff/ | configurations, locked limits, pending list |
| doc/ | cell notes, the design review table and the CI time budget |
| reports/ | bench, sign-off and size reports, each naming the run that made it |
| cace/ | the CACE datasheet, written by `bugram bench` |
| tests/ | tcltest suites, cases, fixtures and fault patches |

Layouts, netlists and sign-off reports go under build/ and are not committed.
The locked limits in signoff/ are copies of the specification and are never
edited here.
