# Written by bugram size -topo 2T -mw pfet_01v8_hvt -mr nfet_01v8_lvt -vdd 0.9 -rows 16 -tret 100u -objective area -corners tt ss ff sf fs -samples 40 -v1min 0.82 -v0max 0.35 -tsense 60n
design gc2t {
    topo        2T
    kit         sky130
    mw          pfet_01v8_hvt
    mw_w        0.42
    mw_l        0.25
    mr          nfet_01v8_lvt
    mr_w        0.42
    mr_l        0.25
    vdd         0.9
    vneg        -0.8
    t_write_ns  30
    wwl_edge_ns 1.0
    v1_min      0.82
    v0_max      0.35
    t_sense_ns  60
    t_window_ns 100
    pre_w       0.42
    pre_l       0.15
    sense_p_w   3.36
    sense_p_l   0.35
    sense_n_w   0.42
    sense_n_l   1.2
    r_rwl_ohm   100
    predicted {
        samples  {40}
        area_um2 {3.8951}
        tt       {zero_v 0.1707 one_v 1.025 stress_v 1.7 retention_us {1.504e+05 1.053e+05} t90_ns {4.671 6.871} sep_mv {409.4 383.3} tacc_ns {5.489 11.46} vclamp_mv {490.4 516.1} iclamp_ua {0.6988 0.3345} margin1_mv {44.76 41.9} margin0_mv {165.8 165.8}}
        ss       {zero_v 0.2072 one_v 1.051 stress_v 1.7 retention_us {1.296e+05 1.157e+05} t90_ns {8.569 14.6} sep_mv {405.7 379.4} tacc_ns {12.53 28.03} vclamp_mv {494.2 520.4} iclamp_ua {0.3473 0.156} margin1_mv {74.8 73.3} margin0_mv {129.3 129.3}}
        ff       {zero_v 0.1691 one_v 1.029 stress_v 1.7 retention_us {1.103e+05 5.328e+04} t90_ns {2.232 3.649} sep_mv {385 360.8} tacc_ns {2.57 4.923} vclamp_mv {514.4 537.5} iclamp_ua {1.341 0.6975} margin1_mv {34.35 21.82} margin0_mv {167.3 167.3}}
        sf       {zero_v 0.2445 one_v 1.021 stress_v 1.7 retention_us {9.631e+04 9.313e+04} t90_ns {17.56 19.5} sep_mv {381.6 358.8} tacc_ns {2.994 5.548} vclamp_mv {516.8 536.9} iclamp_ua {1.969 1.108} margin1_mv {34.12 33.88} margin0_mv {92.16 92.16}}
        fs       {zero_v 0.1568 one_v 1.031 stress_v 1.7 retention_us {4.28e+04 1.6e+04} t90_ns {1.213 1.708} sep_mv {427.2 283.7} tacc_ns {11.04 25.89} vclamp_mv {472.8 610} iclamp_ua {0.1913 0.08744} margin1_mv {29.43 6.617} margin0_mv {179.5 179.5}}
    }
}
