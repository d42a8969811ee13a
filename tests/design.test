package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram

set cases [file join $root tests cases]
set scratch [file join $root build tests design]
file delete -force $scratch
file mkdir $scratch

# Load a case and return its error, or "loaded" when it passes.
proc load_case {name} {
    if {![catch {::bugram::design::load gc2t [file join $::cases $name.tcl]} message]} {
        return loaded
    }
    if {[llength [split $message \n]] != 1} {
        return "not one line: $message"
    }
    return $message
}

# COMMITTED DESIGN
test design-committed {designs/gc2t.tcl loads with every key of a 2T design and the predicted figures} -body {
    set design [::bugram::design::load gc2t]
    lsort [dict keys $design]
} -result [lsort [concat [dict get $::bugram::design::keys 2T] $::bugram::design::optional]]

test design-predicted-garbled {predicted figures that are not key and value pairs} -body {
    ::bugram::design::load gc2t [file join $cases design_predicted_odd.tcl]
} -returnCodes error -match glob -result {design file *design_predicted_odd.tcl: predicted is not a list of key and value pairs}

test design-param {param reads one value of the committed design} -body {
    ::bugram::param gc2t mw_w
} -result 0.42

test design-missing-file {a block with no design file} -body {
    ::bugram::design::load gc2t [file join $cases design_absent.tcl]
} -returnCodes error -match glob -result {no design file *design_absent.tcl}

# BAD DESIGN FILES
foreach {name description pattern} {
    garbled      {unbalanced braces}                    {design file *design_garbled.tcl: missing close-brace}
    nokit        {kit nokit, named with the allowed kits} {design file *: unknown kit nokit; allowed: sky130}
    missing_key  {no mr_l}                              {design file *: missing mr_l}
    not_number   {mw_w 0.42u}                           {design file *: mw_w is '0.42u', not a decimal number}
    nan          {mw_w NaN}                             {design file *: mw_w is 'NaN', not a decimal number}
    wrong_name   {holds gc3t}                           {design file *: holds design gc3t, not gc2t}
    unknown_key  {ms_w in a 2T design}                  {design file *: unknown key ms_w; allowed: topo, kit, *}
    odd_list     {key without a value}                  {design file *: design gc2t is not a list of key and value pairs}
} {
    test design-$name "design file refused: $description" -body {
        load_case design_$name
    } -match glob -result $pattern
}

# WRITE PULSE
foreach {name description expected} {
    zero  {t_write_ns 0}     {design file *: t_write_ns is 0; allowed: above 0 up to 200}
    half  {t_write_ns 0.5}   loaded
    max   {t_write_ns 200}   loaded
    over  {t_write_ns 200.5} {design file *: t_write_ns is 200.5; allowed: above 0 up to 200}
} {
    test design-write-$name "write pulse bound: $description" -body {
        load_case design_write_$name
    } -match glob -result $expected
}

test design-param-write {param gives the write pulse that the loader reads} -body {
    expr {[::bugram::param gc2t t_write_ns] == [dict get [::bugram::design::load gc2t] t_write_ns]}
} -result 1

# WWL EDGE
foreach {name description expected} {
    zero  {wwl_edge_ns 0}    {design file *: wwl_edge_ns is 0; allowed: above 0 up to 5}
    max   {wwl_edge_ns 5}    loaded
    over  {wwl_edge_ns 5.01} {design file *: wwl_edge_ns is 5.01; allowed: above 0 up to 5}
} {
    test design-edge-$name "WWL edge bound: $description" -body {
        load_case design_edge_$name
    } -match glob -result $expected
}

# SENSE TIME
foreach {name description expected} {
    max   {t_sense_ns 40, the read window} loaded
    over  {t_sense_ns 40.5, past the read window of 40} {design file *: t_sense_ns is 40.5; allowed: above 0 up to t_window_ns (40)}
} {
    test design-sense-$name "sense time bound: $description" -body {
        load_case design_sense_$name
    } -match glob -result $expected
}

# ROW DRIVER
foreach {name description expected} {
    rwl_zero        {r_rwl_ohm 0}                         {design file *: r_rwl_ohm is 0; allowed: above 0 up to 1000}
    rwl_max         {r_rwl_ohm 1000}                      loaded
    rwl_over        {r_rwl_ohm 1000.5}                    {design file *: r_rwl_ohm is 1000.5; allowed: above 0 up to 1000}
} {
    test design-$name "row driver: $description" -body {
        load_case design_$name
    } -match glob -result $expected
}

# HOLD TIME, ROWS AND CLAMP MARGIN
foreach {name description expected} {
    hold_zero   {t_hold_us 0}        {design file *: t_hold_us is 0; allowed: above 0 up to 1000}
    hold_max    {t_hold_us 1000}     loaded
    hold_over   {t_hold_us 1000.5}   {design file *: t_hold_us is 1000.5; allowed: above 0 up to 1000}
    rows_low    {rows 1}             {design file *: rows is 1; allowed: a whole number from 2 to 1024}
    rows_max    {rows 1024}          loaded
    rows_over   {rows 1025}          {design file *: rows is 1025; allowed: a whole number from 2 to 1024}
    rows_half   {rows 16.5}          {design file *: rows is 16.5; allowed: a whole number from 2 to 1024}
    margin_negative {clamp_margin_mv -1}  {design file *: clamp_margin_mv is -1; allowed: 0 up to VDD (900 mV)}
    margin_max      {clamp_margin_mv 900} loaded
    margin_over     {clamp_margin_mv 900.5} {design file *: clamp_margin_mv is 900.5; allowed: 0 up to VDD (900 mV)}
} {
    test design-$name "hold time, rows and clamp margin: $description" -body {
        load_case design_$name
    } -match glob -result $expected
}

# COLUMN PERIPHERY
foreach {name description expected} {
    sense_p_short   {sense_p_l 0.3 under the lmin of pfet_01v8_lvt} {design file *: sense_p_l 0.3 is below the lmin 0.35 of pfet_01v8_lvt}
    pre_narrow      {pre_w 0.41}                                   {design file *: pre_w 0.41 is below the wmin 0.42 of pfet_01v8}
    missing_sense_n {no sense_n_w}                                 {design file *: missing sense_n_w}
} {
    test design-$name "periphery size refused: $description" -body {
        load_case design_$name
    } -match glob -result $expected
}

# SAFE INTERPRETER
test design-unsafe {file delete in a design file fails and deletes nothing} -setup {
    set here [pwd]
    cd $scratch
    close [open unsafe_design_sentinel w]
} -body {
    list [load_case design_unsafe] [file exists unsafe_design_sentinel]
} -cleanup {
    cd $here
} -match glob -result {{design file *: invalid command name "file"} 1}

test design-unsafe-exec {exec in a design file fails and runs nothing} -setup {
    set here [pwd]
    cd $scratch
} -body {
    list [load_case design_unsafe_exec] [file exists unsafe_design_ran]
} -cleanup {
    cd $here
} -match glob -result {{design file *: invalid command name "exec"} 0}

rename load_case {}
cleanupTests
