# Case of the bench tests: designs/gc2t.tcl with rows 64, which bench refuses.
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
    t_hold_us   100
    rows        64
    pre_w       0.42
    pre_l       0.15
    sense_p_w   3.36
    sense_p_l   0.35
    sense_n_w   0.42
    sense_n_l   1.2
    r_rwl_ohm   100
    clamp_margin_mv 20
    predicted {
        samples  {40}
        area_um2 {3.8951}
        tt       {zero_v 0.1707 one_v 1.025 stress_v 1.7 retention_us {1.3e+05 9.095e+04} t90_ns {4.671 6.871} sep_mv {385.5 362.4} tacc_ns {6.868 14.35} vclamp_mv {514.3 537.1} iclamp_ua {0.3525 0.1752} margin1_mv {45.12 42.26} margin0_mv {141.7 141.7}}
        ss       {zero_v 0.2072 one_v 1.051 stress_v 1.7 retention_us {1.069e+05 9.535e+04} t90_ns {8.569 14.6} sep_mv {382.1 345.3} tacc_ns {16.6 37.25} vclamp_mv {517.8 541.8} iclamp_ua {0.1688 0.0804} margin1_mv {75.1 73.61} margin0_mv {105.4 105.4}}
        ff       {zero_v 0.1691 one_v 1.029 stress_v 1.7 retention_us {9.53e+04 4.598e+04} t90_ns {2.232 3.649} sep_mv {363.9 342.1} tacc_ns {3.035 5.817} vclamp_mv {535.4 556.2} iclamp_ua {0.7424 0.3917} margin1_mv {34.72 22.19} margin0_mv {143.1 143.1}}
        sf       {zero_v 0.2445 one_v 1.021 stress_v 1.7 retention_us {7.233e+04 6.993e+04} t90_ns {17.56 19.5} sep_mv {364.5 343.2} tacc_ns {3.964 8.17} vclamp_mv {533.9 552.7} iclamp_ua {1.209 0.6932} margin1_mv {34.5 34.27} margin0_mv {68.3 68.3}}
        fs       {zero_v 0.1568 one_v 1.031 stress_v 1.7 retention_us {3.726e+04 1.393e+04} t90_ns {1.213 1.708} sep_mv {378.9 223} tacc_ns {12.81 30.05} vclamp_mv {520 670} iclamp_ua {0.08677 0.05549} margin1_mv {29.71 6.908} margin0_mv {155.3 155.3}}
        worst    {zero_v {sf 0.2445} one_v {sf 1.021} stress_v {tt 1.7} retention_us {fs 3.726e+04 fs 1.393e+04} t90_ns {sf 17.56 sf 19.5} sep_mv {ff 363.9 fs 223} tacc_ns {ss 16.6 ss 37.25} vclamp_mv {ff 535.4 fs 670} iclamp_ua {fs 0.08677 fs 0.05549} margin1_mv {fs 29.71 fs 6.908} margin0_mv {sf 68.3 sf 68.3}}
    }
}
