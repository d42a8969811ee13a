package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram

# The times of a point list with the given names set to numbers.
proc times {points values} {
    set numbers {}
    foreach {time level} $points {
        lappend numbers [expr [string map $values $time]]
    }
    return $numbers
}

test train-two {the second copy is later by the period and keeps its levels} -body {
    ::bugram::train {t0 vdd t0+edge 0} t_slot 2
} -result {t0 vdd t0+edge 0 (t0)+1*(t_slot) vdd (t0+edge)+1*(t_slot) 0}

test train-one {a single copy is the pulse as given} -body {
    ::bugram::train {t0 vdd t0+edge 0} t_slot 1
} -result {t0 vdd t0+edge 0}

test train-times {three copies of a pulse at a period of 10 run in order} -body {
    times [::bugram::train {t0 1 t0+edge 0 t0+edge+width 0 t0+2*edge+width 1} 2*period 3] \
        {t0 5.0 edge 1.0 width 2.0 period 5.0}
} -result {5.0 6.0 8.0 9.0 15.0 16.0 18.0 19.0 25.0 26.0 28.0 29.0}

# Two copies of a pulse have four edges, each with 8 points inside.
test train-pwl {a train through pwl resolves every edge of every copy} -body {
    set points [::bugram::pwl [concat {0 vdd} [::bugram::train {a vdd a+e 0 a+e+w 0 a+2*e+w vdd} p 2]]]
    set numbers [times $points {a 3.0 e 0.5 w 2.0 p 10.0}]
    set inside {}
    foreach {from to} {3.0 3.5 5.5 6.0 13.0 13.5 15.5 16.0} {
        set count 0
        foreach time $numbers {
            if {$time > $from && $time < $to} {
                incr count
            }
        }
        lappend inside $count
    }
    list [llength $numbers] [expr {$numbers eq [lsort -real -unique $numbers]}] $inside
} -result {41 1 {8 8 8 8}}

# INPUTS
test train-odd {an odd point list fails with one line} -body {
    ::bugram::train {t0 vdd t0+edge} t_slot 2
} -returnCodes error -result {train needs time and level pairs, got 't0 vdd t0+edge'}

test train-empty {an empty point list fails with one line} -body {
    ::bugram::train {} t_slot 2
} -returnCodes error -result {train needs time and level pairs, got ''}

test train-zero {a count of 0 fails with one line} -body {
    ::bugram::train {t0 vdd t0+edge 0} t_slot 0
} -returnCodes error -result {train needs a count of at least 1, got '0'}

test train-not-number {a count that is not an integer fails with one line} -body {
    ::bugram::train {t0 vdd t0+edge 0} t_slot 1.5
} -returnCodes error -result {train needs a count of at least 1, got '1.5'}

rename times {}
cleanupTests
