# Case of the compare tests: design.tcl written for the corners ss and fs only, so it holds no tt entry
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
        samples  {3}
        area_um2 {3.8951}
        ss       {zero_v 0.21 retention_us {1.07e+05 9.5e+04} t90_ns {8.5 14.5} sep_mv {382 345}}
        fs       {zero_v 0.16 retention_us {3.7e+04 1.4e+04} t90_ns {1.2 1.7} sep_mv {379 223}}
        worst    {zero_v {ss 0.21} retention_us {fs 3.7e+04 fs 1.4e+04} t90_ns {ss 8.5 ss 14.5} sep_mv {fs 379 fs 223}}
    }
}
