# CI time budget

CI (`.ci/run`, which calls `make test`) must end within 60 minutes on two cores, with every block signed off whole. Each step prints its time. We give gc2t 25 minutes, gc3t 10 and the macro gc16x16 with its periphery 25.

The measured column is the run of `.ci/run` on a clean clone of commit 4390c0d, held to two cores by `taskset -c 0,1`, with an empty HOME and nothing else running on the machine (an eight-core Xeon at 2.0 GHz). It ended green in 2157 s. The reference column is the CI run of commit b56851f on the host where the review of the landed size, bench and compare was made, on two cores of a loaded machine. There the device tables and the sign-off ran 1.5 to 1.8 times faster than here, with the same decks.

| step | what it runs | measured, s | reference, s | budget, min |
|---|---|---|---|---|
| tools, layout, netlist, cace | tool check, Magic generators, xschem netlists, CACE into build/cace-venv | 41 | | 1 |
| size | the ten device tables (121 s to 148 s each, two at once), the user's size call and five refused calls | 777 | 521 | 6 |
| unit | tcltest suites, 824 tests | 68 | | 2 |
| bench | the short bench call through CACE (30 runs) and five refused calls | 67 | 961, the full call | 2 |
| signoff-gc2t | `signoff run signoff/gc2t.toml`, spec 810 s and faults 314 s | 1126 | 617 | 12 |
| benchcheck, crosscheck, coupling, sizecheck | bench figures against the sign-off and the hand decks | 78 | | 2 |
| gc2t in all | | 2157 | 2219 | 25 |
| gc3t (planned) | `size -topo 3T` on its tables and the gc3t sign-off | | | 10 |
| gc16x16 and periphery (planned) | periphery sign-off, macro benches from .ic states, macro sign-off with faults | | | 25 |
| all blocks | | | | 60 |

The bench step now runs 30 runs where it ran the 1025 of the user's full call, which runs outside CI as `make benchmark` (reports/gc2t/bench.md, 533 s with eight runs at once).

On this host gc2t takes 36 minutes against its 25, so the blocks to come would not fit. The time goes to two steps that the bench change does not touch. The device tables spend about 90 % of each run in 4224 AC analyses, and cheaper table runs are planned with the size accuracy work. The sign-off spends its time in mismatch runs (read 205 runs of about 5 s, retention 210, sense 200 and hold 85 of about 3 s). On the reference host we estimate the same CI at about 23 minutes, its 2219 s less the 961 s of the full bench call and with about 100 s for the short one. That estimate was not run.
