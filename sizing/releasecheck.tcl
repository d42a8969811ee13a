package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram

# The levels after release that bugram size predicts in designs/gc2t.tcl
# against the retention run of a sign-off at one corner, as swings: a 1 above
# VDD and a 0 above VSS. A ratio beyond 1.25 either way fails, which the
# release of size without MW's channel charge (a 1 0.06 V low) did.
namespace eval ::releasecheck {
    variable limit 1.25
}

# Predicted {zero one} at a corner of a design dict.
proc ::releasecheck::predicted {design corner} {
    if {![dict exists $design predicted $corner]} {
        error "releasecheck: the design predicts nothing at $corner"
    }
    set entry [dict get $design predicted $corner]
    set levels {}
    foreach name {zero_v one_v} {
        if {![dict exists $entry $name] || ![::bugram::compare::is_number [dict get $entry $name]]} {
            error "releasecheck: the design has no number for $name at $corner"
        }
        lappend levels [dict get $entry $name]
    }
    return $levels
}

# Simulated {zero one} from a run's log.
proc ::releasecheck::simulated {log} {
    if {![file readable $log]} {
        error "releasecheck: no retention run log $log; run the sign-off first"
    }
    if {[catch {::bugram::runs::figures $log {v0_release_v v1_release_v}} values]} {
        error "releasecheck: $values"
    }
    return [list [dict get $values v0_release_v] [dict get $values v1_release_v]]
}

# Lines of the comparison and whether every ratio lies inside the limit.
proc ::releasecheck::judge {vdd predicted simulated} {
    variable limit
    lassign $predicted size_zero size_one
    lassign $simulated bench_zero bench_one
    set lines {}
    set pass 1
    foreach {name size bench} [list \
            zero_swing_v $size_zero $bench_zero \
            one_step_v [expr {$size_one - $vdd}] [expr {$bench_one - $vdd}]] {
        if {$size <= 0 || $bench <= 0} {
            lappend lines "releasecheck $name: bench [format %.4g $bench], size [format %.4g $size], ratio none"
            set pass 0
            continue
        }
        set ratio [expr {double($bench) / $size}]
        if {$ratio < 1.0 / $limit || $ratio > $limit} {
            set pass 0
        }
        lappend lines "releasecheck $name: bench [format %.4g $bench], size [format %.4g $size], ratio [format %.4g $ratio]"
    }
    return [list $pass $lines]
}

proc ::releasecheck::main {folder corner {file ""}} {
    set design [::bugram::design::load gc2t $file]
    lassign [judge [dict get $design vdd] [predicted $design $corner] [simulated [file join $folder run.log]]] pass lines
    puts [join $lines \n]
    return [expr {!$pass}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh releasecheck.tcl RETENTION_RUN_FOLDER CORNER ?DESIGN_FILE?"
        exit 1
    }
    if {[catch {::releasecheck::main {*}$argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}
