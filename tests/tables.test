package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram
source [file join $root tests slice.tcl]

set slices [file join $root tests cases tables sky130 fs]
set scratch [file join $root build tests tables]
file delete -force $scratch
file mkdir $scratch

proc slice_lines {device} {
    set channel [open [file join $::slices $device.tsv]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc write_case {name lines} {
    set file [file join $::scratch $name.tsv]
    set channel [open $file w]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
    return $file
}

# Load a table and return its error, or "loaded"; an error must be one line.
proc load_case {name lines} {
    set file [write_case $name $lines]
    if {![catch {::bugram::tables::load_file case/$name $file} message]} {
        return loaded
    }
    if {[llength [split $message \n]] != 1} {
        return "not one line: $message"
    }
    return $message
}

# Lines are numbered from 1, as in the errors of load_file.
proc row_line {lines w l vgs vds vbs} {
    set number 0
    foreach line $lines {
        incr number
        lassign [split $line \t] fw fl fg fd fb
        if {$number > 7 && $fw == $w && $fl == $l && $fg == $vgs && $fd == $vds && $fb == $vbs} {
            return $number
        }
    }
    error "no row at W $w L $l VGS $vgs VDS $vds VBS $vbs"
}

proc set_field {lines number name value} {
    set fields [split [lindex $lines $number-1] \t]
    lset fields [lsearch -exact $::bugram::tables::columns $name] $value
    return [lreplace $lines $number-1 $number-1 [join $fields \t]]
}

proc field {lines number name} {
    set index [lsearch -exact $::bugram::tables::columns $name]
    return [lindex [split [lindex $lines $number-1] \t] $index]
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set pfet [slice_lines pfet_01v8_hvt]
set nfet [slice_lines nfet_01v8_lvt]

# COMMITTED SLICES
# The slices hold two widths and two lengths because load_file refuses an
# axis of one value, W and L included.
test tables-slices-load {both slices load and hold two widths and two lengths} -body {
    list [load_case pfet $pfet] [load_case nfet $nfet] \
        [::bugram::tables::held case/pfet] [::bugram::tables::held case/nfet]
} -result {loaded loaded {0.42 0.25 0.42 0.35 0.84 0.25 0.84 0.35} {0.42 0.25 0.42 0.35 0.84 0.25 0.84 0.35}}

test tables-slice-first-line {a slice names the generator and the slicer on its first line} -body {
    list [string match "$::bugram::tables::first_line*" [lindex $pfet 0]] \
        [string match "*, slice cut by tests/slice.tcl" [lindex $pfet 0]]
} -result {1 1}

# BAD TABLES
test tables-missing {a table that is not there} -body {
    ::bugram::tables::load_file case/absent [file join $scratch absent.tsv]
} -returnCodes error -match glob -result {tables: no table */build/tests/tables/absent.tsv}

set truncated [lrange $pfet 0 end-5]
set cut_row [lreplace $pfet end end [join [lrange [split [lindex $pfet end] \t] 0 8] \t]]
set letter [set_field $pfet 20 id [string map {e x} [field $pfet 20 id]]]
set short_row [lreplace $pfet 29 29 [join [lreplace [split [lindex $pfet 29] \t] 6 6] \t]]
set axis_letter [lreplace $pfet 4 4 "# vds 0.45 0.6x 0.75"]
set axis_name [lreplace $pfet 4 4 "# vd 0.45 0.6 0.75"]
set axis_falling [lreplace $pfet 4 4 "# vds 0.75 0.6 0.45"]
set axis_single [lreplace $pfet 3 3 "# vgs 0"]
set axis_rows [lreplace $pfet 3 3 "# vgs 0 0.2"]
set swapped [lreplace $pfet 6 6 [string map {cdd css css cdd} [lindex $pfet 6]]]
set no_generator [lreplace $pfet 0 0 "# made by hand"]
foreach {name description pattern} {
    truncated    {five rows cut}                {tables: *truncated.tsv has 50 lines, not 55 (truncated?)}
    header_only  {four lines of header}         {tables: *header_only.tsv ends at line 5, inside its header}
    cut_row      {last row cut after 9 fields}  {tables: *cut_row.tsv line 55 has 9 fields, not 16}
    letter       {a letter in a current}        {tables: *letter.tsv line 20 holds a value that is not a decimal number}
    short_row    {a row without its is}         {tables: *short_row.tsv line 30 has 15 fields, not 16}
    axis_letter  {0.6x on the VDS axis}         {tables: *axis_letter.tsv line 5: '0.6x' is not a decimal number}
    axis_name    {VDS axis named vd}            {tables: *axis_name.tsv line 5 is not the axis '# vds' with two values or more}
    axis_falling {VDS axis falling}             {tables: *axis_falling.tsv line 5: the vds axis is not rising}
    axis_single  {VGS axis of one value}        {tables: *axis_single.tsv line 4 is not the axis '# vgs' with two values or more}
    axis_rows    {VGS axis that the rows miss}  {tables: *axis_rows.tsv line 9 is at W 0.42 L 0.25 VGS 0.1 VDS 0.45 VBS 0, not W 0.42 L 0.25 VGS 0.2 VDS 0.45 VBS 0}
    swapped      {cdd and css swapped}          {tables: *swapped.tsv line 7 is not the header w l vgs vds vbs id is cgg cgd cgs cdg csg cdd css cdb csb}
    no_generator {first line not the generator} {tables: *no_generator.tsv line 1 does not name its generator}
} {
    if {$name eq "header_only"} {
        set lines [lrange $pfet 0 3]
    } else {
        set lines [set $name]
    }
    test tables-bad-$name "table refused: $description" -body {
        load_case $name $lines
    } -match glob -result $pattern
}

test tables-bad-empty {a table with no row} -body {
    load_case empty [lrange $pfet 0 6]
} -match glob -result {tables: *empty.tsv has 7 lines, not 55 (truncated?)}

# LOOKUP RANGE
# The pfet slice holds a uniform VGS axis. The nfet case below moves its last
# VGS point to -0.45 V, so its lookups take the search for a non-uniform axis.
set uneven $nfet
set uneven [lreplace $uneven 3 3 "# vgs -0.7 -0.6 -0.45"]
for {set number 8} {$number <= [llength $uneven]} {incr number} {
    if {[field $uneven $number vgs] == -0.5} {
        set uneven [set_field $uneven $number vgs -0.45]
    }
}
test tables-uneven-loads {the nfet case with an uneven VGS axis loads} -body {
    load_case uneven $uneven
} -result loaded

set middle [dict create case/pfet {vgs 0.05 vds 0.6 vbs 0.05} case/uneven {vgs -0.6 vds 0.02 vbs -0.8}]
foreach {handle axis first last} {
    case/pfet   vgs 0     0.1
    case/pfet   vds 0.45  0.75
    case/pfet   vbs 0     0.1
    case/uneven vgs -0.7  -0.45
    case/uneven vds 0     0.05
    case/uneven vbs -0.9  -0.75
} {
    foreach {side x expected} [list \
        below [format %.4g [expr {$first - 0.001}]] fails  low  [format %.4g [expr {$first + 0.001}]] passes \
        above [format %.4g [expr {$last + 0.001}]]  fails  high [format %.4g [expr {$last - 0.001}]]  passes] {
        set bias [dict get $middle $handle]
        dict set bias $axis $x
        test tables-range-[file tail $handle]-$axis-$side "[string toupper $axis] $x V on $handle $expected" -body {
            set failed [catch {::bugram::tables::value $handle 0.42 0.25 cgg \
                [dict get $bias vgs] [dict get $bias vds] [dict get $bias vbs]} message]
            if {!$failed} {
                set message passes
            }
            set message
        } -result [expr {$expected eq "passes" ? "passes" : "tables: [string toupper $axis] $x V lies past the grid ($first V to $last V)"}]
    }
}

# INTERPOLATION
set row_low  [row_line $pfet 0.42 0.25 0   0.6 0]
set row_high [row_line $pfet 0.42 0.25 0.1 0.6 0]

test tables-cap-between-vgs {cgg half way between VGS points lies between them} -body {
    set low [field $pfet $row_low cgg]
    set high [field $pfet $row_high cgg]
    set value [::bugram::tables::value case/pfet 0.42 0.25 cgg 0.05 0.6 0]
    list [expr {$value > min($low, $high) && $value < max($low, $high)}] [near $value [expr {($low + $high) / 2}]]
} -result {1 1}

test tables-cap-between-vds {cdd between VDS points lies between them} -body {
    set low [field $pfet [row_line $pfet 0.42 0.25 0 0.45 0] cdd]
    set high [field $pfet $row_low cdd]
    set value [::bugram::tables::value case/pfet 0.42 0.25 cdd 0 0.55 0]
    expr {$value > min($low, $high) && $value < max($low, $high)}
} -result 1

test tables-id-log {id half way between VGS points is the geometric mean} -body {
    set value [::bugram::tables::value case/pfet 0.42 0.25 id 0.05 0.6 0]
    near $value [expr {sqrt([field $pfet $row_low id] * [field $pfet $row_high id])}]
} -result 1

test tables-is-log-negative {a negative is half way keeps its sign and the geometric mean} -body {
    set value [::bugram::tables::value case/pfet 0.42 0.25 is 0.05 0.6 0]
    near $value [expr {-sqrt([field $pfet $row_low is] * [field $pfet $row_high is])}]
} -result 1

test tables-id-sign-change {id half way between neighbours of opposite sign is linear} -setup {
    set flipped [set_field $pfet $row_high id [expr {-[field $pfet $row_high id]}]]
    load_case flipped $flipped
} -body {
    set value [::bugram::tables::value case/flipped 0.42 0.25 id 0.05 0.6 0]
    near $value [expr {([field $flipped $row_low id] + [field $flipped $row_high id]) / 2}]
} -result 1

test tables-grid-point {a lookup on a grid point returns the row} -body {
    set value [::bugram::tables::value case/pfet 0.84 0.35 cdd 0.1 0.6 0.1]
    near $value [field $pfet [row_line $pfet 0.84 0.35 0.1 0.6 0.1] cdd]
} -result 1

# GEOMETRY AND COLUMNS
foreach {name w l} {
    width  1.26 0.25
    length 0.42 0.15
} {
    test tables-held-$name "W $w L $l is not in the slice" -body {
        ::bugram::tables::value case/pfet $w $l cgg 0.05 0.6 0
    } -returnCodes error -result "tables: case/pfet holds no W $w L $l; allowed W 0.42, 0.84 and L 0.25, 0.35"
}

test tables-column {an unknown column} -body {
    ::bugram::tables::value case/pfet 0.42 0.25 cxx 0.05 0.6 0
} -returnCodes error -result {tables: no column cxx; allowed: id, is, cgg, cgd, cgs, cdg, csg, cdd, css, cdb, csb}

test tables-not-open {a handle that was never opened} -body {
    ::bugram::tables::value case/never 0.42 0.25 cgg 0.05 0.6 0
} -returnCodes error -result {tables: no table case/never is open}

# KIT
test tables-devices-nokit {devices of the made-up kit nokit} -body {
    ::bugram::tables::devices nokit pfet_01v8_hvt
} -returnCodes error -match glob -result {*nokit*}

test tables-open-nokit {a table of the made-up kit nokit} -body {
    ::bugram::tables::open_table nokit fs pfet_01v8_hvt
} -returnCodes error -match glob -result {*nokit*}

test tables-models-nokit {models of the made-up kit nokit} -body {
    ::bugram::tables::models nokit fs
} -returnCodes error -result {tables: no models for kit nokit; allowed: sky130}

test tables-models-corner {models of an unknown corner} -body {
    ::bugram::tables::models sky130 xx
} -returnCodes error -result {tables: unknown corner xx; allowed: tt, ss, ff, sf, fs}

test tables-devices-device {a device that sky130 lacks} -body {
    ::bugram::tables::devices sky130 pfet_nokit
} -returnCodes error -match glob -result {kit sky130 has no device pfet_nokit; allowed: *}

# DECK
test tables-deck-filled {the pfet deck has every placeholder filled} -body {
    set deck [::bugram::tables::deck sky130 tt pfet_01v8_hvt]
    list [string first @ $deck] [string match "*pfet_01v8_hvt at corner tt*" $deck] \
        [regexp -all {i\(v} [lindex [regexp -inline -line {^\s*wrdata dc\.txt.*$} $deck] 0]] \
        [regexp -all {i\(v} [lindex [regexp -inline -line {^\s*wrdata ac\.txt.*$} $deck] 0]]
} -result {-1 1 30 135}

test tables-deck-devices {the pfet device list has three copies of 15 geometries} -body {
    set lines [split [string trim [::bugram::tables::devices sky130 pfet_01v8_hvt]] \n]
    llength [lsearch -all -regexp $lines {^x}]
} -result 45

test tables-deck-reversed {every pfet source is the nfet source with its nodes swapped} -body {
    set p [split [string trim [::bugram::tables::devices sky130 pfet_01v8_hvt]] \n]
    set n [split [string trim [::bugram::tables::devices sky130 nfet_01v8_lvt]] \n]
    set sources 0
    set wrong {}
    foreach pline $p nline $n {
        if {[string index $nline 0] ne "v"} {
            continue
        }
        incr sources
        set nwords [split $nline " "]
        set pwords [split $pline " "]
        if {[lreplace $pwords 1 2 {*}[lreverse [lrange $pwords 1 2]]] ne $nwords} {
            lappend wrong $pline
        }
    }
    list $sources $wrong
} -result {139 {}}

# SLICER
test tables-slice-recut {cutting a slice on its own axes gives back its rows} -body {
    set target [file join $scratch recut.tsv]
    ::slice::cut [file join $slices pfet_01v8_hvt.tsv] $target {0.42 0.84} {0.25 0.35} {0 0.1} {0.45 0.6 0.75} {0 0.1}
    set channel [open $target]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    expr {[lrange $lines 1 end] eq [lrange $pfet 1 end]}
} -result 1

foreach {name widths vgs pattern} {
    off_axis   {0.42} {0 0.05}  {slice: * has no vgs 0.05; it holds 0, 0.1}
    one_value  {0.42} {0}       {slice: vgs needs 2 values or more, not '0'}
    no_width   {}     {0 0.1}   {slice: w needs a value, not ''}
    not_number {0.42} {0 0.1x}  {slice: vgs value '0.1x' is not a number}
} {
    test tables-slice-$name "slicer refuses: $name" -body {
        ::slice::cut [file join $slices pfet_01v8_hvt.tsv] [file join $scratch $name.tsv] $widths 0.25 $vgs {0.45 0.6} {0 0.1}
    } -returnCodes error -match glob -result $pattern
}

test tables-slice-no-source {slicer on a table that is not there} -body {
    ::slice::cut [file join $scratch absent.tsv] [file join $scratch out.tsv] 0.42 0.25 {0 0.1} {0.45 0.6} {0 0.1}
} -returnCodes error -match glob -result {slice: no table */absent.tsv}

rename load_case {}
cleanupTests
