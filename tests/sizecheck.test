package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizecheck.tcl]

set sizecheck_cases [file join $root tests cases sizecheck]
set sizecheck_scratch [file join $root build tests sizecheck]
file delete -force $sizecheck_scratch
file mkdir $sizecheck_scratch

# The committed deck figures with one line replaced (a line mapped to "" is dropped).
proc deck_case {name args} {
    set lines {}
    foreach line [split [::crosscheck::read_text [file join $::sizecheck_cases deck.txt]] \n] {
        if {[regexp {^(\w+) = } $line -> figure] && [dict exists $args $figure]} {
            set line [dict get $args $figure]
            if {$line eq ""} {
                continue
            }
        }
        lappend lines $line
    }
    set file [file join $::sizecheck_scratch $name.txt]
    ::crosscheck::write_text $file [join $lines \n]
    return $file
}

proc size_case {name text} {
    set file [file join $::sizecheck_scratch $name.txt]
    ::crosscheck::write_text $file $text
    return $file
}

proc check {size deck} {
    list [catch {::sizecheck::main [list -figures $size $deck]} result] $result
}

set size_file [file join $sizecheck_cases size.txt]
set deck_trip [::crosscheck::figure [::crosscheck::figures [::crosscheck::read_text [file join $sizecheck_cases deck.txt]]] deck t_trip_ns]
set size_trip [dict get [regsub -all -line {^#.*$} [::crosscheck::read_text $size_file] ""] t_trip_ns]

test sizecheck-committed {the committed fs case passes} -body {
    check $size_file [file join $sizecheck_cases deck.txt]
} -output {*sizecheck access_ns: deck 7.6582, size 9.963*} -match glob -result {0 0}

test sizecheck-trip-inside {an access of the deck just inside 1.5 times size passes} -body {
    check $size_file [deck_case inside t_trip_ns "t_trip_ns = [expr {$size_trip * 1.49}]"]
} -output * -match glob -result {0 0}

test sizecheck-trip-past {an access of the deck just past 1.5 times size fails} -body {
    check $size_file [deck_case past t_trip_ns "t_trip_ns = [expr {$size_trip * 1.51}]"]
} -output {*access_ns: deck * ratio 1.51*} -match glob -result {0 1}

test sizecheck-current-halved {a clamp current of half the deck's fails} -body {
    set deck [deck_case halved icell_ua_at_end "icell_ua_at_end = 0.2291"]
    check $size_file $deck
} -output {*clamp_current_ua: deck 0.2291, size 0.1035*, ratio 2.21*} -match glob -result {0 1}

test sizecheck-missing-figure {a deck without the clamp current fails} -body {
    check $size_file [deck_case missing icell_ua_at_end ""]
} -match glob -result {1 {*missing.txt: no figure icell_ua_at_end}}

test sizecheck-garbled-figure {a deck figure that is not a number fails} -body {
    check $size_file [deck_case garbled t_trip_ns "t_trip_ns = 7.6.5"]
} -match glob -result {1 {*garbled.txt: t_trip_ns is '7.6.5', not a number}}

test sizecheck-missing-deck {no deck file} -body {
    check $size_file [file join $sizecheck_scratch absent.txt]
} -match glob -result {1 {*absent.txt: no such file}}

test sizecheck-size-odd {size figures that are not names and values} -body {
    check [size_case odd "t_trip_ns 9.9 vdd"] [file join $sizecheck_cases deck.txt]
} -match glob -result {1 {sizecheck: *odd.txt is not a list of names and values}}

test sizecheck-size-missing {size figures without the clamp} -body {
    check [size_case no_clamp "vdd 0.9 t_trip_ns 9.9 icell_ua_at_end 0.1 rbl_v_at_sense 0.49"] [file join $sizecheck_cases deck.txt]
} -result {1 {sizecheck: size gives no number for rbl_v_at_end}}

test sizecheck-usage {no arguments} -body {
    list [catch {::sizecheck::main {}} result] $result
} -match glob -result {1 {usage: tclsh sizecheck.tcl *}}

cleanupTests
