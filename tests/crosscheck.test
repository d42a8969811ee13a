package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing crosscheck.tcl]

set cases [file join $root tests cases crosscheck]
set scratch [file join $root build tests crosscheck]
file delete -force $scratch
file mkdir $scratch

proc case_text {case name} {
    return [::crosscheck::read_text [file join $::cases $case $name]]
}

# A run folder under the scratch folder: run.sp of the case, the tile of the
# retention case and a run.log with the given text. The logs are kept as
# run.log.txt in the cases, because git ignores *.log.
proc make_run {name case log} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $case run.sp] [file join $folder run.sp]
    file copy [file join $::cases retention_fs cells.spice] [file join $folder cells.spice]
    ::crosscheck::write_text [file join $folder run.log] $log
    return $folder
}

# The case's log with some lines replaced (a line mapped to "" is dropped).
proc edited_log {case args} {
    set lines {}
    foreach line [split [case_text $case run.log.txt] \n] {
        if {[dict exists $args $line]} {
            set line [dict get $args $line]
            if {$line eq ""} {
                continue
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Runs the script as make does and returns its exit code, output and error output.
proc run_script {args} {
    set stdout [file join $::scratch stdout]
    set stderr [file join $::scratch stderr]
    set status [catch {exec [info nameofexecutable] [file join $::root sizing crosscheck.tcl] {*}$args > $stdout 2> $stderr} - options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set output [string trimright [::crosscheck::read_text $stdout] \n]
    set errors [string trimright [::crosscheck::read_text $stderr] \n]
    return [list $code $output $errors]
}

proc out {name} {
    return [file join $::scratch runs $name]
}

# JUDGEMENT
test crosscheck-ratio-inside {bench over hand of 1.49 and 1/1.49 pass} -body {
    list [lindex [::crosscheck::judge tret_us 1.49 1.0] 0] [lindex [::crosscheck::judge tret_us 1.0 1.49] 0]
} -result {1 1}

test crosscheck-ratio-outside {bench over hand of 1.51 and 1/1.51 fail} -body {
    list [lindex [::crosscheck::judge tret_us 1.51 1.0] 0] [lindex [::crosscheck::judge tret_us 1.0 1.51] 0]
} -result {0 0}

test crosscheck-ratio-bounds {1.5 and 1/1.5 lie inside} -body {
    list [lindex [::crosscheck::judge t90_ns 1.5 1.0] 0] [lindex [::crosscheck::judge t90_ns 1.0 1.5] 0]
} -result {1 1}

test crosscheck-ratio-line {one line names the figure, both values and their ratio} -body {
    lindex [::crosscheck::judge tret_us 30956 28998.4] 1
} -result {crosscheck tret_us: bench 30956, hand 28998, ratio 1.068}

test crosscheck-ratio-negative {a hand figure below zero fails} -body {
    ::crosscheck::judge t90_ns 8.0 -8.0
} -result {0 {crosscheck t90_ns: bench 8, hand -8, ratio none}}

# HAND FIGURES
test crosscheck-retention-hand {C_SN times the swing over the leak, in us} -body {
    format %.6f [::crosscheck::retention_hand 1e-15 4e-15 0.2 0.35]
} -result 37500.000000

test crosscheck-retention-hand-sign {a leak out of SN does not raise a 0} -body {
    ::crosscheck::retention_hand 1e-15 -4e-15 0.2 0.35
} -returnCodes error -result {the leak into SN is -4e-15 A, so a 0 does not rise}

test crosscheck-write-levels {40 midpoints from the start to 90 % of the swing} -body {
    lassign [::crosscheck::write_levels 1.1 0.1 40] step levels
    list [format %.6f $step] [llength $levels] [lindex $levels 0] [lindex $levels end]
} -result {0.022500 40 1.088750 0.211250}

test crosscheck-write-hand {constant C and current give C times 90 % of the swing over I, in ns} -body {
    lassign [::crosscheck::write_levels 1.1 0.1 40] step levels
    set points [lmap level $levels {list $level 1e-15 1e-7}]
    format %.6f [::crosscheck::write_hand $step $points]
} -result [format %.6f [expr {1e-15 * 0.9 / 1e-7 * 1e9}]]

test crosscheck-write-hand-varying {each step uses its own C and current} -body {
    format %.6f [::crosscheck::write_hand 0.1 {{0.95 2e-15 1e-6} {0.85 1e-15 1e-8}}]
} -result [format %.6f [expr {(2e-15 * 0.1 / 1e-6 + 1e-15 * 0.1 / 1e-8) * 1e9}]]

test crosscheck-write-hand-sign {a current into SN does not write a 0} -body {
    ::crosscheck::write_hand 0.1 {{0.95 2e-15 1e-6} {0.85 1e-15 -1e-9}}
} -returnCodes error -result {the current out of SN is -1e-9 A at 0.85 V, so the 0 is not written}

test crosscheck-write-points {every level has an alter, an op and an ac, and prints three figures} -body {
    set text [::crosscheck::write_points {1.0 0.5}]
    list [regexp -all {alter vsn dc = } $text] [regexp -all -line {^op$} $text] [regexp -all {ac lin 1 } $text] \
        [regexp -all -inline {point[0-9]+\.[a-z_]+} $text]
} -result {2 2 2 {point1.level_v point1.current_a point1.csn_f point2.level_v point2.current_a point2.csn_f}}

test crosscheck-decks-placeholders {every deck holds every placeholder the script fills} -body {
    set missing {}
    foreach {deck keys} {
        crosscheck_retention.sp {VDD_LEVEL SN_LEVEL TILE_INSTANCE FREQUENCY}
        crosscheck_write.sp {VDD_LEVEL VNEG_LEVEL SN_LEVEL TILE_INSTANCE LEVEL_POINTS}
        crosscheck_read.sp {VDD_LEVEL RWL_OHMS RBL_LEVEL PERIPHERY_CELLS ARRAY_INSTANCES PERIPHERY_INSTANCES
            ROW0_0_LEVEL ROW0_1_LEVEL ROW0_2_LEVEL ROW0_3_LEVEL PARTNER_LEVEL BACKGROUND_LEVEL RWL_POINTS RBL_POINTS}
    } {
        set text [::crosscheck::read_text [file join $root sizing $deck]]
        foreach key $keys {
            if {[string first $key $text] < 0} {
                lappend missing $deck:$key
            }
        }
    }
    set missing
} -result {}

# PARSING
test crosscheck-figures {report lines are read, a .meas line with more words is kept as text} -body {
    set figures [::crosscheck::figures "v0_peak = 8.9e-01 at= 2.0e-01\ntret_us = 30956\n  lower_bound=0\nnote: no figure"]
    list [::crosscheck::figure $figures run.log tret_us] [::crosscheck::figure $figures run.log lower_bound] \
        [catch {::crosscheck::figure $figures run.log v0_peak} message] $message
} -result {30956 0 1 {run.log: v0_peak is '8.9e-01 at= 2.0e-01', not a number}}

test crosscheck-figure-twice {a figure printed twice with different values fails} -body {
    ::crosscheck::figure [::crosscheck::figures "t90_ns = 8\nt90_ns = 9"] run.log t90_ns
} -returnCodes error -result {run.log: t90_ns is printed more than once, as 8 and 9}

test crosscheck-figure-nan {nan is not a number} -body {
    ::crosscheck::figure [::crosscheck::figures "t90_ns = nan"] run.log t90_ns
} -returnCodes error -result {run.log: t90_ns is 'nan', not a number}

test crosscheck-params {design values of run.sp with their scale letters} -body {
    set params [::crosscheck::params run.sp ".param vdd=0.9\n.param vneg = -800m v0_max=0.35 t_b={t_a+width}\n.param VDD=0.9"]
    lmap key {vdd vneg v0_max} {::crosscheck::spice_number [dict get $params $key]}
} -result {0.9 -0.8 0.35}

test crosscheck-params-twice {run.sp that sets vdd to two values fails} -body {
    ::crosscheck::params run.sp ".param vdd=0.9\n.param vdd=1.0"
} -returnCodes error -result {run.sp: .param vdd is set twice, to 0.9 and 1.0}

test crosscheck-param-expression {a design value given as an expression fails} -body {
    ::crosscheck::param [dict create folder $scratch params {vneg {{-vdd}}}] vneg
} -returnCodes error -match glob -result {*run.sp: .param vneg is '{-vdd}', not a number}

test crosscheck-header {the lines before the cells, a relative include anchored in the bench folder} -body {
    set text ".include \$PDK_ROOT/models.spice\n.lib corner.lib ss\n.temp 27\n.include cells.spice\nVdd VDD 0 0.9"
    split [::crosscheck::header /runs/ss/run.sp $text] \n
} -result {{.include $PDK_ROOT/models.spice} {.lib /runs/ss/corner.lib ss} {.temp 27}}

test crosscheck-header-missing {run.sp without .include cells.spice fails} -body {
    ::crosscheck::header /runs/ss/run.sp ".temp 27\n.include tile.spice"
} -returnCodes error -result {/runs/ss/run.sp: no .include cells.spice}

test crosscheck-tile {the instance follows the port order of the subcircuit} -body {
    ::crosscheck::tile cells.spice ".subckt gc2t_tile VDD VSS WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1\nX0 RBL0 x00_sn RWL0 VSS n\n.ends" x00_sn
} -result {Xdut VDD VSS WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 gc2t_tile}

test crosscheck-tile-no-sn {a tile without x01_sn fails} -body {
    ::crosscheck::tile cells.spice [case_text retention_fs cells.spice] x01_sn_missing
} -returnCodes error -result {cells.spice: no net x01_sn_missing}

test crosscheck-tile-ports {a tile with other ports fails} -body {
    ::crosscheck::tile cells.spice ".subckt gc2t_tile WWL0 WBL0 RBL0 RWL0 VDD VSS\n.ends" x00_sn
} -returnCodes error -result {cells.spice: gc2t_tile has ports 'WWL0 WBL0 RBL0 RWL0 VDD VSS', expected WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 VDD VSS}

# RETENTION INPUTS
test crosscheck-retention-inputs {the example run gives the start of the slow rise and V0_max} -body {
    set bench [::crosscheck::bench [make_run inputs retention_fs [case_text retention_fs run.log.txt]]]
    set inputs [::crosscheck::retention_inputs $bench]
    lmap key {tret start v0_max vdd} {dict get $inputs $key}
} -result {30956 0.22635 0.35 0.9}

test crosscheck-lower-bound {lower_bound 1 fails with one line} -body {
    set folder [make_run lower_bound retention_fs [edited_log retention_fs {lower_bound = 0} {lower_bound = 1}]]
    run_script retention $folder -out [out lower_bound]
} -match glob -result {1 {} {crosscheck: *lower_bound/run.log: lower_bound is 1, no level left its bound in the span, so tret_us has no hand figure}}

test crosscheck-retention-one-set {tret1_us below tret0_us set tret_us and fails} -body {
    set log [edited_log retention_fs {tret_us = 30956} {tret_us = 20000} {tret1_us = 200000} {tret1_us = 20000}]
    ::crosscheck::retention_inputs [::crosscheck::bench [make_run one_set retention_fs $log]]
} -returnCodes error -match glob -result {*one_set/run.log: tret_us is 20000 but tret0_us is 30956, so a 1 set tret_us *}

test crosscheck-missing-log {a run folder without run.log fails with one line} -body {
    set folder [make_run no_log retention_fs {}]
    file delete [file join $folder run.log]
    run_script retention $folder -out [out no_log]
} -match glob -result {1 {} {crosscheck: *no_log/run.log: no such file}}

test crosscheck-missing-cells {a run folder without cells.spice fails with one line} -body {
    set folder [make_run no_cells retention_fs [case_text retention_fs run.log.txt]]
    file delete [file join $folder cells.spice]
    run_script retention $folder -out [out no_cells]
} -match glob -result {1 {} {crosscheck: *no_cells/cells.spice: no such file}}

test crosscheck-missing-folder {a run folder that does not exist fails with one line} -body {
    run_script write [file join $scratch absent] -out [out absent]
} -match glob -result {1 {} {crosscheck: *absent: no such run folder}}

test crosscheck-garbled-figure {a figure line with a garbled number fails with one line} -body {
    set folder [make_run garbled retention_fs [edited_log retention_fs {tret0_us = 30956} {tret0_us = 30.9.56}]]
    run_script retention $folder -out [out garbled]
} -match glob -result {1 {} {crosscheck: *garbled/run.log: tret0_us is '30.9.56', not a number}}

test crosscheck-missing-figure {a run.log without v0_after_partner_v fails with one line} -body {
    set folder [make_run no_figure retention_fs [edited_log retention_fs {v0_after_partner_v = 0.22635} {}]]
    run_script retention $folder -out [out no_figure]
} -match glob -result {1 {} {crosscheck: *no_figure/run.log: no figure v0_after_partner_v}}

test crosscheck-usage {an unknown comparison fails with one line} -body {
    run_script hold [file join $cases retention_fs]
} -result {1 {} {crosscheck: usage: crosscheck.tcl retention|write|read RUN_FOLDER ?-out FOLDER? ?-design FILE?}}

# WRITE INPUTS
test crosscheck-write-inputs {the write run gives the swing of x01 and VNEG} -body {
    set inputs [::crosscheck::write_inputs [::crosscheck::bench [make_run write_inputs write_ss [case_text write_ss run.log.txt]]]]
    lmap key {t90 from final vdd vneg} {dict get $inputs $key}
} -result {8.0324 1.1662 0.00221751 0.9 -0.8}

test crosscheck-write-one-set {a 1 slower than the 0 set t90_ns and fails} -body {
    set log [edited_log write_ss {t90_ns = 8.0324} {t90_ns = 9.5} {t90_1_ns = 0.1427} {t90_1_ns = 9.5}]
    ::crosscheck::write_inputs [::crosscheck::bench [make_run write_one_set write_ss $log]]
} -returnCodes error -match glob -result {*write_one_set/run.log: t90_ns is 9.5 but t90_0_ns is 8.0324, so the 1 set t90_ns *}

test crosscheck-write-no-vneg {a write run.sp without VNEG fails} -body {
    set folder [make_run write_no_vneg write_ss [case_text write_ss run.log.txt]]
    set text [string map {{.param vneg=-0.8 } {.param }} [case_text write_ss run.sp]]
    ::crosscheck::write_text [file join $folder run.sp] $text
    ::crosscheck::write_inputs [::crosscheck::bench $folder]
} -returnCodes error -match glob -result {*write_no_vneg/run.sp: no .param vneg}

test crosscheck-out-folder {a run folder of something else is not overwritten} -body {
    set folder [make_run other retention_fs [case_text retention_fs run.log.txt]]
    lassign [run_script retention $folder -out $folder] code output errors
    list $code $errors [file exists [file join $folder run.log]]
} -match glob -result {1 {crosscheck: *other holds no crosscheck run and is left alone} 1}

# NGSPICE
test crosscheck-ngspice-failure {a model include that ngspice cannot read fails with one line} -body {
    set folder [make_run bad_models retention_fs [case_text retention_fs run.log.txt]]
    set text [string map {parameters_fet_fs.spice parameters_fet_nokit.spice} [case_text retention_fs run.sp]]
    ::crosscheck::write_text [file join $folder run.sp] $text
    lassign [run_script retention $folder -out [out bad_models]] code output errors
    list $code $output [llength [split $errors \n]] [string match {crosscheck: ngspice*} $errors]
} -result {1 {} 1 1}

# Runs ngspice on the example retention run at fs, about 0.5 s.
test crosscheck-retention-example {the example retention run against its hand figure} -body {
    set folder [make_run example retention_fs [case_text retention_fs run.log.txt]]
    lassign [run_script retention $folder -out [out example]] code output errors
    regexp {^crosscheck tret_us: bench 30956, hand ([0-9.e+]+), ratio ([0-9.]+)$} $output -> hand ratio
    list $code $errors [expr {$ratio >= 1 / 1.5 && $ratio <= 1.5}] \
        [file exists [file join [out example] hand.txt]] [file exists [file join [out example] .spiceinit]]
} -result {0 {} 1 1 1}

# READ
# A read run folder: run.sp of the case, the gc2t_array of case read_fs and
# a run.log with the given text.
proc make_read_run {name case log} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $case run.sp] [file join $folder run.sp]
    file copy [file join $::cases read_fs cells.spice] [file join $folder cells.spice]
    ::crosscheck::write_text [file join $folder run.log] $log
    return $folder
}

proc read_inputs_of {log} {
    set inputs [::crosscheck::read_inputs [::crosscheck::bench [make_read_run read_inputs read_fs $log]]]
    lmap key {vdd rbl row0 partner background} {dict get $inputs $key}
}

set rbl_line {rbl1_zeros_v        =  4.690505e-01}
set design [file join $cases read_fs design.tcl]

test crosscheck-read-inputs {the fs run gives RBL1 at the sense time, row 0 before the read, partner and background} -body {
    read_inputs_of [case_text read_fs run.log.txt]
} -result {0.9 4.690505e-01 {8.209357e-01 8.082755e-01 3.507388e-01 3.641518e-01} 1.361273e-01 1.222311e-01}

test crosscheck-read-just-fallen {RBL1 just below VDD is taken} -body {
    lindex [read_inputs_of [edited_log read_fs $rbl_line {rbl1_zeros_v = 0.8999}]] 1
} -result 0.8999

test crosscheck-read-not-fallen {RBL1 at VDD at the sense time fails} -body {
    read_inputs_of [edited_log read_fs $rbl_line {rbl1_zeros_v = 0.9}]
} -returnCodes error -match glob -result {*read_inputs/run.log: rbl1_zeros_v is 0.9, not below VDD 0.9, so RBL1 has not fallen}

test crosscheck-read-at-vss {RBL1 at VSS at the sense time fails, just above is taken} -body {
    list [catch {read_inputs_of [edited_log read_fs $rbl_line {rbl1_zeros_v = 0}]} message] \
        [string match {*rbl1_zeros_v is 0, not above VSS} $message] \
        [lindex [read_inputs_of [edited_log read_fs $rbl_line {rbl1_zeros_v = 1e-4}]] 1]
} -result {1 1 1e-4}

test crosscheck-read-levels {starts and middles of equal steps from VDD down to RBL1} -body {
    lassign [::crosscheck::read_levels 0.9 0.5 40] step starts middles
    list [format %.6f $step] [llength $starts] [lindex $starts 0] [lindex $starts end] \
        [llength $middles] [lindex $middles 0] [lindex $middles end]
} -result {0.010000 40 0.900000 0.510000 40 0.895000 0.505000}

test crosscheck-read-levels-inverted {a low end at or above the high end has no steps} -body {
    ::crosscheck::read_levels 0.9 0.9 40
} -returnCodes error -result {no steps from 0.9 V down to 0.9 V}

test crosscheck-read-step {the ratio at the start sets the middle, the ratio at the middle the end, in either order} -body {
    lmap pair {{0.1 0.2} {0.2 0.1}} {
        lassign $pair first middle
        lassign [::crosscheck::read_step {0.6 0.3} 0.01 [list $first 0] [list $middle 0]] half next
        lmap level [concat $half $next] {format %.6f $level}
    }
} -result {{0.599500 0.300000 0.598000 0.300000} {0.599000 0.300000 0.599000 0.300000}}

test crosscheck-read-hand {constant C and current give C times the swing over I, in ns} -body {
    lassign [::crosscheck::read_levels 0.9 0.5 40] step starts middles
    set points [lmap level $middles {list $level 17e-15 2e-7}]
    format %.6f [::crosscheck::read_hand $step $points]
} -result [format %.6f [expr {17e-15 * 0.4 / 2e-7 * 1e9}]]

test crosscheck-read-hand-varying {each step uses its own C and current, in either order} -body {
    list [format %.6f [::crosscheck::read_hand 0.1 {{0.85 2e-14 4e-7} {0.75 1e-14 1e-7}}]] \
        [format %.6f [::crosscheck::read_hand 0.1 {{0.85 1e-14 1e-7} {0.75 2e-14 4e-7}}]]
} -result [lrepeat 2 [format %.6f [expr {(2e-14 * 0.1 / 4e-7 + 1e-14 * 0.1 / 1e-7) * 1e9}]]]

test crosscheck-read-hand-no-current {a step without current out of RBL1 fails} -body {
    ::crosscheck::read_hand 0.1 {{0.85 2e-14 4e-7} {0.75 1e-14 0}}
} -returnCodes error -result {the current out of RBL1 is 0 A at 0.75 V, so RBL1 does not fall there}

test crosscheck-read-hand-no-load {a step without capacitance fails} -body {
    ::crosscheck::read_hand 0.1 {{0.85 0 4e-7}}
} -returnCodes error -result {C_RBL is 0 F at 0.85 V, not positive}

test crosscheck-read-points {every point alters the line and row 0, runs an op and an ac, and prints its figures} -body {
    set text [::crosscheck::read_points rbl vrbl1 rbl1 0.1 {0.9 0.8} {0.85 0.75}]
    list [regexp -all {alter vrbl1 dc = } $text] [regexp -all {alter vrow0_[0-3] dc = } $text] \
        [regexp -all -line {^op$} $text] [regexp -all {ac lin 1 } $text] \
        [lsort -unique [regexp -all -inline {rbl\.[a-z]+[0-9]+\.[a-z0-9_]+} $text]] \
        [regexp -all -inline -line {^let next = \$row0_1_start .*$} $text] [regexp -all -inline {set row0_1_[a-z]+} $text]
} -result {4 16 4 4 {rbl.middle1.crbl_f rbl.middle1.current_a rbl.middle1.level_v rbl.middle1.row0_0_coupling rbl.middle1.row0_0_v rbl.middle1.row0_1_coupling rbl.middle1.row0_1_v rbl.middle1.row0_2_coupling rbl.middle1.row0_2_v rbl.middle1.row0_3_coupling rbl.middle1.row0_3_v rbl.middle2.crbl_f rbl.middle2.current_a rbl.middle2.level_v rbl.middle2.row0_0_coupling rbl.middle2.row0_0_v rbl.middle2.row0_1_coupling rbl.middle2.row0_1_v rbl.middle2.row0_2_coupling rbl.middle2.row0_2_v rbl.middle2.row0_3_coupling rbl.middle2.row0_3_v rbl.start1.crbl_f rbl.start1.current_a rbl.start1.level_v rbl.start1.row0_0_coupling rbl.start1.row0_0_v rbl.start1.row0_1_coupling rbl.start1.row0_1_v rbl.start1.row0_2_coupling rbl.start1.row0_2_v rbl.start1.row0_3_coupling rbl.start1.row0_3_v rbl.start2.crbl_f rbl.start2.current_a rbl.start2.level_v rbl.start2.row0_0_coupling rbl.start2.row0_0_v rbl.start2.row0_1_coupling rbl.start2.row0_1_v rbl.start2.row0_2_coupling rbl.start2.row0_2_v rbl.start2.row0_3_coupling rbl.start2.row0_3_v} {{let next = $row0_1_start - coupling * 0.05} {let next = $row0_1_start - coupling * 0.1} {let next = $row0_1_start - coupling * 0.05} {let next = $row0_1_start - coupling * 0.1}} {{set row0_1_middle} {set row0_1_start} {set row0_1_middle} {set row0_1_start}}}

# The log lines of a path of two steps of 0.1 V from 0.9 V, with row 0 of
# the four columns following the midpoint rule from the given levels and the
# ratios of each point: {start1 middle1 start2 middle2}.
proc path_log {levels ratios} {
    set lines {}
    set index 0
    foreach {first middle} $ratios start {0.9 0.8} half {0.85 0.75} {
        incr index
        lassign [::crosscheck::read_step $levels 0.1 [lrepeat 4 $first] [lrepeat 4 $middle]] halves next
        foreach point [list start$index middle$index] level [list $start $half] rows [list $levels $halves] ratio [list $first $middle] {
            lappend lines "rbl.$point.level_v = $level" "rbl.$point.current_a = 1e-07" "rbl.$point.crbl_f = 2e-14"
            foreach column {0 1 2 3} row $rows {
                lappend lines "rbl.$point.row0_${column}_v = [format %.6f $row]" "rbl.$point.row0_${column}_coupling = $ratio"
            }
        }
        set levels $next
    }
    return [join $lines \n]
}

proc read_path_of {text} {
    set figures [::crosscheck::figures $text]
    lassign [::crosscheck::read_path $figures run.log rbl {0.6 0.6 0.2 0.2} 0.1 {0.9 0.8} {0.85 0.75}] points end
    list [llength $points] [lmap level $end {format %.6f $level}]
}

test crosscheck-read-path {a path whose row 0 follows the midpoint rule gives its points and the levels after it} -body {
    read_path_of [path_log {0.6 0.6 0.2 0.2} {0.1 0.1 0.1 0.1}]
} -result {2 {0.580000 0.580000 0.180000 0.180000}}

test crosscheck-read-path-march {row 0 within 1e-5 V of the midpoint rule passes, just beyond fails} -body {
    set text [path_log {0.6 0.6 0.2 0.2} {0.1 0.1 0.1 0.1}]
    set inside [string map {{rbl.middle2.row0_1_v = 0.585000} {rbl.middle2.row0_1_v = 0.585009}} $text]
    set outside [string map {{rbl.middle2.row0_1_v = 0.585000} {rbl.middle2.row0_1_v = 0.585011}} $text]
    list [lindex [read_path_of $inside] 0] [catch {read_path_of $outside} message] $message
} -result {2 1 {run.log: rbl.middle2.row0_1_v is 0.585011, the midpoint rule gives 0.585000}}

test crosscheck-read-path-ratio-bounds {coupling ratios of 0 and 0.999 pass, -1e-6 and 1 fail} -body {
    list [lindex [read_path_of [path_log {0.6 0.6 0.2 0.2} {0 0 0 0}]] 0] \
        [lindex [read_path_of [path_log {0.6 0.6 0.2 0.2} {0.999 0 0 0}]] 0] \
        [catch {read_path_of [path_log {0.6 0.6 0.2 0.2} {0.1 -1e-6 0.1 0.1}]} message] $message \
        [catch {read_path_of [path_log {0.6 0.6 0.2 0.2} {0.1 0.1 1 0.1}]} message] $message
} -result {2 2 1 {run.log: rbl.middle1.row0_0_coupling is -1e-6, not a coupling ratio} 1 {run.log: rbl.start2.row0_0_coupling is 1, not a coupling ratio}}

test crosscheck-read-path-level {a line away from the level the deck set fails} -body {
    read_path_of [string map {{rbl.start2.level_v = 0.8} {rbl.start2.level_v = 0.81}} [path_log {0.6 0.6 0.2 0.2} {0.1 0.1 0.1 0.1}]]
} -returnCodes error -result {run.log: rbl.start2.level_v is 0.81, the deck held it at 0.8}

test crosscheck-read-path-missing {a path without a coupling ratio fails} -body {
    read_path_of [string map {{rbl.middle1.row0_3_coupling = 0.1} {}} [path_log {0.6 0.6 0.2 0.2} {0.1 0.1 0.1 0.1}]]
} -returnCodes error -result {run.log: no figure rbl.middle1.row0_3_coupling}

test crosscheck-read-nets {row 0 of every column floats, column 1 has its partner and background, the rest is at VSS} -body {
    lmap {port array} {x00_x00_sn 0 x00_x01_sn 0 x01_x00_sn 0 x01_x01_sn 0 x00_x11_sn 0 x10_x01_sn 0 x10_x11_sn 0
        x00_x01_sn 1 x10_x11_sn 3 x00_x00_sn 1 x00_x10_sn 0 x11_x10_sn 2 RWL0 0 RWL0 1 RWL3 0 RBL1 2 RBL2 0 WWL2 1 WBL1 0} {
        ::crosscheck::read_net $port $array
    }
} -result {ROW0_0 ROW0_1 ROW0_2 ROW0_3 PARTNER BACKGROUND BACKGROUND BACKGROUND BACKGROUND VSS VSS VSS RWL0 RWLH RWLH RBL1 RBLH WWL WBL}

test crosscheck-read-net-unknown {a port the column does not know fails} -body {
    ::crosscheck::read_net VPWR 0
} -returnCodes error -result {gc2t_array port VPWR has no net in the read column}

test crosscheck-read-arrays {four arrays in the port order of the subcircuit, RWL0 and row 0 in array 0 alone} -body {
    set ports [concat $::crosscheck::array_ports [::crosscheck::array_storage]]
    set lines [split [::crosscheck::read_arrays $ports] \n]
    list [llength $lines] [lrange [lindex $lines 0] 0 18] [lrange [lindex $lines 0] 19 end] \
        [lrange [lindex $lines 3] 0 18] [lrange [lindex $lines 3] 19 end]
} -result {4 {xa0 WWL WWL WWL WWL RWL0 RWLH RWLH RWLH WBL WBL WBL WBL RBLH RBL1 RBLH RBLH VDD VSS} {ROW0_0 ROW0_1 VSS PARTNER ROW0_2 ROW0_3 VSS VSS VSS BACKGROUND VSS BACKGROUND VSS VSS VSS VSS gc2t_array} {xa3 WWL WWL WWL WWL RWLH RWLH RWLH RWLH WBL WBL WBL WBL RBLH RBL1 RBLH RBLH VDD VSS} {VSS BACKGROUND VSS BACKGROUND VSS VSS VSS VSS VSS BACKGROUND VSS BACKGROUND VSS VSS VSS VSS gc2t_array}}

# A gc2t_array of one device on every storage node.
proc array_text {first last} {
    set lines [list $first $last]
    set index 0
    foreach net [::crosscheck::array_storage] {
        lappend lines "X[incr index] RBL0 $net RWL0 VSS n"
    }
    return [join [concat $lines .ends] \n]
}

test crosscheck-storage-ports {the 16 storage nodes follow the ports of the array, continuation and parameters kept} -body {
    lassign [::crosscheck::storage_ports cells.spice [array_text \
        {.subckt gc2t_array WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL0 WBL1 WBL2 WBL3} {+ RBL0 RBL1 RBL2 RBL3 VDD VSS w=1}]] text ports
    set first [lindex [split $text \n] 0]
    list [llength $ports] [lrange $ports 12 18] [lindex $first end] [lindex $first end-1]
} -result {34 {RBL0 RBL1 RBL2 RBL3 VDD VSS x00_x00_sn} w=1 x11_x11_sn}

test crosscheck-storage-missing {an array without x10_x01_sn fails} -body {
    set text [string map {x10_x01_sn x10_x01_node} [case_text read_fs cells.spice]]
    ::crosscheck::storage_ports cells.spice $text
} -returnCodes error -result {cells.spice: gc2t_array has no net x10_x01_sn}

test crosscheck-storage-outside {a storage node outside the array's subcircuit does not count} -body {
    set text [string map {{X16 RBL0 x11_x11_sn RWL0 VSS n} {}} [array_text \
        {.subckt gc2t_array WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL0 WBL1 WBL2 WBL3 RBL0 RBL1 RBL2 RBL3 VDD VSS} {}]]
    ::crosscheck::storage_ports cells.spice "$text\n.subckt other x11_x11_sn\n.ends"
} -returnCodes error -result {cells.spice: gc2t_array has no net x11_x11_sn}

test crosscheck-storage-tile {cells of tiles without the array fail} -body {
    ::crosscheck::storage_ports cells.spice [case_text retention_fs cells.spice]
} -returnCodes error -result {cells.spice: no .subckt gc2t_array}

test crosscheck-storage-array-ports {an array with other ports fails} -body {
    ::crosscheck::storage_ports cells.spice [array_text {.subckt gc2t_array WWL0 RWL0 WBL0 RBL0 VDD VSS} {}]
} -returnCodes error -result {cells.spice: gc2t_array has ports 'WWL0 RWL0 WBL0 RBL0 VDD VSS', expected WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL0 WBL1 WBL2 WBL3 RBL0 RBL1 RBL2 RBL3 VDD VSS}

test crosscheck-read-periphery {the bench's precharge and sense inverter, one of each on RBL1} -body {
    lassign [::crosscheck::read_periphery run.sp [case_text read_fs run.sp]] cells instances
    list [regexp -all -line {^\.subckt } $cells] [regexp -all -line {^\.ends} $cells] [split $instances \n]
} -result {2 2 {{xpre1 PRE_N RBL1 VDD rbl_precharge} {xsense1 RBL1 DOUT1 VDD VSS sense_inv}}}

test crosscheck-read-no-sense {a read run.sp without sense_inv fails} -body {
    ::crosscheck::read_periphery run.sp [string map {sense_inv sense_amp} [case_text read_fs run.sp]]
} -returnCodes error -result {run.sp: no .subckt sense_inv}

# DESIGN FILE
test crosscheck-design-value {a design value the design does not hold fails} -body {
    ::crosscheck::design_value $design t_sense_us
} -returnCodes error -result {design gc2t has no t_sense_us}

test crosscheck-design-file {the design values come from the file given, the project's design without one} -body {
    set file [file join $scratch design_45.tcl]
    ::crosscheck::write_text $file [string map {{t_sense_ns  60} {t_sense_ns  45}} [case_text read_fs design.tcl]]
    list [::crosscheck::design_value $design t_sense_ns] [::crosscheck::design_value $file t_sense_ns] \
        [expr {[::crosscheck::design_value {} t_sense_ns] == [::bugram::param gc2t t_sense_ns]}]
} -result {60 45 1}

test crosscheck-design-missing {a design file that does not exist fails with one line before any simulation} -body {
    set folder [make_read_run read_no_design read_fs [case_text read_fs run.log.txt]]
    lassign [run_script read $folder -out [out read_no_design] -design [file join $scratch absent.tcl]] code output errors
    list $code $output $errors [file exists [out read_no_design]]
} -match glob -result {1 {} {crosscheck: no design file *absent.tcl} 0}

test crosscheck-design-not-read {a design file given to another comparison fails} -body {
    run_script retention [file join $cases retention_fs] -design $design
} -result {1 {} {crosscheck: -design is taken by the read comparison only}}

test crosscheck-options-odd {an option without its value fails} -body {
    run_script read [file join $cases read_fs] -design
} -result {1 {} {crosscheck: usage: crosscheck.tcl retention|write|read RUN_FOLDER ?-out FOLDER? ?-design FILE?}}

# READ RUNS
test crosscheck-read-missing-folder {a read run folder that does not exist fails with one line} -body {
    run_script read [file join $scratch absent_read] -out [out absent_read] -design $design
} -match glob -result {1 {} {crosscheck: *absent_read: no such run folder}}

test crosscheck-read-missing-figure {a read run.log without background0_read_v fails with one line} -body {
    set folder [make_read_run read_no_figure read_fs [edited_log read_fs {background0_read_v  =  1.222311e-01} {}]]
    run_script read $folder -out [out read_no_figure] -design $design
} -match glob -result {1 {} {crosscheck: *read_no_figure/run.log: no figure background0_read_v}}

test crosscheck-read-missing-row0 {a read run.log without the level of column 2 before the read fails with one line} -body {
    set folder [make_read_run read_no_row0 read_fs [edited_log read_fs {sn0_zeros_before_v  =  3.507388e-01} {}]]
    run_script read $folder -out [out read_no_row0] -design $design
} -match glob -result {1 {} {crosscheck: *read_no_row0/run.log: no figure sn0_zeros_before_v}}

test crosscheck-read-garbled-figure {a read figure with a garbled number fails with one line} -body {
    set folder [make_read_run read_garbled read_fs [edited_log read_fs $rbl_line {rbl1_zeros_v = 0.46.90505}]]
    run_script read $folder -out [out read_garbled] -design $design
} -match glob -result {1 {} {crosscheck: *read_garbled/run.log: rbl1_zeros_v is '0.46.90505', not a number}}

test crosscheck-read-missing-cells {a read run folder without cells.spice fails with one line} -body {
    set folder [make_read_run read_no_cells read_fs [case_text read_fs run.log.txt]]
    file delete [file join $folder cells.spice]
    run_script read $folder -out [out read_no_cells] -design $design
} -match glob -result {1 {} {crosscheck: *read_no_cells/cells.spice: no such file}}

test crosscheck-read-no-storage {an array without x00_x01_sn fails with one line before any simulation} -body {
    set folder [make_read_run read_no_sn read_fs [case_text read_fs run.log.txt]]
    ::crosscheck::write_text [file join $folder cells.spice] [string map {x00_x01_sn x00_x01_node} [case_text read_fs cells.spice]]
    lassign [run_script read $folder -out [out read_no_sn] -design $design] code output errors
    list $code $output $errors [file exists [out read_no_sn]]
} -match glob -result {1 {} {crosscheck: *read_no_sn/cells.spice: gc2t_array has no net x00_x01_sn} 0}

test crosscheck-read-ngspice-failure {a read model include that ngspice cannot read fails with one line} -body {
    set folder [make_read_run read_bad_models read_fs [case_text read_fs run.log.txt]]
    set text [string map {parameters_fet_fs.spice parameters_fet_nokit.spice} [case_text read_fs run.sp]]
    ::crosscheck::write_text [file join $folder run.sp] $text
    lassign [run_script read $folder -out [out read_bad_models] -design $design] code output errors
    list $code $output [llength [split $errors \n]] [string match {crosscheck: ngspice*} $errors]
} -result {1 {} 1 1}

# The runs below each run ngspice on the read column, about 4 s each. The
# sense time compared is that of the design file given, whatever run.sp says.
proc read_example {case {file ""}} {
    if {$file eq ""} {
        set file $::design
    }
    set folder [make_read_run $case $case [case_text $case run.log.txt]]
    lassign [run_script read $folder -out [out $case] -design $file] code output errors
    if {![regexp {^crosscheck t_sense_ns: bench ([0-9.]+), hand ([0-9.]+), ratio ([0-9.]+)$} $output -> bench hand ratio]} {
        return [list $code $output $errors]
    }
    set inside [expr {$ratio >= 1 / 1.5 && $ratio <= 1.5}]
    return [list $code $errors $bench $inside [file exists [file join [out $case] hand.txt]] [file exists [file join [out $case] .spiceinit]]]
}

test crosscheck-read-example {the fs run against the time of its own column to reach RBL1 at the sense time} -body {
    read_example read_fs
} -result {0 {} 60 1 1 1}

test crosscheck-read-design-sense {the fs run judged against the sense time of another design file} -body {
    set file [file join $scratch design_45.tcl]
    ::crosscheck::write_text $file [string map {{t_sense_ns  60} {t_sense_ns  45}} [case_text read_fs design.tcl]]
    read_example read_fs $file
} -result {0 {} 45 1 1 1}

test crosscheck-read-double-load {the fs run with the column load doubled on RBL fails} -body {
    read_example read_fs_double_load
} -result {1 {crosscheck: t_sense_ns: bench over hand is outside 1/1.5 to 1.5} 60 0 1 1}

test crosscheck-read-sense-tripled {the fs run sensed at 180 ns fails against the design's 60 ns} -body {
    read_example read_fs_sense_tripled
} -result {1 {crosscheck: t_sense_ns: bench over hand is outside 1/1.5 to 1.5} 60 0 1 1}

rename make_read_run {}
rename read_inputs_of {}
rename path_log {}
rename read_path_of {}
rename array_text {}
rename read_example {}
unset rbl_line design

rename case_text {}
rename make_run {}
rename edited_log {}
rename run_script {}
rename out {}
cleanupTests
