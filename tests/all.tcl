package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch

::tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

# Skips by constraint are counted here so that a skipped test fails the run.
# Skips asked for with -match or -skip do not count.
set constrained 0
proc ::tcltest::cleanupTestsHook {} {
    variable skippedBecause
    set ::constrained 0
    foreach {constraint count} [array get skippedBecause] {
        if {$constraint ni {userSpecifiedSkip userSpecifiedNonMatch}} {
            incr ::constrained $count
        }
    }
}

set failed [::tcltest::runAllTests]
if {$constrained} {
    puts "all.tcl: skipped by a constraint: $constrained"
}
exit [expr {$failed || $constrained ? 1 : 0}]
