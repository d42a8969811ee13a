namespace eval ::bugram::design {
    variable keys {
        2T {topo kit mw mw_w mw_l mr mr_w mr_l vdd vneg t_write_ns wwl_edge_ns v1_min v0_max t_sense_ns t_window_ns
            t_hold_us rows pre_w pre_l sense_p_w sense_p_l sense_n_w sense_n_l r_rwl_ohm clamp_margin_mv}
    }
    variable numeric {mw_w mw_l mr_w mr_l ms_w ms_l vdd vneg t_write_ns wwl_edge_ns v1_min v0_max t_sense_ns t_window_ns
        t_hold_us rows pre_w pre_l sense_p_w sense_p_l sense_n_w sense_n_l r_rwl_ohm clamp_margin_mv}

    # Column periphery: the precharge device and the sense inverter
    variable periphery {pre pfet_01v8 sense_p pfet_01v8_lvt sense_n nfet_01v8}

    # Written by bugram size beside the values: its predicted figures
    variable optional {predicted}
}

proc ::bugram::design::path {block} {
    return [file join $::bugram::root designs $block.tcl]
}

# A design file is Tcl with one command, design NAME {key value ...}, read in a
# safe interpreter so that a file can set values and do nothing else.
proc ::bugram::design::load {block {file ""}} {
    variable keys
    variable numeric
    variable optional
    if {$file eq ""} {
        set file [path $block]
    }
    if {![file readable $file]} {
        error "no design file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set interp [interp create -safe]
    interp limit $interp command -value 10000
    interp alias $interp design {} ::bugram::design::Capture $block
    set ::bugram::design::captured {}
    set failed [catch {interp eval $interp $text} message]
    interp delete $interp
    if {$failed} {
        error "design file $file: $message"
    }
    set design $::bugram::design::captured
    if {$design eq {}} {
        error "design file $file: no design $block in it"
    }
    if {[dict exists $design predicted] && [catch {dict size [dict get $design predicted]}]} {
        error "design file $file: predicted is not a list of key and value pairs"
    }

    if {![dict exists $design topo]} {
        error "design file $file: no topo; allowed: [join [dict keys $keys] {, }]"
    }
    set topo [dict get $design topo]
    if {![dict exists $keys $topo]} {
        error "design file $file: unknown topo $topo; allowed: [join [dict keys $keys] {, }]"
    }
    foreach key [dict get $keys $topo] {
        if {![dict exists $design $key]} {
            error "design file $file: missing $key"
        }
    }
    dict for {key value} $design {
        if {$key ni [dict get $keys $topo] && $key ni $optional} {
            error "design file $file: unknown key $key; allowed: [join [dict get $keys $topo] {, }]"
        }
        if {$key in $numeric && ![::bugram::design::is_number $value]} {
            error "design file $file: $key is '$value', not a decimal number"
        }
    }

    # Bounds of the benches: WWL sits at VNEG for 200 ns, a WWL edge fits in
    # the 10 ns between events, the hold bench steps at most 50 ns (a 1 ms
    # hold is 20000 steps), and a row driver above 1 kOhm would lift the RWL
    # of 16 reading columns by tens of mV.
    foreach {key most} {t_write_ns 200 wwl_edge_ns 5 t_hold_us 1000 r_rwl_ohm 1000} {
        if {[dict exists $design $key]} {
            set value [dict get $design $key]
            if {$value <= 0 || $value > $most} {
                error "design file $file: $key is $value; allowed: above 0 up to $most"
            }
        }
    }
    if {[dict exists $design t_sense_ns] && [dict exists $design t_window_ns]} {
        set sense [dict get $design t_sense_ns]
        set window [dict get $design t_window_ns]
        if {$sense <= 0 || $sense > $window} {
            error "design file $file: t_sense_ns is $sense; allowed: above 0 up to t_window_ns ($window)"
        }
    }
    if {[dict exists $design rows]} {
        set rows [dict get $design rows]
        if {![string is integer -strict $rows] || $rows < 2 || $rows > 1024} {
            error "design file $file: rows is $rows; allowed: a whole number from 2 to 1024"
        }
    }

    # The sense trip lies inside the supply, so no margin below it can exceed VDD.
    if {[dict exists $design clamp_margin_mv] && [dict exists $design vdd]} {
        set margin [dict get $design clamp_margin_mv]
        set ceiling [expr {[dict get $design vdd] * 1e3}]
        if {$margin < 0 || $margin > $ceiling} {
            error "design file $file: clamp_margin_mv is $margin; allowed: 0 up to VDD ([format %g $ceiling] mV)"
        }
    }

    set kit [dict get $design kit]
    if {$kit ni [::bugram::kits]} {
        error "design file $file: unknown kit $kit; allowed: [join [::bugram::kits] {, }]"
    }
    foreach {role type} {mw p mr n} {
        set model [dict get $design $role]
        if {[catch {::bugram::kit::${kit}::device $model} message]} {
            error "design file $file: $role: $message"
        }
        set device [::bugram::kit::${kit}::device $model]
        if {[dict get $device type] ne $type} {
            error "design file $file: $role is $model, not a ${type}-type device"
        }
    }
    if {[catch {device_limits $design} message]} {
        error "design file $file: $message"
    }
    return $design
}

# Every size of every device against the model minima of the kit.
proc ::bugram::design::device_limits {design} {
    variable periphery
    set kit [dict get $design kit]
    set models [dict create mw [dict get $design mw] mr [dict get $design mr]]
    dict for {role model} $periphery {
        if {[dict exists $design ${role}_w]} {
            dict set models $role $model
        }
    }
    dict for {role model} $models {
        set device [::bugram::kit::${kit}::device $model]
        foreach {size limit} {w wmin l lmin} {
            set value [dict get $design ${role}_$size]
            if {$value < [dict get $device $limit] - 1e-9} {
                error "${role}_$size $value is below the $limit [dict get $device $limit] of $model"
            }
        }
    }
}

# Plain decimals only: string is double also takes NaN, Inf and hexadecimal.
proc ::bugram::design::is_number {value} {
    if {![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]{1,3})?$} $value]} {
        return 0
    }
    return [expr {abs($value) < 1e6}]
}

proc ::bugram::design::Capture {block name body} {
    if {$name ne $block} {
        error "holds design $name, not $block"
    }
    if {[catch {dict size $body}]} {
        error "design $name is not a list of key and value pairs"
    }
    set ::bugram::design::captured $body
    return
}

# One value of a design, for schematics: W=tcleval([::bugram::param gc2t mw_w]).
proc ::bugram::param {block key} {
    variable params
    if {![info exists params($block)]} {
        set params($block) [::bugram::design::load $block]
    }
    if {![dict exists $params($block) $key]} {
        error "design $block has no $key"
    }
    return [dict get $params($block) $key]
}
