package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram

set slices [file join $root tests cases tables]
set scratch [file join $root build tests size]
file delete -force $scratch
file mkdir $scratch [file join $scratch empty]
set bugram_script [file join $root bin bugram]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Table handles carry no location, so a table of the same kit, corner and
# device opened earlier in this interpreter would stand in for the slice.
# The handles and the curves cached on them are dropped before and after.
proc forget_tables {} {
    array unset ::bugram::tables::loaded *sky130/fs/*
    array unset ::bugram::size::state curve,*
    array unset ::bugram::size::state {levels *}
    set ::bugram::tables::location ""
}

# One row of a slice as a dict of its columns.
proc slice_row {device w l vgs vds vbs} {
    set channel [open [file join $::slices sky130 fs $device.tsv]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    foreach line [lrange $lines 7 end] {
        set fields [split $line \t]
        lassign $fields fw fl fg fd fb
        if {$fw == $w && $fl == $l && $fg == $vgs && $fd == $vds && $fb == $vbs} {
            set row {}
            foreach name $::bugram::tables::columns value $fields {
                dict set row $name $value
            }
            return $row
        }
    }
    error "$device slice has no row at W $w L $l VGS $vgs VDS $vds VBS $vbs"
}

# WORST PICK
foreach {name sense values expected} {
    large_rising   large {1.25 3.5}      1.25
    large_falling  large {3.5 1.25}      1.25
    large_middle   large {3.5 -2 7}      -2
    small_rising   small {1.25 3.5}      3.5
    small_falling  small {3.5 1.25}      3.5
    small_middle   small {-2 7 3.5}      7
} {
    test size-worst-$name "worst $sense of $values" -body {
        ::bugram::size::worst $sense $values
    } -result $expected
}

foreach {name values} {
    empty   {}
    letter  {1.25 3.5x}
} {
    test size-worst-$name "worst of a bad list fails: '$values'" -body {
        ::bugram::size::worst large $values
    } -returnCodes error -match glob -result *
}

# WORST CORNER OF THE WRITTEN PREDICTION
# Corner names with unequal values in both orders, a pair and a scalar.
foreach {name figures expected} {
    large_first  {tt {retention_us {nominal 5 worst 3} t90_ns {nominal 2 worst 4} one_v 1.05} fs {retention_us {nominal 2 worst 4} t90_ns {nominal 6 worst 3} one_v 1.02}}
                 {one_v {fs 1.02} retention_us {fs 2 tt 3} t90_ns {fs 6 tt 4}}
    large_second {fs {retention_us {nominal 2 worst 4} t90_ns {nominal 6 worst 3} one_v 1.02} tt {retention_us {nominal 5 worst 3} t90_ns {nominal 2 worst 4} one_v 1.05}}
                 {one_v {fs 1.02} retention_us {fs 2 tt 3} t90_ns {fs 6 tt 4}}
} {
    test size-corners-$name "the worst corner of each figure is named with its value ($name)" -body {
        ::bugram::size::Corners $figures
    } -result $expected
}

# EXPECTED WORST SAMPLE
test size-expected-2 {the larger of two normal draws has mean 1/sqrt(pi)} -body {
    near [::bugram::size::expected_worst 2] [expr {1 / sqrt(acos(-1))}] 1e-4
} -result 1

test size-expected-40 {the largest of 40 draws lies between 2.1 and 2.3 sigma} -body {
    set z [::bugram::size::expected_worst 40]
    expr {$z > 2.1 && $z < 2.3}
} -result 1

test size-expected-1 {one draw has mean 0} -body {
    expr {abs([::bugram::size::expected_worst 1]) < 1e-4}
} -result 1

test size-expected-garbled {a count that is not a number fails} -body {
    ::bugram::size::expected_worst x
} -returnCodes error -match glob -result *

# HAND RETENTION
# A stored 0 at SN 0.3 V in hold at fs: MW at VGS 0, VDS 0.6 V, VBS 0 and MR
# at VGS -0.6 V, VDS 0, VBS -0.9 V, both 0.42/0.25 um.
set mw_row [slice_row pfet_01v8_hvt 0.42 0.25 0 0.6 0]
set mr_row [slice_row nfet_01v8_lvt 0.42 0.25 -0.6 0 -0.9]
set hand_c [expr {[dict get $mw_row cdd] + [dict get $mr_row cgg] + [dict get $::bugram::size::wiring c_wire]}]
set hand_i [dict get $mw_row id]
set hand_time [expr {$hand_c * 1e-15 * 0.01 / $hand_i}]

proc slice_cell {c_metal} {
    set options [::bugram::size::Options {-corners fs}]
    set ::bugram::tables::location $::slices
    set tables [dict create fs [dict create \
        mw [::bugram::tables::open_table sky130 fs pfet_01v8_hvt] \
        mr [::bugram::tables::open_table sky130 fs nfet_01v8_lvt]]]
    return [::bugram::size::Cell $options $tables fs 0.42 0.25 0.42 0.25 -0.8 $c_metal]
}

test size-slice-opened {with the location set, the fs tables are the slices} -setup {
    forget_tables
} -body {
    set cell [slice_cell 0]
    list $::bugram::tables::loaded([dict get $cell mw_table]) $::bugram::tables::loaded([dict get $cell mr_table])
} -cleanup {
    forget_tables
} -result [list [file join $slices sky130 fs pfet_01v8_hvt.tsv] [file join $slices sky130 fs nfet_01v8_lvt.tsv]]

test size-csn-hand {Csn at SN 0.3 V is cdd of MW, cgg of MR and c_wire} -setup {
    forget_tables
} -body {
    near [::bugram::size::Csn [slice_cell 0] 0.3 0.9 0.9 0.9 0.9] $hand_c 1e-9
} -cleanup {
    forget_tables
} -result 1

test size-imw-hand {Imw at SN 0.3 V is id of MW} -setup {
    forget_tables
} -body {
    near [::bugram::size::Imw [slice_cell 0] 0.3 0.9 0.9 0] $hand_i 1e-9
} -cleanup {
    forget_tables
} -result 1

test size-travel-hand {Travel over 0.295 V to 0.305 V is C dV / I at 0.3 V within 1 %} -setup {
    forget_tables
} -body {
    set travel [::bugram::size::Travel [slice_cell 0] 0.295 0.305 0.9 0.9 0]
    near $travel $hand_time 0.01
} -cleanup {
    forget_tables
} -result 1

test size-travel-double {the same hand figure misses Travel with C_SN doubled by c_metal} -setup {
    forget_tables
} -body {
    set travel [::bugram::size::Travel [slice_cell $hand_c] 0.295 0.305 0.9 0.9 0]
    list [near $travel $hand_time 0.01] [near $travel [expr {2 * $hand_time}] 0.01]
} -cleanup {
    forget_tables
} -result {0 1}

test size-travel-off-slice {Travel to a level whose bias the slice lacks fails} -setup {
    forget_tables
} -body {
    ::bugram::size::Travel [slice_cell 0] 0.295 0.45 0.9 0.9 0
} -cleanup {
    forget_tables
} -returnCodes error -match glob -result {tables: SN * V needs a bias past the grid: V* V lies past the grid (* V to * V)}

# OPTIONS
# Every case names a -write file and an empty -tables folder first, so that
# an option taken by mistake ends the search at its first table.
proc size_error {args} {
    set file [file join $::scratch written.tcl]
    file delete $file
    set failed [catch {::bugram::size::run -write $file -tables [file join $::scratch empty] {*}$args} message]
    set ::bugram::tables::location ""
    if {!$failed} {
        return "ran: $message"
    }
    if {[llength [split $message \n]] != 1} {
        return "not one line: $message"
    }
    if {[file exists $file]} {
        return "wrote $file: $message"
    }
    return $message
}

foreach {name arguments pattern} {
    unknown       {-foo 1}                {size: unknown option '-foo'; allowed: -topo, -mw, *}
    missing_value {-tret}                 {size: option -tret needs a value}
    no_device     {-mw pfet_nokit}        {size: -mw: kit sky130 has no device pfet_nokit; allowed: *}
    n_type_mw     {-mw nfet_01v8}         {size: -mw nfet_01v8 is not a p-type device; MW of 2T is p-type}
    topo_3t       {-topo 3T}              {size: -topo 3T is not built yet; allowed: 2T}
    tret_zero     {-tret 0}               {size: -tret is '0'; allowed: a time above 0 up to 1000 s}
    tret_letter   {-tret x}               {size: -tret is 'x'; allowed: a time such as 100u, 60n or 1m}
    corner        {-corners {fs xx}}      {size: unknown corner 'xx'; allowed: tt, ss, ff, sf, fs}
    v0max_over    {-v0max 0.83}           {size: -v0max 0.83 and -v1min 0.82 must lie in that order below -vdd 0.9}
    v0max_equal   {-v0max 0.82}           {size: -v0max 0.82 and -v1min 0.82 must lie in that order below -vdd 0.9}
    samples_low   {-samples 1}            {size: -samples is '1'; allowed: a whole number from 2 to 1024}
    samples_high  {-samples 1025}         {size: -samples is '1025'; allowed: a whole number from 2 to 1024}
} {
    test size-option-$name "option refused: $arguments" -body {
        size_error {*}$arguments
    } -match glob -result $pattern
}

# just inside the limits above
foreach {name arguments} {
    v0max_under   {-v0max 0.81}
    tret_small    {-tret 1p}
    samples_low   {-samples 2}
    samples_high  {-samples 1024}
    corner        {-corners {fs sf}}
} {
    test size-option-inside-$name "option taken: $arguments" -body {
        if {[catch {::bugram::size::Options $arguments} message]} {
            return $message
        }
        return taken
    } -result taken
}

test size-option-shell {bin/bugram gives exit status 1 and one line for an unknown option} -body {
    set status 0
    if {[catch {exec $bugram_script size -foo 1 >[file join $scratch stdout] 2>[file join $scratch stderr] </dev/null} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open [file join $scratch stderr]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list $status [file size [file join $scratch stdout]] [llength $lines] [string match "bugram: size: unknown option '-foo'*" [lindex $lines 0]]
} -result {1 0 1 1}

# WRITE
set result [dict create \
    candidate {0.42 0.25 0.42 0.25 -0.80 0} area 3.8951 tried 12 unpredicted 0 metal {} z 2.16 \
    figures {
        ss {zero_v 0.2072 one_v 1.051 stress_v 1.7 retention_us {nominal 129600 worst 115700}}
        fs {zero_v 0.1568 one_v 1.031 stress_v 1.7 retention_us {nominal 42800 worst inf}}
    }]

test size-write-load {a written design loads with its predicted figures} -setup {
    set file [file join $scratch design.tcl]
    file delete $file
} -body {
    set options [::bugram::size::Options {-corners {ss fs} -tret 10u -rows 32}]
    ::bugram::size::write $file $options $result
    set channel [open $file]
    set first [lindex [split [read $channel] \n] 0]
    close $channel
    set design [::bugram::design::load gc2t $file]
    set predicted [dict get $design predicted]
    list [string match "# Written by bugram size *" $first] \
        [dict get $design vneg] [dict get $design mw_w] [dict get $design t_sense_ns] \
        [dict get $design t_hold_us] [dict get $design rows] [dict get $design clamp_margin_mv] \
        [dict get $predicted samples] [dict get $predicted area_um2] \
        [dict get $predicted ss retention_us] [dict get $predicted fs retention_us] [dict get $predicted fs zero_v]
} -result {1 -0.80 0.42 60 10 32 20 40 3.8951 {1.296e+05 1.157e+05} {4.28e+04 never} 0.1568}

test size-write-refused {a design whose hold the benches cannot run is not written} -setup {
    set file [file join $scratch design_2ms.tcl]
    file delete $file
} -body {
    set options [::bugram::size::Options {-corners {ss fs} -tret 2m}]
    set failed [catch {::bugram::size::write $file $options $result} message]
    list $failed $message [file exists $file] [file exists $file.tmp]
} -match glob -result {1 {size: design file *design_2ms.tcl: t_hold_us is 2000; allowed: above 0 up to 1000} 0 0}

forget_tables
rename size_error {}


# LIMITS OF THE SEARCH
# Figures of one corner that meet every limit, changed one at a time to just
# past a limit. The clamp bound at sf is the trip 561 mV less the margin of
# 20 mV, and at fs the trip 772 mV less 20 mV.
proc corner_figures {corner args} {
    set figures [dict create zero_v 0.2 one_v 1.05 stress_v 1.7 \
        retention_us {nominal 1e5 worst 5e4} t90_ns {nominal 10 worst 12} sep_mv {nominal 300 worst 250} \
        tacc_ns {nominal 20 worst 30} vclamp_mv {nominal 480 worst 500} iclamp_ua {nominal 1 worst 0.5} \
        margin1_mv {nominal 20 worst 10} margin0_mv {nominal 100 worst 100}]
    foreach {path value} $args {
        dict set figures {*}$path $value
    }
    return [::bugram::size::Breaks [::bugram::size::Options {}] $corner $figures]
}

foreach {name corner change expected} {
    clean_ss       ss {}                             {}
    clean_sf       sf {}                             {}
    access_at      ss {{tacc_ns worst} 40}           {}
    access_past    ss {{tacc_ns worst} 40.01}        {{access worst 40.01 ns at ss}}
    access_never   ss {{tacc_ns worst} inf}          {{access worst never ns at ss}}
    access_other   sf {{tacc_ns worst} 45}           {}
    clamp_at       sf {{vclamp_mv worst} 541}        {}
    clamp_past     sf {{vclamp_mv worst} 542}        {{clamp worst 542 mV at sf, above 541 mV}}
    clamp_trip     sf {{vclamp_mv nominal} 562}      {{clamp nominal 562 mV at sf, above 541 mV}}
    clamp_fs_at    fs {{vclamp_mv worst} 752}        {}
    hold_fs_at     fs {{margin1_mv worst} 0}         {}
    hold_fs_past   fs {{margin1_mv worst} -0.01}     {{margin1_mv worst -0.01 mV at fs}}
    hold_ff_past   ff {{margin1_mv worst} -0.01}     {{margin1_mv worst -0.01 mV at ff}}
    hold_ss_worst  ss {{margin1_mv worst} -5}        {}
    hold_ss_past   ss {{margin1_mv nominal} -0.01}   {{margin1_mv nominal -0.01 mV at ss}}
    clamp_fs_past  fs {{vclamp_mv worst} 753}        {{clamp worst 753 mV at fs, above 752 mV}}
} {
    test size-breaks-$name "limits of one corner: $name" -body {
        corner_figures $corner {*}$change
    } -result $expected
}

foreach {name area expected} {
    at    6     {}
    past  6.01  {{area 6.01 um2 a bit}}
} {
    test size-area-$name "the bitcell area goal at $area um2" -body {
        ::bugram::size::Oversized $area
    } -result $expected
}

# ORDER OF ONE SIZE'S CANDIDATES
# Entries {score candidate quick}. Retentions within 1.2 times of the longest
# are tried from the fastest write, the rest from the longest retention down.
foreach {name entries expected} {
    band_first  {{100 a {t90 10}} {95 b {t90 5}} {50 c {t90 1}} {60 d {t90 2}}}  {b a d c}
    band_second {{60 d {t90 2}} {50 c {t90 1}} {95 b {t90 5}} {100 a {t90 10}}}  {b a d c}
    band_edge   {{120 a {t90 9}} {100 b {t90 4}} {99.9 c {t90 1}}}                {b a c}
    empty       {}                                                               {}
} {
    test size-ranked-$name "order of the candidates of one size ($name)" -body {
        lmap entry [::bugram::size::Ranked $entries] {lindex $entry 1}
    } -result $expected
}

# CLOSEST CANDIDATE
# Failures that were never evaluated in full keep their own reasons. A
# candidate that passed the quick check is closer than one that did not, one
# without metal on SN closer than one with it, and then the one with fewer
# broken limits, in either order.
set quick_failure {{0.42 0.15 0.42 0.15 -0.3 0} {{retention worst 50 us at fs}} quick}
set area_failure {{1.26 0.5 1.26 0.5 any any} {{area 7.6 um2 a bit}} area}
set two_failure {{0.42 0.35 0.42 0.25 -0.9 0} {{access worst 46.3 ns at ss} {clamp worst 565.7 mV at sf, above 541 mV}} check}
set one_failure {{0.42 0.25 0.42 0.25 -0.8 0} {{access worst 41 ns at ss}} check}
set metal_failure {{0.42 0.15 0.42 0.25 -0.75 1} {{access worst 40.5 ns at ss}} check}
foreach {name failures expected} [list \
    fewer_first  [list $quick_failure $one_failure $two_failure $area_failure] {MW 0.42/0.25 um, MR 0.42/0.25 um, VNEG -0.8 V, metal 0 fF, breaks access worst 41 ns at ss} \
    fewer_second [list $area_failure $two_failure $one_failure $quick_failure] {MW 0.42/0.25 um, MR 0.42/0.25 um, VNEG -0.8 V, metal 0 fF, breaks access worst 41 ns at ss} \
    area_only    [list $area_failure] {MW 1.26/0.5 um, MR 1.26/0.5 um, breaks area 7.6 um2 a bit} \
    metal_first  [list $metal_failure $two_failure] {MW 0.42/0.35 um, MR 0.42/0.25 um, VNEG -0.9 V, metal 0 fF, breaks access worst 46.3 ns at ss, clamp worst 565.7 mV at sf, above 541 mV} \
    metal_second [list $two_failure $metal_failure] {MW 0.42/0.35 um, MR 0.42/0.25 um, VNEG -0.9 V, metal 0 fF, breaks access worst 46.3 ns at ss, clamp worst 565.7 mV at sf, above 541 mV} \
] {
    test size-closest-$name "the closest candidate and its broken limits ($name)" -body {
        set text [::bugram::size::Closest [::bugram::size::Options {}] {} $failures 0 0 ""]
        list [string match "none of [llength $failures] drawable sizes meets the limits (*" $text] \
            [regexp -inline {the closest, .*$} $text]
    } -result [list 1 [list "the closest, $expected"]]
}

test size-closest-off-grid {candidates that left the grid are counted with the bias of the first} -body {
    ::bugram::size::Closest [::bugram::size::Options {}] {} {} 0 3 \
        {{0.42 0.15 0.42 0.15 -0.3 0} {tables: SN 0.02 V needs a bias past the grid: VBS -1 V lies past the grid (-0.9 V to 0.9 V)}}
} -result {no drawable size could be predicted; 3 left the table grid, first MW 0.42/0.15 um, MR 0.42/0.15 um, VNEG -0.3 V, metal 0 fF: SN 0.02 V needs a bias past the grid: VBS -1 V lies past the grid (-0.9 V to 0.9 V)}

# SUPPLY
# The periphery's trip and load were measured at 0.9 V only.
foreach {name arguments} {
    low   {-vdd 0.8 -v1min 0.72 -v0max 0.3}
    high  {-vdd 1.0}
} {
    test size-supply-$name "a supply without a periphery table is refused: $arguments" -body {
        ::bugram::size::Options $arguments
    } -returnCodes error -match glob -result {size: -vdd is * V, where the sense trip and bit-line load were not measured; allowed: 0.9 V}
}

test size-supply-measured {0.9 V written as 0.90 is taken} -body {
    dict get [::bugram::size::Options {-vdd 0.90}] -vdd
} -result 0.90

# VNEG SEARCH
test size-vneg-range {VNEG runs from -0.3 V to -0.95 V in 50 mV steps and stops short of the stress bound} -body {
    set values [::bugram::size::vneg_values]
    list [llength $values] [lindex $values 0] [lindex $values end] \
        [expr {[dict get $::bugram::size::defaults -vdd] - [lindex $values end] < [dict get $::bugram::size::limits stress_v]}]
} -result {14 -0.3 -0.95 1}

# FOUND AND MENDED
source [file join $root tests size_found.tcl]
foreach name {one_geometry location_ignored search_location worst_sense tret_inf tsense_write
              corners_repeat command_line stale_cache row_off_grid nokit_message} {
    test size-found-$name "a weakness found by $name stays mended" -setup {
        forget_tables
    } -body {
        $name
    } -cleanup {
        forget_tables
        set ::bugram::tables::location ""
    } -result ""
}

cleanupTests
