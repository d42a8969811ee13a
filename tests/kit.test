package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram

# RULES
test kit-rules-run {plan, shapes and pins of the committed design find every rule they call} -body {
    set design [::bugram::design::load gc2t]
    ::bugram::cells::gc2t::plan $design
    ::bugram::cells::gc2t::shapes $design 1
    ::bugram::cells::gc2t::pins $design
    ::bugram::cells::gc2t_tile::plan $design
    ::bugram::cells::gc2t_tile::shapes $design
    ::bugram::cells::gc2t_tile::pins $design
    return ok
} -result ok

# Error branches are not reached by a good design, so their rule names are
# also read from the source.
test kit-rules-source {every rule named in the generators is in the kit} -body {
    set missing {}
    set checked 0
    foreach file [glob [file join $::bugram::library *.tcl] [file join $::bugram::library cells *.tcl]] {
        set channel [open $file]
        set text [read $channel]
        close $channel
        foreach {match name} [regexp -all -inline {(?:\$rule|::rule) ([A-Za-z0-9_.]+)} $text] {
            if {[catch {::bugram::kit::sky130::rule $name}]} {
                lappend missing "[file tail $file]: $name"
            }
            incr checked
        }
    }
    if {!$checked} {
        error "no rule names found in the generators"
    }
    return $missing
} -result {}

test kit-rule-unknown {a rule name that is not in the kit raises} -body {
    ::bugram::kit::sky130::rule nokit.1
} -returnCodes error -result {kit sky130 has no rule nokit.1}

# DEVICES
test kit-device-fields {every device has type, magic, wmin and lmin} -body {
    set incomplete {}
    dict for {model device} $::bugram::kit::sky130::devices {
        foreach field {type magic wmin lmin} {
            if {![dict exists $device $field]} {
                lappend incomplete $model:$field
            }
        }
        foreach field {wmin lmin} {
            if {[dict exists $device $field] && ![string is double -strict [dict get $device $field]]} {
                lappend incomplete $model:$field
            }
        }
    }
    return $incomplete
} -result {}

test kit-device-unknown {an unknown device raises naming every allowed device} -body {
    set code [catch {::bugram::kit::sky130::device nokit_fet} message]
    set absent {}
    foreach model [dict keys $::bugram::kit::sky130::devices] {
        if {[string first $model $message] < 0} {
            lappend absent $model
        }
    }
    list $code [string match {kit sky130 has no device nokit_fet; allowed: *} $message] $absent
} -result {1 1 {}}

test kit-list {the kit list holds sky130} -body {
    ::bugram::kits
} -result sky130

cleanupTests
