# Written by bugram size -topo 2T -mw pfet_01v8_hvt -mr nfet_01v8_lvt -vdd 0.9 -rows 16 -tret 100u -objective area -corners tt,ss,ff,sf,fs -samples 40 -v1min 0.82 -v0max 0.35 -tsense 60n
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
    rows        16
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
        tt       {zero_v 0.1888 one_v 1.084 stress_v 1.7 retention_us {1.144e+05 7.991e+04} t90_ns {4.174 6.088} sep_mv {417.4 388.7} tacc_ns {6.978 14.58} vclamp_mv {482.4 510.7} iclamp_ua {0.3283 0.1664} margin1_mv {70.11 60.93} margin0_mv {123.6 123.6}}
        ss       {zero_v 0.2225 one_v 1.091 stress_v 1.7 retention_us {9.221e+04 8.218e+04} t90_ns {7.889 13.38} sep_mv {425.8 363.8} tacc_ns {16.69 37.39} vclamp_mv {474.1 504.6} iclamp_ua {0.1524 0.07277} margin1_mv {86.32 83.92} margin0_mv {90.15 90.15}}
        ff       {zero_v 0.1933 one_v 1.079 stress_v 1.7 retention_us {8.002e+04 3.855e+04} t90_ns {2.078 3.359} sep_mv {407.6 370.7} tacc_ns {3.071 5.886} vclamp_mv {491.8 525.4} iclamp_ua {0.6796 0.3618} margin1_mv {45.25 26.85} margin0_mv {118.9 118.9}}
        sf       {zero_v 0.2581 one_v 1.088 stress_v 1.7 retention_us {5.835e+04 5.64e+04} t90_ns {15.09 17} sep_mv {393.7 364.9} tacc_ns {3.94 7.4} vclamp_mv {504.8 531} iclamp_ua {1.147 0.6613} margin1_mv {72.95 72.22} margin0_mv {54.65 54.65}}
        fs       {zero_v 0.1921 one_v 1.096 stress_v 1.7 retention_us {2.905e+04 1.084e+04} t90_ns {1.145 1.58} sep_mv {382.6 220.7} tacc_ns {12.99 30.46} vclamp_mv {484.6 585.4} iclamp_ua {0.07782 0.04351} margin1_mv {29.08 3.522} margin0_mv {120 120}}
        worst    {zero_v {sf 0.2581} one_v {ff 1.079} stress_v {tt 1.7} retention_us {fs 2.905e+04 fs 1.084e+04} t90_ns {sf 15.09 sf 17} sep_mv {fs 382.6 fs 220.7} tacc_ns {ss 16.69 ss 37.39} vclamp_mv {sf 504.8 fs 585.4} iclamp_ua {fs 0.07782 fs 0.04351} margin1_mv {fs 29.08 fs 3.522} margin0_mv {sf 54.65 sf 54.65}}
    }
}
