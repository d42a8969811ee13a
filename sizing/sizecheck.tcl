package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] crosscheck.tcl]

# The read figures of bugram size that no bench prints (access to the sense
# trip, the clamp and its current) and RBL at the sense time, against the
# hand column deck read.sp at fs with the same selected level, fresh 1s,
# load and trip. The deck's SN moves on its own, so it is the second
# simulation of size's quasi-static column.

namespace eval ::sizecheck {
    variable corner fs
    variable span 400e-9
    variable tstep 0.1e-9
    variable names {t_trip_ns rbl_v_at_end icell_ua_at_end rbl_v_at_sense}
}

# Figures of size for the committed design at the check's corner, with the
# inputs the deck needs to repeat it.
proc ::sizecheck::size_figures {} {
    variable corner
    lappend ::auto_path [file join $::crosscheck::root tcl]
    package require bugram
    set design [::bugram::design::load gc2t]
    set options [::bugram::size::Options {}]
    dict set options -z 0
    foreach key {mw mr} option {-mw -mr} {
        dict set options $option [dict get $design $key]
    }
    dict set options -tsense [expr {[dict get $design t_sense_ns] * 1e-9}]
    set kit [dict get $design kit]
    set tables [dict create $corner [dict create \
        mw [::bugram::tables::open_table $kit $corner [dict get $design mw]] \
        mr [::bugram::tables::open_table $kit $corner [dict get $design mr]]]]
    set cell [::bugram::size::Cell $options $tables $corner [dict get $design mw_w] [dict get $design mw_l] \
        [dict get $design mr_w] [dict get $design mr_l] [dict get $design vneg] 0]
    lassign [::bugram::size::Levels $cell [expr {[dict get $design t_write_ns] * 1e-9}]] zero one
    set v1_min [dict get $design v1_min]
    set gate [::bugram::size::ReadLevel $cell $v1_min]
    lassign [::bugram::size::Column $cell $gate $one [dict get $options -tsense] 0.0] at_sense access clamp current
    return [dict create \
        one $one v1_min $v1_min load [dict get $cell load] trip [dict get $cell trip] vdd [dict get $cell vdd] \
        t_sense [dict get $options -tsense] \
        t_trip_ns [expr {$access * 1e9}] rbl_v_at_end $clamp icell_ua_at_end [expr {$current * 1e6}] \
        rbl_v_at_sense $at_sense]
}

# The deck through sizing/run.tcl, which needs the model include and the
# wiring of the extracted tile from the sizing Makefile.
proc ::sizecheck::deck_figures {size folder} {
    variable corner
    variable span
    variable tstep
    set sizing $::crosscheck::sizing
    set status [catch {exec make --no-print-directory -C $sizing ../build/sizing/models/$corner.spice ../build/sizing/wire.spice} message]
    if {$status} {
        error "sizecheck: the sizing Makefile failed: $message"
    }
    set arguments [list -models $corner \
        v1_fresh=[dict get $size one] c_load=[format %.6g [expr {[dict get $size load] * 1e-15}]] vsel=v1_min \
        span=$span tstep=$tstep trip=[dict get $size trip] t_sense=[dict get $size t_sense]]
    set status [catch {exec tclsh [file join $sizing run.tcl] [file join $sizing read.sp] $folder {*}$arguments} message]
    if {$status} {
        error "sizecheck: read.sp failed: $message"
    }
    return [file join $folder figures.txt]
}

# Deck figures from a figures file of run.tcl, "name = value" a line.
proc ::sizecheck::read_figures {file} {
    variable names
    set figures [::crosscheck::figures [::crosscheck::read_text $file]]
    set result {}
    foreach name $names {
        dict set result $name [::crosscheck::figure $figures $file $name]
    }
    return $result
}

# Swings from VDD and the selected level, so that a ratio sees a factor of 2.
proc ::sizecheck::compare {size deck} {
    set vdd [dict get $size vdd]
    set lines {}
    set failed 0
    foreach {name deck_value size_value} [list \
            access_ns [dict get $deck t_trip_ns] [dict get $size t_trip_ns] \
            clamp_swing_v [expr {$vdd - [dict get $deck rbl_v_at_end]}] [expr {$vdd - [dict get $size rbl_v_at_end]}] \
            clamp_current_ua [dict get $deck icell_ua_at_end] [dict get $size icell_ua_at_end] \
            rbl_swing_at_sense_v [expr {$vdd - [dict get $deck rbl_v_at_sense]}] [expr {$vdd - [dict get $size rbl_v_at_sense]}]] {
        lassign [::crosscheck::judge $name $deck_value $size_value] pass line
        set line [string map {"crosscheck " "sizecheck " "bench " "deck " "hand " "size "} $line]
        lappend lines $line
        if {!$pass} {
            set failed 1
        }
    }
    return [list $failed $lines]
}

proc ::sizecheck::main {arguments} {
    set usage "usage: tclsh sizecheck.tcl FOLDER | -size | -figures SIZE_FILE DECK_FILE"
    if {[lindex $arguments 0] eq "-figures" && [llength $arguments] == 3} {
        set size [regsub -all -line {^#.*$} [::crosscheck::read_text [lindex $arguments 1]] ""]
        if {[catch {dict size $size}]} {
            error "sizecheck: [lindex $arguments 1] is not a list of names and values"
        }
        set deck [read_figures [lindex $arguments 2]]
    } elseif {[lindex $arguments 0] eq "-size" && [llength $arguments] == 1} {
        set lines [list "# figures of bugram size for sizing/sizecheck.tcl, written by tclsh sizing/sizecheck.tcl -size"]
        dict for {name value} [size_figures] {
            lappend lines "$name $value"
        }
        puts [join $lines \n]
        return 0
    } elseif {[llength $arguments] == 1} {
        set size [size_figures]
        set deck [read_figures [deck_figures $size [file normalize [lindex $arguments 0]]]]
    } else {
        error $usage
    }
    foreach name {vdd t_trip_ns rbl_v_at_end icell_ua_at_end rbl_v_at_sense} {
        if {![dict exists $size $name] || ![::crosscheck::is_number [dict get $size $name]]} {
            error "sizecheck: size gives no number for $name"
        }
    }
    lassign [compare $size $deck] failed lines
    puts [join $lines \n]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sizecheck::main $argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}
