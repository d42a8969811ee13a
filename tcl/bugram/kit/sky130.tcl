namespace eval ::bugram::kit::sky130 {
    variable name sky130
    variable pdk sky130A

    # DEVICES
    # Model minima are those of the combined models; below them ngspice finds no model.
    variable devices {
        nfet_01v8      {type n magic nmos    wmin 0.42 lmin 0.15}
        nfet_01v8_lvt  {type n magic nmoslvt wmin 0.42 lmin 0.15}
        pfet_01v8      {type p magic pmos    wmin 0.42 lmin 0.15}
        pfet_01v8_hvt  {type p magic pmoshvt wmin 0.42 lmin 0.15}
        pfet_01v8_lvt  {type p magic pmoslvt wmin 0.42 lmin 0.35}
    }

    # LOGIC RULES (um)
    variable rules {
        grid        0.005
        difftap.1   0.15
        difftap.3   0.27
        difftap.8   0.18
        difftap.9   0.34
        difftap.10  0.18
        difftap.11  0.13
        poly.1a     0.15
        poly.2      0.21
        poly.4      0.075
        poly.7      0.25
        poly.8      0.13
        licon.1     0.17
        licon.2     0.17
        licon.5a    0.04
        licon.5c    0.06
        licon.7     0.12
        licon.8     0.05
        licon.8a    0.08
        licon.11    0.055
        licon.14    0.19
        licon.15    0.10
        npc.2       0.27
        psd.2       0.38
        psd.5a      0.125
        li.1        0.17
        li.3        0.17
        li.5        0.08
        li.6        0.0561
        ct.1        0.17
        ct.2        0.19
        met1.1      0.14
        met1.2      0.14
        met1.4      0.03
        met1.5      0.06
        met1.6      0.083
        via.1a      0.15
        via.4a      0.055
        via.5a      0.085
        met2.1      0.14
        met2.2      0.14
        met2.4      0.055
        met2.5      0.085
        nwell.1     0.84
        nwell.2a    1.27
        lvtn.9      0.74
    }
    # lvtn.9 is held here at the gate level, as Magic checks it: an LVT gate to an
    # HVT gate, both implants grown by 0.18 around their gates and kept 0.38 apart.

    proc rule {key} {
        variable rules
        if {![dict exists $rules $key]} {
            error "kit sky130 has no rule $key"
        }
        return [dict get $rules $key]
    }

    proc device {model} {
        variable devices
        if {![dict exists $devices $model]} {
            error "kit sky130 has no device $model; allowed: [join [dict keys $devices] {, }]"
        }
        return [dict get $devices $model]
    }

    proc model_name {model} {
        device $model
        return sky130_fd_pr__$model
    }
}
