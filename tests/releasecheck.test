package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing releasecheck.tcl]

set release_cases [file join $root tests cases releasecheck]
set release_scratch [file join $root build tests releasecheck]
file delete -force $release_scratch
file mkdir $release_scratch

proc release_log {name text} {
    set file [file join $::release_scratch $name.txt]
    ::bugram::tables::Write $file $text
    return $file
}

proc release_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# RATIO
# Swings of 0.2 V predicted against simulated ones just inside and just past
# 1.25 either way, on the 0 and on the 1.
foreach {name simulated expected} {
    inside_high  {0.2499 1.1499}  1
    inside_low   {0.1601 1.0601}  1
    zero_high    {0.2501 1.1}     0
    zero_low     {0.1599 1.1}     0
    one_high     {0.2 1.1501}     0
    one_low      {0.2 1.0599}     0
    one_below    {0.2 0.85}       0
} {
    test releasecheck-judge-$name "release swings $simulated against 0.2 V predicted" -body {
        lindex [::releasecheck::judge 0.9 {0.2 1.1} $simulated] 0
    } -result $expected
}

# INPUTS
test releasecheck-case {the committed design against the sign-off's run at fs passes} -body {
    set design [::bugram::design::load gc2t]
    lindex [::releasecheck::judge [dict get $design vdd] [::releasecheck::predicted $design fs] \
        [::releasecheck::simulated [file join $release_cases fs.txt]]] 0
} -result 1

test releasecheck-case-doubled {the same run with the step of a 1 doubled fails} -body {
    set design [::bugram::design::load gc2t]
    set log [release_log doubled "v0_release_v = 0.1871\nv1_release_v = 1.2681\n"]
    lindex [::releasecheck::judge [dict get $design vdd] [::releasecheck::predicted $design fs] \
        [::releasecheck::simulated $log]] 0
} -result 0

foreach {name text expected} {
    missing_one  "v0_release_v = 0.18\n"                          {releasecheck: no v1_release_v in *}
    word         "v0_release_v = low\nv1_release_v = 1.08\n"      {releasecheck: v0_release_v is 'low', not a number, in *}
    twice        "v0_release_v = 0.18\nv0_release_v = 0.19\nv1_release_v = 1.08\n" {releasecheck: v0_release_v is printed as 0.18 and 0.19 in *}
} {
    test releasecheck-log-$name "a garbled run log fails ($name)" -body {
        release_error {::releasecheck::simulated [release_log $name $text]}
    } -match glob -result $expected
}

test releasecheck-log-absent {a missing run log fails} -body {
    release_error {::releasecheck::simulated [file join $release_scratch absent.txt]}
} -match glob -result {releasecheck: no retention run log *absent.txt; run the sign-off first}

test releasecheck-design-corner {a corner that the design does not predict fails} -body {
    release_error {::releasecheck::predicted {predicted {fs {zero_v 0.19 one_v 1.09}}} ss}
} -result {releasecheck: the design predicts nothing at ss}

test releasecheck-design-never {a level written as never fails} -body {
    release_error {::releasecheck::predicted {predicted {fs {zero_v never one_v 1.09}}} fs}
} -result {releasecheck: the design has no number for zero_v at fs}

test releasecheck-shell {the script exits 1 with a usage line without arguments} -body {
    set status [catch {exec [info nameofexecutable] [file join $root sizing releasecheck.tcl] 2>@1} output]
    list $status [string match "usage: *" $output]
} -result {1 1}

foreach command {release_log release_error} {
    rename $command {}
}
cleanupTests
