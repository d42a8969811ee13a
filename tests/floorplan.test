package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram

set scratch [file join $root build tests floorplan]
file delete -force $scratch
file mkdir $scratch

proc rule {name} {
    return [::bugram::kit::sky130::rule $name]
}

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {![string is double -strict $b] || abs($a - $b) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch near near

# The fixed case with some keys changed, written out and read back through the loader.
proc variant {name changes} {
    set design [::bugram::design::load gc2t $::fixed_file]
    dict for {key value} $changes {
        dict set design $key $value
    }
    set file [file join $::scratch $name.tcl]
    set channel [open $file w]
    puts $channel "design gc2t {"
    dict for {key value} $design {
        puts $channel "    $key $value"
    }
    puts $channel "}"
    close $channel
    return [::bugram::design::load gc2t $file]
}

# EXPECTED SIZES FROM THE RULES
proc cell_width {design} {
    set xr0 [expr {max([rule difftap.3] / 2.0, [rule poly.8] + [rule poly.2] / 2.0)}]
    set gap [expr {max([rule lvtn.9], [rule difftap.9] + [rule difftap.8], 2 * [rule licon.14] + [rule licon.1])}]
    return [expr {$xr0 + [dict get $design mr_w] + $gap + [dict get $design mw_w] + [rule difftap.3] / 2.0}]
}

# MR from the partner gap up, then MW past the poly spacing, then the n-well
# margin of MW.
proc cell_height {design} {
    set cut [rule licon.1]
    set gate [expr {max($cut / 2.0 + [rule licon.11], $::bugram::cells::gc2t::partner_gap)}]
    set mr [expr {$gate + [dict get $design mr_l] + [rule licon.11] + $cut + [rule licon.5a]}]
    set mw [expr {[rule poly.4] + [dict get $design mw_l] + [rule licon.11] + $cut + [rule licon.5a]}]
    return [expr {$mr + $mw + [margin]}]
}

proc margin {} {
    return [expr {max([rule difftap.3] / 2.0, [rule difftap.8])}]
}

# VDD and VSS rails stacked from the n-tap contact, then met1.2 kept past the
# top rail to the WBL via pad of the next tile, or the p-tap's implant kept
# inside the pitch, whichever is taller.
proc tap_row {} {
    set cut [rule licon.1]
    set vdd0 [expr {[rule difftap.3] - [margin] + [rule licon.5a] - [rule met1.4]}]
    set vss1 [expr {$vdd0 + 2 * ($cut + 2 * [rule met1.4]) + [rule met1.2]}]
    set pad [expr {[rule licon.5a] + [margin] + $cut / 2.0 - [rule via.1a] / 2.0 - [rule via.5a]}]
    set ptap1 [expr {$vss1 - [rule met1.4] + [rule licon.5a]}]
    set implant [expr {max([rule difftap.3] / 2.0, [rule psd.5a])}]
    return [::bugram::geometry::snap_up sky130 [expr {max($vss1 + [rule met1.2] - $pad, $ptap1 + $implant)}]]
}

# FLOORPLANS
set fixed_file [file join $root tests cases design_fixed.tcl]
set fixed [::bugram::design::load gc2t $fixed_file]
set committed [::bugram::design::load gc2t]
set wide [variant wide {mr_w 1.26 mw_l 0.35}]

test floorplan-cell {bitcell of the committed design} -body {
    ::bugram::cells::gc2t::floorplan $committed
} -match near -result [list [cell_width $committed] [cell_height $committed]]

test floorplan-cell-numbers {worked sizes of the fixed bitcell in um} -body {
    list [cell_width $fixed] [cell_height $fixed] [tap_row]
} -match near -result {1.95 1.475 0.845}

test floorplan-tile {tile of the committed design} -body {
    ::bugram::cells::gc2t_tile::floorplan $committed
} -match near -result [list [expr {2 * [cell_width $committed]}] \
    [expr {2 * [cell_height $committed] + [tap_row]}]]

test floorplan-tile-row {tile plan tap row} -body {
    dict get [::bugram::cells::gc2t_tile::plan $fixed] tap_row
} -match near -result [tap_row]

test floorplan-wide-cell {bitcell with mr_w 1.26 and mw_l 0.35} -body {
    ::bugram::cells::gc2t::floorplan $wide
} -match near -result [list [cell_width $wide] [cell_height $wide]]

test floorplan-wide-tile {tile with mr_w 1.26 and mw_l 0.35} -body {
    ::bugram::cells::gc2t_tile::floorplan $wide
} -match near -result [list [expr {2 * [cell_width $wide]}] \
    [expr {2 * [cell_height $wide] + [tap_row]}]]

test floorplan-wide-numbers {worked sizes of the wide bitcell in um} -body {
    list [cell_width $wide] [cell_height $wide]
} -match near -result {2.79 1.675}

# PARTNER GAPS
# The SN pad hangs below WWL, so a shorter MR brings it towards the shared RBL
# edge. At MR 0.22 um its lower edge sits exactly on the pad gap of 0.36 um.
test floorplan-pad-gap {mr_l 0.215 puts the SN pad inside the pad gap and is refused} -body {
    ::bugram::cells::gc2t::plan [variant mr_l_0215 {mr_l 0.215}]
} -returnCodes error -result {gc2t: SN pad comes within 0.355 um of the shared RBL edge, inside the pad gap 0.36}

test floorplan-pad-gap-inside {mr_l 0.22 puts the SN pad on the pad gap and passes} -body {
    dict get [::bugram::cells::gc2t::plan [variant mr_l_0220 {mr_l 0.22}]] pad_y0
} -match near -result 0.36

test floorplan-partner-gap {MR's gate keeps the partner gap from the shared RBL edge} -body {
    dict get [::bugram::cells::gc2t::plan $fixed] g0
} -match near -result $::bugram::cells::gc2t::partner_gap

test floorplan-tile-tap {the tile's p-taps and their implant stay inside the pitch} -body {
    set plan [::bugram::cells::gc2t_tile::plan $fixed]
    list [dict get $plan ptap_x0] [expr {[dict get $plan tap_row] - [dict get $plan ptap1] >= [rule psd.5a] - 1e-9}]
} -match near -result {0.135 1}

# LIMITS
test floorplan-poly-1a {mw_l 0.145 is refused by plan naming poly.1a} -body {
    ::bugram::cells::gc2t::plan [dict replace $fixed mw_l 0.145]
} -returnCodes error -result {gc2t: mw_l 0.145 is below poly.1a 0.15}

test floorplan-poly-1a-inside {mw_l 0.15 passes plan} -body {
    ::bugram::cells::gc2t_tile::floorplan [variant mw_l_0150 {mw_l 0.15}]
} -match near -result [list [expr {2 * [cell_width $fixed]}] \
    [expr {2 * [cell_height $fixed] + [tap_row]}]]

test floorplan-wmin-loader {mr_w 0.415 is refused by the loader below the model minimum} -body {
    variant mr_w_0415 {mr_w 0.415}
} -returnCodes error -match glob -result {design file *: mr_w 0.415 is below the wmin 0.42 of nfet_01v8_lvt}

# Plan must refuse a width below the model minimum itself, because the kit holds
# no transistor width rule and licon.1 + 2 licon.5c is only 0.29 um.
test floorplan-wmin-plan {mr_w 0.415 fed to plan directly is refused} -body {
    ::bugram::cells::gc2t::plan [dict replace $fixed mr_w 0.415]
} -returnCodes error -match glob -result {gc2t: mr_w 0.415 is below the wmin 0.42 of nfet_01v8_lvt}

test floorplan-wmin-inside {mr_w 0.42 passes the loader and plan} -body {
    ::bugram::cells::gc2t_tile::floorplan [variant mr_w_0420 {mr_w 0.42}]
} -match near -result [list [expr {2 * [cell_width $fixed]}] \
    [expr {2 * [cell_height $fixed] + [tap_row]}]]

test floorplan-grid {mw_w 0.4225 passes the loader and is refused by plan as off grid} -body {
    ::bugram::cells::gc2t::plan [variant mw_w_04225 {mw_w 0.4225}]
} -returnCodes error -result {mw_w 0.4225 is off the 0.005 um grid}

test floorplan-grid-tile {the tile plan refuses the off-grid size too} -body {
    ::bugram::cells::gc2t_tile::plan [dict replace $fixed mr_l 0.4225]
} -returnCodes error -result {mr_l 0.4225 is off the 0.005 um grid}

rename rule {}
rename near {}
test floorplan-round-grid {rounding to the grid keeps every digit of a macro-sized value} -body {
    lmap value {123.455 41.2349 0.0049} {::bugram::geometry::round_grid sky130 $value}
} -result {123.455 41.235 0.005}

# The checks inside plan guard the construction against the rules dict, so
# each is reached by raising one rule for the length of a test.
proc with_rule {name value script} {
    set saved $::bugram::kit::sky130::rules
    dict set ::bugram::kit::sky130::rules $name $value
    try {
        return [uplevel 1 $script]
    } finally {
        set ::bugram::kit::sky130::rules $saved
    }
}

# The shield's n-tap lies between MW and its mirror, so its spacing holds MW apart too.
test floorplan-rule-difftap-3 {the shield's n-tap closer to MW than difftap.3 is refused} -body {
    with_rule difftap.3 0.5 {::bugram::cells::gc2t::plan $fixed}
} -returnCodes error -match glob -result {gc2t: n-tap comes within * um of MW, below difftap.3}

test floorplan-rule-poly-2 {an SN pad pushed into the pad gap by poly.2 to WWL is refused} -body {
    with_rule poly.2 0.4 {::bugram::cells::gc2t::plan $fixed}
} -returnCodes error -match glob -result {gc2t: SN pad comes within * um of the shared RBL edge, inside the pad gap 0.36}

# At MR 0.22 um the SN contact sits lowest, 0.335 um from the shield's li. A
# wider li.3 also pushes the pad off the end of MR's gate, so li.5 and
# licon.8a move with it to keep the pad on the gate.
test floorplan-rule-shield {SN li closer to the shield than li.3 is refused} -body {
    with_rule li.3 0.336 {
        with_rule li.5 0 {
            with_rule licon.8a 0.09 {::bugram::cells::gc2t::plan [dict replace $fixed mr_l 0.22]}
        }
    }
} -returnCodes error -match glob -result {gc2t: SN li comes within * um of the shield, below li.3}

test floorplan-rule-pad-joint {an SN pad pushed off the end of MR's gate by li.5 is refused} -body {
    with_rule li.5 0.1 {::bugram::cells::gc2t::plan $fixed}
} -returnCodes error -match glob -result {gc2t: SN pad starts * um past the end of MR's gate}

test floorplan-rule-licon-14 {SN poly contact pushed within licon.14 of MW is refused} -body {
    with_rule li.3 0.6 {::bugram::cells::gc2t::plan $fixed}
} -returnCodes error -match glob -result {gc2t: SN poly contact comes within * um of MW, below licon.14}

test floorplan-rule-met1-2 {VDD rail closer to a WBL pad than met1.2 is refused} -body {
    with_rule met1.4 0.2 {::bugram::cells::gc2t_tile::plan $fixed}
} -returnCodes error -match glob -result {gc2t_tile: VDD rail comes within * um of a WBL pad, below met1.2}

test floorplan-rule-restored {the rules dict is whole again after the cases above} -body {
    ::bugram::cells::gc2t_tile::floorplan $fixed
} -result {3.9 3.795}

rename variant {}
rename with_rule {}
rename cell_width {}
rename cell_height {}
rename tap_row {}
rename margin {}
cleanupTests
