# gc2t size call

The figures come from `tests/size_call.sh` (`make size`) in the CI run of commit b5cbd74 on a clean clone, with `.ci/run` held to two cores by `taskset -c 2,3` and an empty HOME. Another CI run held to two other cores and a helper running ngspice shared the machine, so the times are those of a loaded host.

| step | time |
|---|---|
| first call, making the ten device tables (pfet_01v8_hvt and nfet_01v8_lvt at tt, ss, ff, sf, fs, two at once) and answering | 267 s |
| second call on the existing tables | 7 s |
| whole `make size` step, with the four refused calls | 282 s |

The call was

    bugram size -topo 2T -mw pfet_01v8_hvt -mr nfet_01v8_lvt -vdd 0.9 -rows 16 -tret 100u

and it wrote designs/gc2t.tcl as committed (MW 0.42/0.25 um, MR 0.42/0.25 um, VNEG -0.8 V, 3.895 um2 a bit). On the same host a table takes 66 s to 92 s of one core when eight are made at once. `-objective retention` tries every candidate and took 6 min 48 s on one core, and `-objective access -corners fs,ss` took 3 min 24 s.
