# Case of the bench tests: a design for a hold of 10 us (t_hold_us 10).
design gc2t {
    topo        2T
    kit         sky130
    mw          pfet_01v8_hvt
    mw_w        0.42
    mw_l        0.15
    mr          nfet_01v8_lvt
    mr_w        0.42
    mr_l        0.25
    vdd         0.9
    vneg        -0.8
    t_write_ns  30
    wwl_edge_ns 1
    v1_min      0.85
    v0_max      0.35
    t_sense_ns  10
    t_window_ns 100
    t_hold_us   10
    rows        16
    pre_w       0.42
    pre_l       0.15
    sense_p_w   1.68
    sense_p_l   0.35
    sense_n_w   0.42
    sense_n_l   0.15
    r_rwl_ohm   100
    clamp_margin_mv 20
}
