namespace eval ::bugram::edges {
    # Breakpoints inside every edge. With fewer, ngspice may take a 0.8 ns WWL
    # release in one 1 ns step, which left a fresh 1 7 mV low and moved the
    # read margin at sf by 140 mV.
    variable inner 8
}

# A pwl source whose every edge carries breakpoints, for bench schematics:
# value="tcleval(pwl([::bugram::pwl \{0 vdd t0 vdd t0+wwl_edge vneg\}]))".
# Times and levels are SPICE expressions. A segment between two different
# levels is an edge and gets evenly spaced points on its ramp.
proc ::bugram::pwl {points} {
    set inner $::bugram::edges::inner
    if {[llength $points] < 2 || [llength $points] % 2} {
        error "pwl needs time and level pairs, got '$points'"
    }
    set words {}
    set previous {}
    foreach {time level} $points {
        if {$previous ne {} && [lindex $previous 1] ne $level} {
            lassign $previous from start
            set steps [expr {$inner + 1}]
            for {set k 1} {$k <= $inner} {incr k} {
                lappend words "{($from)+(($time)-($from))*$k/$steps}" \
                    "{($start)+(($level)-($start))*$k/$steps}"
            }
        }
        lappend words "{$time}" "{$level}"
        set previous [list $time $level]
    }
    return [join $words " "]
}

# The points of one pulse repeated count times, each copy later than the one
# before by period, for a pulse train in ::bugram::pwl:
# [::bugram::pwl [concat \{0 vdd\} [::bugram::train \{t0 vdd t0+edge 0\} t_slot 2]]].
# The first copy keeps its times as given.
proc ::bugram::train {points period count} {
    if {[llength $points] < 2 || [llength $points] % 2} {
        error "train needs time and level pairs, got '$points'"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "train needs a count of at least 1, got '$count'"
    }
    set words {}
    for {set copy 0} {$copy < $count} {incr copy} {
        foreach {time level} $points {
            if {$copy > 0} {
                set time "($time)+$copy*($period)"
            }
            lappend words $time $level
        }
    }
    return $words
}
