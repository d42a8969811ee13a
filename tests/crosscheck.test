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
        crosscheck_read.sp {VDD_LEVEL PERIPHERY_CELLS ROW_SOURCES TILE_INSTANCES PERIPHERY_INSTANCES SN_SOURCES}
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
} -result {1 {} {crosscheck: usage: crosscheck.tcl retention|write|read RUN_FOLDER ?-out FOLDER?}}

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
# The operating point of the judgement tests gives 500 mV of separation
# below a VDD of 0.9 V, a clamp of 400 mV and 0.5 uA. The bench's figures
# are these times a factor.
proc read_passes {factors} {
    set point {rbl0_v 0.4 rbl1_v 0.9 iclamp_a 5e-7}
    set passes {}
    foreach factor $factors {
        lassign $factor sep clamp current
        set inputs [dict create vdd 0.9 sep_ones_mv [expr {500 * $sep}] vclamp_mv [expr {400 * $clamp}] \
            iclamp_ua [expr {0.5 * $current}]]
        lappend passes [lmap judgement [::crosscheck::read_judge $inputs $point] {lindex $judgement 0}]
    }
    return $passes
}

test crosscheck-read-ratio-inside {each read figure at 1.49 and 1/1.49 of the operating point passes} -body {
    read_passes [list {1.49 1.49 1.49} [lrepeat 3 [expr {1 / 1.49}]]]
} -result {{1 1 1} {1 1 1}}

test crosscheck-read-ratio-outside {each read figure at 1.51 and 1/1.51 of the operating point fails} -body {
    read_passes [list {1.51 1.51 1.51} [lrepeat 3 [expr {1 / 1.51}]]]
} -result {{0 0 0} {0 0 0}}

test crosscheck-read-ratio-one {one figure outside fails alone} -body {
    read_passes [list [list 1.0 [expr {1 / 1.51}] 1.0] {1.0 1.0 1.51}]
} -result {{1 0 1} {1 1 0}}

test crosscheck-read-lines {one line for each figure, the operating point in the bench's units} -body {
    lmap judgement [::crosscheck::read_judge {vdd 0.9 sep_ones_mv 449.27 vclamp_mv 450.12 iclamp_ua 0.57966} \
        {rbl0_v 0.450149 rbl1_v 0.801164 iclamp_a 6.4119e-7}] {lindex $judgement 1}
} -result {{crosscheck sep_ones_mv: bench 449.27, hand 449.85, ratio 0.9987} {crosscheck vclamp_mv: bench 450.12, hand 450.15, ratio 0.9999} {crosscheck iclamp_ua: bench 0.57966, hand 0.64119, ratio 0.904}}

test crosscheck-read-inputs {the read run gives the separation, the clamp and the levels at the sense time} -body {
    set inputs [::crosscheck::read_inputs [::crosscheck::bench [make_run read_inputs read_tt [case_text read_tt run.log.txt]]]]
    lmap key {vdd sep_ones_mv vclamp_mv iclamp_ua sn1_read_v sn0_read_v partner0_read_v partner1_read_v
        background1_read_v background1_col1_read_v} {dict get $inputs $key}
} -result {0.9 449.273 450.121 0.579659 5.721117e-01 2.012721e-01 1.296704e-01 1.054939e+00 9.758347e-01 1.059467e+00}

test crosscheck-read-levels {rows 0 and 1 at their own levels, rows 2 to 15 at the background of their column} -body {
    set levels [::crosscheck::read_levels {sn1_read_v 0.57 sn0_read_v 0.2 partner0_read_v 0.13 partner1_read_v 1.05
        background1_read_v 0.97 background1_col1_read_v 1.06}]
    list [dict size $levels] [lmap net {SN0_0 SN0_1 SN1_0 SN1_1 SN2_0 SN2_1 SN15_0 SN15_1} {dict get $levels $net}]
} -result {32 {0.57 0.2 0.13 1.05 0.97 1.06 0.97 1.06}}

test crosscheck-read-tiles {tile k holds rows 2k and 2k+1, tile 0 on RWL0A} -body {
    set lines [split [::crosscheck::read_tiles {VDD VSS WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 x00_sn x01_sn x10_sn x11_sn}] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {8 {xa0 VDD VSS WWL0 WWL1 RWL0A RWL1 WBL0 WBL1 RBL0 RBL1 SN0_0 SN0_1 SN1_0 SN1_1 gc2t_tile} {xa7 VDD VSS WWL14 WWL15 RWL14 RWL15 WBL0 WBL1 RBL0 RBL1 SN14_0 SN14_1 SN15_0 SN15_1 gc2t_tile}}

test crosscheck-storage-ports {the storage nodes follow the ports of the tile, continuation and parameters kept} -body {
    lassign [::crosscheck::storage_ports cells.spice [join {
        {.subckt gc2t_tile WWL0 WWL1 RWL0 RWL1 WBL0 WBL1}
        {+ RBL0 RBL1 VDD VSS w=1}
        {X0 RBL0 x00_sn RWL0 VSS n}
        {X3 RBL1 x01_sn RWL0 VSS n}
        {X2 RWL1 x10_sn RBL0 VSS n}
        {X5 RWL1 x11_sn RBL1 VSS n}
        {.ends}} \n]] text ports
    list [lindex [split $text \n] 0] $ports
} -result {{.subckt gc2t_tile WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 VDD VSS x00_sn x01_sn x10_sn x11_sn w=1} {WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 VDD VSS x00_sn x01_sn x10_sn x11_sn}}

test crosscheck-storage-outside {a storage node outside the tile's subcircuit does not count} -body {
    ::crosscheck::storage_ports cells.spice [join {
        {.subckt gc2t_tile WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 VDD VSS}
        {X0 RBL0 x00_sn RWL0 VSS n}
        {X3 RBL1 x01_sn RWL0 VSS n}
        {X5 RWL1 x11_sn RBL1 VSS n}
        {.ends}
        {.subckt other x10_sn}
        {.ends}} \n]
} -returnCodes error -result {cells.spice: gc2t_tile has no net x10_sn}

test crosscheck-read-periphery {the bench's precharge and sense inverter, one of each on RBL0 and RBL1} -body {
    lassign [::crosscheck::read_periphery run.sp [case_text read_tt run.sp]] cells instances
    list [regexp -all -line {^\.subckt } $cells] [regexp -all -line {^\.ends} $cells] [split $instances \n]
} -result {2 2 {{xpre0 PRE_N RBL0 VDD rbl_precharge} {xpre1 PRE_N RBL1 VDD rbl_precharge} {xsense0 RBL0 DOUT0 VDD VSS sense_inv} {xsense1 RBL1 DOUT1 VDD VSS sense_inv}}}

test crosscheck-read-no-sense {a read run.sp without sense_inv fails} -body {
    ::crosscheck::read_periphery run.sp [string map {sense_inv sense_amp} [case_text read_tt run.sp]]
} -returnCodes error -result {run.sp: no .subckt sense_inv}

test crosscheck-read-missing-folder {a read run folder that does not exist fails with one line} -body {
    run_script read [file join $scratch absent_read] -out [out absent_read]
} -match glob -result {1 {} {crosscheck: *absent_read: no such run folder}}

test crosscheck-read-missing-figure {a read run.log without background1_col1_read_v fails with one line} -body {
    set line {background1_col1_read_v=  1.059467e+00}
    set folder [make_run read_no_figure read_tt [edited_log read_tt $line {}]]
    run_script read $folder -out [out read_no_figure]
} -match glob -result {1 {} {crosscheck: *read_no_figure/run.log: no figure background1_col1_read_v}}

test crosscheck-read-garbled-figure {a read figure with a garbled number fails with one line} -body {
    set folder [make_run read_garbled read_tt [edited_log read_tt {iclamp_ua = 0.579659} {iclamp_ua = 0.57.9659}]]
    run_script read $folder -out [out read_garbled]
} -match glob -result {1 {} {crosscheck: *read_garbled/run.log: iclamp_ua is '0.57.9659', not a number}}

test crosscheck-read-no-storage {a tile without x10_sn fails with one line before any simulation} -body {
    set folder [make_run read_no_x10 read_tt [case_text read_tt run.log.txt]]
    ::crosscheck::write_text [file join $folder cells.spice] [string map {x10_sn x10_node} [case_text retention_fs cells.spice]]
    lassign [run_script read $folder -out [out read_no_x10]] code output errors
    list $code $output $errors [file exists [out read_no_x10]]
} -match glob -result {1 {} {crosscheck: *read_no_x10/cells.spice: gc2t_tile has no net x10_sn} 0}

# Runs ngspice on the example read run at tt, about 0.7 s each.
test crosscheck-read-example {the example read run against the operating point of its column} -body {
    set folder [make_run read_example read_tt [case_text read_tt run.log.txt]]
    lassign [run_script read $folder -out [out read_example]] code output errors
    set ratios [regexp -all -inline -line {ratio [0-9.]+$} $output]
    list $code $errors [llength [split $output \n]] [llength $ratios] \
        [lmap ratio $ratios {expr {[lindex $ratio 1] >= 1 / 1.5 && [lindex $ratio 1] <= 1.5}}] \
        [file exists [file join [out read_example] hand.txt]] [file exists [file join [out read_example] .spiceinit]]
} -result {0 {} 3 3 {1 1 1} 1 1}

test crosscheck-read-doubled {a separation twice the bench's fails, and every line is printed} -body {
    set folder [make_run read_doubled read_tt [edited_log read_tt {sep_ones_mv = 449.273} {sep_ones_mv = 898.546}]]
    lassign [run_script read $folder -out [out read_doubled]] code output errors
    list $code [llength [split $output \n]] [regexp {sep_ones_mv: bench 898.55, hand 449.8[0-9]*, ratio 1\.99[0-9]*} $output] $errors
} -result {1 3 1 {crosscheck: sep_ones_mv: bench over hand is outside 1/1.5 to 1.5}}

rename read_passes {}

rename case_text {}
rename make_run {}
rename edited_log {}
rename run_script {}
rename out {}
cleanupTests
