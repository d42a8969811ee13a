# gc2t size call

The CI figures come from `tests/size_call.sh` (`make size`) in the CI run of commit 4390c0d on a clean clone, with `.ci/run` held to two cores by `taskset -c 0,1`, an empty HOME and nothing else running on the machine (doc/ci.md).

| step | time |
|---|---|
| the ten device tables (pfet_01v8_hvt and nfet_01v8_lvt at tt, ss, ff, sf, fs, two at once) | 121 s to 148 s each |
| the call, tables included | 764 s |
| whole `make size` step, with the five refused calls | 777 s |

The call was

    bugram size -topo 2T -mw pfet_01v8_hvt -mr nfet_01v8_lvt -vdd 0.9 -rows 16 -tret 100u

and it wrote designs/gc2t.tcl as committed (MW 0.42/0.25 um, MR 0.42/0.25 um, VNEG -0.8 V, 3.895 um2 a bit), after trying 73 candidates. On existing tables the same call answered in 36 s on one idle core of the same machine (commit 09d1b9f). The other calls of finding H1, run once on commit 48a40d8 on one core each while other calls ran beside them, took 132 s (`-v1min 0.75`), 184 s (`-tret 1m`, refused), 201 s (`-rows 64`, refused) and 1378 s (`-objective retention`, 3861 candidates). `-objective access` took 1281 s on commit a88bbba with one core of its own and picked MW 1.26/0.18 um, MR 0.42/0.35 um and VNEG -0.7 V at 5.657 um2 a bit, with an expected worst access of 9.28 ns at ss.
