Written by `bugram bench gc2t -corners {tt ss ff sf fs} -mc 40 -seed 11` (tcl/bugram/bench.tcl) at commit e687836.

# gc2t bench results

The benches ran through CACE from cace/gc2t.yaml, 41 runs a bench at each corner (nominal devices and 40 mismatch samples from seed 11), in 533 s with up to 8 runs at once on a machine of 8 cores. The kept figures of every run are in bench.csv.

| figure | tt | ss | ff | sf | fs | samples |
|---|---|---|---|---|---|---|
| retention.tret_us | 1.041e+05 | 8.503e+04 | 8.275e+04 | 5.649e+04 | 3.101e+04 | 1.04e+04 to 1.049e+05 |
| retention.lower_bound | 0 | 0 | 0 | 0 | 0 | 0 to 0 |
| retention.v0_release_v | 0.1839 | 0.2175 | 0.1781 | 0.254 | 0.1871 | 0.175 to 0.289 |
| retention.v1_release_v | 1.086 | 1.092 | 1.083 | 1.087 | 1.084 | 1.082 to 1.094 |
| write.t90_ns | 4.424 | 10.18 | 2.048 | 15.85 | 1.048 | 0.8171 to 18.58 |
| write.vstress_v | 1.7 | 1.7 | 1.7 | 1.7 | 1.7 | 1.7 to 1.7 |
| hold.margin1_mv | 42.83 | 60.53 | 16.83 | 40.82 | 7.546 | -12.51 to 64.55 |
| hold.margin0_mv | 135.4 | 101.4 | 142 | 64.47 | 134.1 | 36.42 to 142.6 |
| read.sep_mv | 333.3 | 363.8 | 317.9 | 301.2 | 389 | 271.9 to 417.6 |
| read.errors | 0 | 0 | 0 | 0 | 0 | 0 to 0 |
| read.access_ns | 7.866 | 19.23 | 3.458 | 5.827 | 13.55 | 2.216 to 31.46 |
| read.vclamp_mv | 471.9 | 463.5 | 483.9 | 493 | 455.8 | 432.4 to 510.2 |
| read.iclamp_ua | 0.4838 | 0.2944 | 0.9611 | 1.601 | 0.1742 | 0.1299 to 2.348 |
| sense.trip_v | 0.6643 | 0.6245 | 0.7067 | 0.5611 | 0.772 | 0.5487 to 0.7844 |

The corner columns hold the nominal runs, and the last column the least and greatest value over every mismatch sample of every corner.
