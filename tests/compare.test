package require tcltest 2.5
namespace import -force ::tcltest::*

set compare_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $compare_root tcl]
package require bugram

set compare_cases [file join $compare_root tests cases compare]
set compare_design [file join $compare_cases design.tcl]
set compare_results [file join $compare_cases results.csv]

proc compare_case {name} {
    return [file join $::compare_cases $name]
}

# Runs bin/bugram and returns its exit code and everything it printed.
proc compare_shell {args} {
    set status [catch {exec [info nameofexecutable] [file join $::compare_root bin bugram] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# The lines of a text with runs of spaces closed up
proc compare_lines {text} {
    return [lmap line [split [string trimright $text \n] \n] {regsub -all { +} $line " "}]
}

# The rows of the table alone
proc compare_rows {text} {
    set lines [compare_lines $text]
    return [lrange $lines 3 [lsearch -start 3 -exact $lines ""]-1]
}

proc compare_table {design} {
    set records [dict get [::bugram::compare::read_results $::compare_results] records]
    return [::bugram::compare::table $design $records]
}

# RATIO AND FLAG
test compare-flag-limits {1.51 and 0.66 are flagged, 1.49 and 0.67 are not} -body {
    lmap pair {{151 100} {66 100} {149 100} {67 100}} {
        ::bugram::compare::flagged [::bugram::compare::ratio {*}$pair]
    }
} -result {1 1 0 0}

test compare-flag-negative {two negative values are held by their ratio} -body {
    lmap pair {{-151 -100} {-66 -100} {-149 -100} {-67 -100}} {
        ::bugram::compare::flagged [::bugram::compare::ratio {*}$pair]
    }
} -result {1 1 0 0}

test compare-flag-bare {the limits given as ratios} -body {
    lmap ratio {1.51 0.66 1.49 0.67 1.5 1} {::bugram::compare::flagged $ratio}
} -result {1 1 0 0 0 0}

test compare-ratio-zero {a simulated 0 gives an infinite ratio, which is flagged} -body {
    set values [list [::bugram::compare::ratio 0.16 0] [::bugram::compare::ratio -0.16 0]]
    list $values [lmap ratio $values {::bugram::compare::flagged $ratio}]
} -result {{Inf -Inf} {1 1}}

test compare-ratio-predicted-zero {a predicted 0 beside a simulated value is flagged} -body {
    ::bugram::compare::flagged [::bugram::compare::ratio 0 0.2]
} -result 1

test compare-ratio-signs {opposite signs in both orders are flagged} -body {
    set values [list [::bugram::compare::ratio -2 1] [::bugram::compare::ratio 2 -1]]
    list $values [lmap ratio $values {::bugram::compare::flagged $ratio}]
} -result {{-2.0 -2.0} {1 1}}

test compare-ratio-both-zero {both zero count as a ratio of 1} -body {
    set ratio [::bugram::compare::ratio 0 0.0]
    list $ratio [::bugram::compare::flagged $ratio]
} -result {1.0 0}

test compare-ratio-never {never against a finite figure is flagged on either side, and both never agree} -body {
    set values [lmap pair {{never 17.2} {6.9 never} {never never} {never 0} {0 never}} {
        ::bugram::compare::ratio {*}$pair
    }]
    list $values [lmap ratio $values {::bugram::compare::flagged $ratio}]
} -result {{Inf 0.0 1.0 Inf 0.0} {1 1 0 1 1}}

test compare-flag-garbled {a ratio that is not a number is flagged} -body {
    lmap ratio {NaN abc 1.2x {}} {::bugram::compare::flagged $ratio}
} -result {1 1 1 1}

# WORST PICK
foreach {name sense records expected} {
    corners_large_rising   large {{f tt nominal 3.5} {f fs nominal 1.25}} {f fs nominal 1.25}
    corners_large_falling  large {{f fs nominal 1.25} {f tt nominal 3.5}} {f fs nominal 1.25}
    corners_small_rising   small {{f tt nominal 1.25} {f ss nominal 3.5}} {f ss nominal 3.5}
    corners_small_falling  small {{f ss nominal 3.5} {f tt nominal 1.25}} {f ss nominal 3.5}
    samples_large_middle   large {{f fs 1 16000} {f sf 2 12000} {f fs 3 15000}} {f sf 2 12000}
    samples_large_reversed large {{f fs 3 15000} {f sf 2 12000} {f fs 1 16000}} {f sf 2 12000}
    samples_small_middle   small {{f fs 1 -2} {f ss 7 7.5} {f tt 2 3.5}} {f ss 7 7.5}
    samples_small_reversed small {{f tt 2 3.5} {f ss 7 7.5} {f fs 1 -2}} {f ss 7 7.5}
    equal_first_kept       large {{f tt nominal 2} {f fs nominal 2}} {f tt nominal 2}
    never_small_rising     small {{f tt nominal 3.5} {f ss nominal never}} {f ss nominal never}
    never_small_falling    small {{f ss nominal never} {f tt nominal 3.5}} {f ss nominal never}
    never_large_rising     large {{f tt nominal 3.5} {f fs nominal never}} {f tt nominal 3.5}
    never_large_falling    large {{f fs nominal never} {f tt nominal 3.5}} {f tt nominal 3.5}
    never_equal_first_kept small {{f tt nominal never} {f fs nominal never}} {f tt nominal never}
} {
    test compare-pick-$name "worst $sense of $records" -body {
        ::bugram::compare::pick $sense $records
    } -result $expected
}

foreach {name sense records message} {
    empty   large {}                  {compare: no records to pick the worst of}
    sense   worse {{f tt nominal 1}}  {compare: unknown sense 'worse'; allowed: large, small}
    letter  small {{f tt nominal 1x}} {compare: record 'f tt nominal 1x' is not {figure corner sample value}}
    short   small {{f tt 1}}          {compare: record 'f tt 1' is not {figure corner sample value}}
} {
    test compare-pick-bad-$name "a bad pick fails: $name" -body {
        ::bugram::compare::pick $sense $records
    } -returnCodes error -result $message
}

# A patched size::worst must leave compare's table as it was.
test compare-pick-own {the table does not go through size's worst} -setup {
    set compare_before [compare_table [::bugram::design::load gc2t $compare_design]]
    rename ::bugram::size::worst ::compare_saved_worst
    proc ::bugram::size::worst {sense values} {
        return [lindex $values 0]
    }
} -body {
    expr {[compare_table [::bugram::design::load gc2t $compare_design]] eq $compare_before}
} -cleanup {
    rename ::bugram::size::worst {}
    rename ::compare_saved_worst ::bugram::size::worst
} -result 1

# RESULTS FILE
test compare-read {the bench call and every record, unmapped figures kept} -body {
    set results [::bugram::compare::read_results $compare_results]
    set records [dict get $results records]
    list [dict get $results call] [llength $records] [lindex $records 0] [lindex $records end]
} -result {{bugram bench gc2t -corners tt,ss,fs -mc 3 -seed 11 through ngspice at commit 3821025} 20 {retention.tret_us tt nominal 104000} {read.sep_ones_mv fs nominal -5}}

foreach {name message} {
    three_fields       {line 4 'retention.tret_us,fs,20000' has 3 fields, not 4}
    five_fields        {line 4 'retention.tret_us,fs,nominal,20000,us' has 5 fields, not 4}
    blank_line         {line 4 '' has 0 fields, not 4}
    word_value         {line 4 'retention.tret_us,fs,nominal,long': value 'long' is neither a finite number nor never}
    nan_value          {line 4 'retention.tret_us,fs,nominal,nan': value 'nan' is neither a finite number nor never}
    overflow_value     {line 4 'retention.tret_us,fs,nominal,1e999': value '1e999' is neither a finite number nor never}
    inf_value          {line 4 'retention.tret_us,fs,nominal,inf': value 'inf' is neither a finite number nor never}
    unknown_corner     {line 4 'retention.tret_us,xx,nominal,20000': unknown corner 'xx'; allowed: tt, ss, ff, sf, fs}
    zero_sample        {line 4 'retention.tret_us,fs,0,20000': sample '0' is neither nominal nor a whole number from 1}
    word_sample        {line 4 'retention.tret_us,fs,first,20000': sample 'first' is neither nominal nor a whole number from 1}
    repeated           {line 4 'retention.tret_us,tt,nominal,104000' repeats line 3}
    no_header          {line 2 is 'retention.tret_us,tt,nominal,104000', not the header 'figure,corner,sample,value'}
    no_first_line      {line 1 is 'figure,corner,sample,value', not '# Written by bugram bench ...'}
    empty              {line 1 is '', not '# Written by bugram bench ...'}
} {
    test compare-garbled-$name "a garbled results file fails: $name" -body {
        ::bugram::compare::read_results [compare_case $name.csv]
    } -returnCodes error -result "compare: results file [compare_case $name.csv]: $message"
}

test compare-no-results {a missing results file fails} -body {
    ::bugram::compare::read_results [compare_case absent.csv]
} -returnCodes error -result "compare: no results file [compare_case absent.csv]"

test compare-results-folder {a folder in place of the results file fails} -body {
    ::bugram::compare::read_results $compare_cases
} -returnCodes error -result "compare: no results file $compare_cases"

test compare-no-nominal {samples at a corner without its nominal run fail} -body {
    ::bugram::compare::report gc2t $compare_design [compare_case no_nominal.csv]
} -returnCodes error -result {compare: results file tests/cases/compare/no_nominal.csv holds samples of retention.tret_us at fs but no nominal run}

test compare-unmapped-only {results without a compared figure fail} -body {
    ::bugram::compare::report gc2t $compare_design [compare_case unmapped_only.csv]
} -returnCodes error -match glob -result {compare: results file tests/cases/compare/unmapped_only.csv holds none of the figures compared: retention.v0_release_v, *, hold.margin0_mv}

# ONE SIDE ONLY
test compare-unpredicted-corner {a simulated corner that the design lacks is listed beside predicted corners not simulated} -body {
    set lines [compare_lines [::bugram::compare::report gc2t $compare_design [compare_case unpredicted_corner.csv]]]
    lrange $lines 2 end
} -result {{figure bench figure line predicted simulated ratio} {retention_us retention.tret_us tt 130000 104000 1.25} {} {predicted at ss but not simulated, so no worst lines: retention_us} {simulated at ff, a corner not predicted: retention_us} {predicted at fs but not simulated, so no worst lines: retention_us} {} {0 of 1 lines flagged beyond a factor of 1.5}}

# A design for ss and fs against a bench of tt, ss and fs: tt is listed, and
# the worst lines stand for ss and fs on both sides.
test compare-fewer-corners {a design for fewer corners lists the corner it lacks and keeps its worst lines} -body {
    set text [::bugram::compare::report gc2t [compare_case design_no_tt.tcl] $compare_results]
    set rows [compare_rows $text]
    set lines [compare_lines $text]
    list [lsearch -all -inline -glob $rows "* tt *"] [lsearch -inline -glob $lines "simulated at*"] \
        [llength [lsearch -all -glob $rows "* worst corner *"]] [lsearch -inline -glob $lines "* lines flagged*"]
} -result {{} {simulated at tt, a corner not predicted: zero_v, retention_us, t90_ns, sep_mv} 4 {3 of 14 lines flagged beyond a factor of 1.5}}

# 5000 us at tt would be the simulated worst, but tt is not predicted.
test compare-fewer-corners-worst {the simulated worst is picked over the predicted corners only} -body {
    set design [::bugram::design::load gc2t [compare_case design_no_tt.tcl]]
    set records {{retention.tret_us tt nominal 5000} {retention.tret_us ss nominal 85000} {retention.tret_us fs nominal 20000}}
    lsearch -inline -glob [compare_lines [::bugram::compare::table $design $records]] "* worst corner *"
} -result {retention_us retention.tret_us worst corner 37000 at fs 20000 at fs 1.85 flagged}

test compare-unpredicted-figure {a simulated figure that a predicted corner lacks is listed} -body {
    set text [::bugram::compare::report gc2t [compare_case design_no_tt_retention.tcl] $compare_results]
    list [lsearch -all -inline -glob [compare_rows $text] "retention_us *"] [lsearch -inline -glob [compare_lines $text] "simulated at*"]
} -result {{{retention_us retention.tret_us ss 107000 85000 1.26} {retention_us retention.tret_us fs 37000 20000 1.85 flagged} {retention_us retention.tret_us worst corner 37000 at fs 20000 at fs 1.85 flagged} {retention_us retention.tret_us worst sample 14000 at fs 12000 at fs sample 2 of 3 1.17}} {simulated at tt but not predicted there: retention_us}}

# NEVER
# tacc_ns: 6.9 against never at tt, never against 17.2 at ss and never on
# both sides at fs. The worst corner is never on both sides, and size's
# worst sample never stands against the simulated 41.0 (ss sample 2, the
# greatest of 30.5, 41.0 and 35.2).
test compare-never {never on either side against a finite figure is flagged, and never against never is not} -body {
    set lines [compare_lines [::bugram::compare::report gc2t [compare_case design_never.tcl] [compare_case results_never.csv]]]
    lrange $lines 3 end
} -result {{tacc_ns read.access_ns tt 6.900 never 0 flagged} {tacc_ns read.access_ns ss never 17.20 inf flagged} {tacc_ns read.access_ns fs never never 1} {tacc_ns read.access_ns worst corner never at ss never at tt 1} {tacc_ns read.access_ns worst sample never at ss 41.00 at ss sample 2 of 3 inf flagged} {} {3 of 5 lines flagged beyond a factor of 1.5} {tacc_ns read.access_ns tt 6.900 never 0 flagged} {tacc_ns read.access_ns ss never 17.20 inf flagged} {tacc_ns read.access_ns worst sample never at ss 41.00 at ss sample 2 of 3 inf flagged}}

test compare-never-worst {never in the worst entry against a finite simulated worst is flagged} -body {
    set design [::bugram::design::load gc2t [compare_case design_never.tcl]]
    set records {{read.access_ns tt nominal 7.5} {read.access_ns ss nominal 17.2} {read.access_ns fs nominal 13.1}}
    lsearch -inline -glob [compare_lines [::bugram::compare::table $design $records]] "* worst corner *"
} -result {tacc_ns read.access_ns worst corner never at ss 17.20 at ss inf flagged}

# DESIGN FILE
test compare-rows {a design sized for other rows than the read column fails} -body {
    ::bugram::compare::report gc2t [compare_case design_rows_64.tcl] $compare_results
} -returnCodes error -result {compare: design file tests/cases/compare/design_rows_64.tcl is sized for 64 rows; allowed: 16, the rows of the read column in benches/read.sch}

test compare-no-worst {a design without a worst entry fails} -body {
    ::bugram::compare::report gc2t [compare_case design_no_worst.tcl] $compare_results
} -returnCodes error -result {compare: design file tests/cases/compare/design_no_worst.tcl has no worst entry in predicted; write it again with bugram size -write}

test compare-worst-figure {a worst entry without a simulated figure fails} -body {
    set design [::bugram::design::load gc2t $compare_design]
    dict unset design predicted worst sep_mv
    compare_table $design
} -returnCodes error -result {compare: the design has no worst sep_mv in predicted, and the results simulate it}

foreach {name value message} {
    short   {fs 3.7e+04}              {'fs 3.7e+04', not CORNER NOMINAL CORNER WORST}
    corner  {fs 3.7e+04 xx 1.4e+04}   {'fs 3.7e+04 xx 1.4e+04', not CORNER NOMINAL CORNER WORST}
    number  {fs 3.7e+04 fs many}      {'fs 3.7e+04 fs many', not CORNER NOMINAL CORNER WORST}
} {
    test compare-worst-garbled-$name "a garbled worst entry fails: $name" -body {
        set design [::bugram::design::load gc2t $compare_design]
        dict set design predicted worst retention_us $value
        compare_table $design
    } -returnCodes error -result "compare: the design has worst retention_us $message"
}

test compare-prediction-garbled {a prediction that is not a number fails} -body {
    set design [::bugram::design::load gc2t $compare_design]
    dict set design predicted tt retention_us {1.3e+05 some}
    compare_table $design
} -returnCodes error -result {compare: the design predicts retention_us at tt as '1.3e+05 some', not one or two values, each a number or never}

test compare-corner-garbled {a corner entry that is not figures and values fails} -body {
    set design [::bugram::design::load gc2t $compare_design]
    dict set design predicted ss {zero_v 0.21 retention_us}
    compare_table $design
} -returnCodes error -result {compare: the design predicts 'zero_v 0.21 retention_us' at ss, not a list of figures and values}

test compare-prediction-mixed {a pair at one corner and a number at another fails} -body {
    set design [::bugram::design::load gc2t $compare_design]
    dict set design predicted fs retention_us 3.7e+04
    compare_table $design
} -returnCodes error -result {compare: the design predicts retention_us as a pair at some corners and as a number at others}

test compare-no-predicted {a design without predicted figures fails} -body {
    ::bugram::compare::report gc2t [compare_case design_no_predicted.tcl] $compare_results
} -returnCodes error -result {compare: design file tests/cases/compare/design_no_predicted.tcl holds no predicted figures; write it with bugram size -write}

test compare-no-design {a missing design file fails} -body {
    ::bugram::compare::report gc2t [compare_case absent.tcl] $compare_results
} -returnCodes error -result "compare: no design file [compare_case absent.tcl]"

# END TO END
# The case by hand. retention_us at fs: predicted nominal 3.7e+04 us against
# the simulated nominal 20000 us, 37000 / 20000 = 1.85 > 1.5, flagged. Its
# worst corner is fs on both sides (20000 is the least of 104000, 85000 and
# 20000), so it is flagged at 1.85 too, while its worst sample is
# 14000 / 12000 (fs sample 2, the least of 16000, 12000 and 15000) = 1.17.
# zero_v at fs is 0.16 / 0, infinite. t90_ns at tt is 4.5 / 7.0 = 0.643,
# below 1 / 1.5 = 0.667, while its worst corner is ss on both sides,
# 8.5 / 10 = 0.85. sep_mv's worst corner is fs predicted and ss simulated,
# 379 / 364 = 1.04. The worst sample of sep_mv, 223 / 150 = 1.487, lies just
# inside the limit.
test compare-table {the flagged lines of the hand-written case} -body {
    set lines [compare_lines [::bugram::compare::report gc2t $compare_design $compare_results]]
    set at [lsearch $lines "4 of 18 lines flagged*"]
    list [lindex $lines $at] [lrange $lines $at+1 end]
} -result {{4 of 18 lines flagged beyond a factor of 1.5} {{zero_v retention.v0_release_v fs 0.1600 0.000 inf flagged} {retention_us retention.tret_us fs 37000 20000 1.85 flagged} {retention_us retention.tret_us worst corner 37000 at fs 20000 at fs 1.85 flagged} {t90_ns write.t90_ns tt 4.500 7.000 0.643 flagged}}}

test compare-table-lines {every line of the table, in the order of the mapping} -body {
    set lines [compare_lines [::bugram::compare::report gc2t $compare_design $compare_results]]
    lrange $lines 2 20
} -result {{figure bench figure line predicted simulated ratio} {zero_v retention.v0_release_v tt 0.1700 0.1800 0.944} {zero_v retention.v0_release_v ss 0.2100 0.2200 0.955} {zero_v retention.v0_release_v fs 0.1600 0.000 inf flagged} {zero_v retention.v0_release_v worst corner 0.2100 at ss 0.2200 at ss 0.955} {retention_us retention.tret_us tt 130000 104000 1.25} {retention_us retention.tret_us ss 107000 85000 1.26} {retention_us retention.tret_us fs 37000 20000 1.85 flagged} {retention_us retention.tret_us worst corner 37000 at fs 20000 at fs 1.85 flagged} {retention_us retention.tret_us worst sample 14000 at fs 12000 at fs sample 2 of 3 1.17} {t90_ns write.t90_ns tt 4.500 7.000 0.643 flagged} {t90_ns write.t90_ns ss 8.500 10.00 0.85} {t90_ns write.t90_ns fs 1.200 1.250 0.96} {t90_ns write.t90_ns worst corner 8.500 at ss 10.00 at ss 0.85} {sep_mv read.sep_mv tt 380.0 385.0 0.987} {sep_mv read.sep_mv ss 382.0 364.0 1.05} {sep_mv read.sep_mv fs 379.0 376.0 1.01} {sep_mv read.sep_mv worst corner 379.0 at fs 364.0 at ss 1.04} {sep_mv read.sep_mv worst sample 223.0 at fs 150.0 at fs sample 2 of 3 1.49}}

test compare-partial {results that lack a predicted corner give no worst lines, and say so} -body {
    set lines [compare_lines [::bugram::compare::report gc2t $compare_design [compare_case results_no_ss.csv]]]
    list [llength [lsearch -all -regexp $lines { worst (corner|sample) }]] [lsearch -inline -glob $lines "predicted at*"] \
        [lsearch -inline -glob $lines "* lines flagged*"]
} -result {0 {predicted at ss but not simulated, so no worst lines: zero_v, retention_us, t90_ns, sep_mv} {3 of 8 lines flagged beyond a factor of 1.5}}

test compare-header {the header names both files and the calls that wrote them} -body {
    lindex [split [::bugram::compare::report gc2t $compare_design $compare_results] \n] 0
} -result {gc2t: predicted in tests/cases/compare/design.tcl (bugram size -topo 2T -mw pfet_01v8_hvt -mr nfet_01v8_lvt -vdd 0.9 -rows 16 -tret 100u -corners tt,ss,fs -samples 3), simulated in tests/cases/compare/results.csv (bugram bench gc2t -corners tt,ss,fs -mc 3 -seed 11 through ngspice at commit 3821025)}

# SHELL
test compare-shell-flags {bin/bugram exits 0 with flagged lines} -body {
    lassign [compare_shell compare gc2t -design $compare_design -results $compare_results] code output
    list $code [llength [lsearch -all [split $output \n] "retention_us *flagged"]]
} -result {0 4}

test compare-shell-fewer-corners {bin/bugram exits 0 on a design for fewer corners, and lists the corner it lacks} -body {
    lassign [compare_shell compare gc2t -design [compare_case design_no_tt.tcl] -results $compare_results] code output
    list $code [lsearch -all -inline [split $output \n] "simulated at*"]
} -result {0 {{simulated at tt, a corner not predicted: zero_v, retention_us, t90_ns, sep_mv}}}

test compare-shell-never {bin/bugram exits 0 on never on both sides} -body {
    lassign [compare_shell compare gc2t -design [compare_case design_never.tcl] -results [compare_case results_never.csv]] code output
    list $code [lsearch -inline [split $output \n] "* lines flagged*"]
} -result {0 {3 of 5 lines flagged beyond a factor of 1.5}}

test compare-shell-rows {bin/bugram exits 1 with one line on a design for other rows} -body {
    compare_shell compare gc2t -design [compare_case design_rows_64.tcl] -results $compare_results
} -result {1 {bugram: compare: design file tests/cases/compare/design_rows_64.tcl is sized for 64 rows; allowed: 16, the rows of the read column in benches/read.sch}}

test compare-shell-garbled {bin/bugram exits 1 with one line on a garbled results file} -body {
    compare_shell compare gc2t -design $compare_design -results [compare_case word_sample.csv]
} -result [list 1 "bugram: compare: results file [compare_case word_sample.csv]: line 4 'retention.tret_us,fs,first,20000': sample 'first' is neither nominal nor a whole number from 1"]

test compare-shell-no-worst {bin/bugram exits 1 with one line on a design without worst} -body {
    compare_shell compare gc2t -design [compare_case design_no_worst.tcl] -results $compare_results
} -result {1 {bugram: compare: design file tests/cases/compare/design_no_worst.tcl has no worst entry in predicted; write it again with bugram size -write}}

test compare-shell-missing {bin/bugram exits 1 with one line on a missing results file} -body {
    compare_shell compare gc2t -design $compare_design -results [compare_case absent.csv]
} -result [list 1 "bugram: compare: no results file [compare_case absent.csv]"]

test compare-block {a missing block fails} -body {
    bugram compare -design $compare_design
} -returnCodes error -result {compare: name a block; allowed: gc2t}

test compare-option {an unknown option fails} -body {
    bugram compare gc2t -corners tt
} -returnCodes error -result {compare: unknown option '-corners'; allowed: -design, -results}

cleanupTests
