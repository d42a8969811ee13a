package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::sensebench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests sense]
    variable supply 0.9     ;# what signoff gives as vdd
    variable gain 20        ;# of the stub buffer around its trip
}
file delete -force $::sensebench::scratch
file mkdir $::sensebench::scratch

source [file join $::sensebench::root tests benchstub.tcl]
namespace eval ::sensebench {namespace import -force ::benchstub::*}

# STUB BUFFER
# The bench's netlist with sense_inv replaced by a source that falls through
# VDD/2 at the given trip (or rises, for a buffer of the wrong sense), the
# tile on RBL left without devices, and what signoff supplies in front.
proc ::sensebench::stub_deck {text title trip {sense falls}} {
    variable supply
    variable gain
    set kept {}
    set ports ""
    set tile_ports ""
    set inside ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(sense_inv|gc2t_tile|gc2t)\s+(.*)$} $line -> name found]} {
            set inside [string tolower $name]
            switch -- $inside {
                sense_inv {set ports $found}
                gc2t_tile {set tile_ports $found}
            }
        } elseif {$inside ne "" && [regexp -nocase {^\.ends} $line]} {
            set inside ""
        } elseif {$inside eq ""} {
            lappend kept $line
        }
    }
    if {$ports eq "" || $inside ne ""} {
        error "bench netlist: no complete .subckt sense_inv"
    }
    if {$tile_ports eq ""} {
        error "bench netlist: no .subckt gc2t_tile"
    }
    foreach port {RBL DOUT VDD VSS} {
        if {$port ni $ports} {
            error "bench netlist: sense_inv has no port $port"
        }
    }
    set slope [expr {$sense eq "falls" ? $gain : -$gain}]
    set stub [list ".subckt sense_inv $ports" \
        "Bstub DOUT VSS v=max(0, min(v(VDD), v(VDD)/2 + $slope*($trip - v(RBL))))" .ends \
        ".subckt gc2t_tile $tile_ports" .ends]
    set lines [split [string trimright [join $kept \n]] \n]
    if {![regexp -nocase {^\.end\s*$} [lindex $lines end]]} {
        error "bench netlist: no .end on its last line"
    }
    set head [list "* tests/sense.test: $title" ".option seed=1 gmin=1e-15" ".temp 27" ".param vdd=$supply"]
    return [join [concat $head [lrange $lines 0 end-1] $stub .end] \n]\n
}

# One folder a case, one ngspice thread. Returns the printed figures.
proc ::sensebench::run_case {name trip {sense falls}} {
    variable scratch
    set deck [stub_deck [netlist sense] "sense bench with a stub buffer, case $name" $trip $sense]
    set folder [file join $scratch $name]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
    write_text [file join $folder run.sp] $deck
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b run.sp} sh $folder 2>@1} output]
    write_text [file join $folder run.log] $output
    set found [regexp -line -nocase {^.*\m(error|failed)\M.*$} $output message]
    if {$status || $found} {
        if {!$found} {
            set message "exit status [lindex $::errorCode end]"
        }
        error "build/tests/sense/$name: ngspice failed ([string trim $message]), see run.log"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Figures within 0.05 mV of the expected values. Returns the misses.
proc ::sensebench::misses {figures expected} {
    set misses {}
    foreach {key value} $expected {
        set tolerance 0.05e-3
        if {![dict exists $figures $key]} {
            lappend misses "$key missing, expected $value"
        } elseif {![string is double -strict [dict get $figures $key]]
                || abs([dict get $figures $key] - $value) > $tolerance} {
            lappend misses "$key = [dict get $figures $key], expected $value"
        }
    }
    return $misses
}

namespace eval ::sensebench {
    namespace export run_case misses stub_deck netlist
}
namespace import ::sensebench::*

# TRIP
# The rows of signoff/gc2t.toml hold the trip at sf above 0.517 V, so the
# cases sit 1 mV either side of it, and the last one past VDD.
test sense-inside {a trip in the middle of the window prints as such} -body {
    misses [run_case inside 0.6] {trip_v 0.6}
} -result {}

test sense-below-bound {a trip 1 mV below the bound at sf prints as such} -body {
    misses [run_case below 0.516] {trip_v 0.516}
} -result {}

test sense-above-bound {a trip 1 mV above the bound at sf prints as such} -body {
    misses [run_case above 0.518] {trip_v 0.518}
} -result {}

test sense-above-vdd {a trip above VDD still prints} -body {
    misses [run_case above_vdd 0.95] {trip_v 0.95}
} -result {}

test sense-one-figure {the bench prints the trip once and no other figure} -body {
    dict keys [run_case once 0.6]
} -result {trip_v}

# FAILURES
test sense-never {a trip beyond the end of the sweep prints no trip and fails} -body {
    run_case never 1.2
} -returnCodes error -match glob -result {build/tests/sense/never: ngspice failed (*), see run.log}

test sense-rising {a buffer whose output rises with RBL prints no trip and fails} -body {
    run_case rising 0.6 rises
} -returnCodes error -match glob -result {build/tests/sense/rising: ngspice failed (*), see run.log}

test sense-no-buffer {a netlist without sense_inv fails with one line} -body {
    stub_deck "* bench\nxsense RBL DOUT VDD VSS sense_inv\n.end\n" garbled 0.6
} -returnCodes error -result {bench netlist: no complete .subckt sense_inv}

test sense-no-tile {a netlist without the tile fails with one line} -body {
    stub_deck "* bench\n.subckt sense_inv RBL DOUT VDD VSS\n.ends\n.end\n" garbled 0.6
} -returnCodes error -result {bench netlist: no .subckt gc2t_tile}

test sense-stub-deck {the stub deck keeps the bench's sweep and no device of the kit} -body {
    set deck [stub_deck [netlist sense] check 0.6]
    list [regexp -all -line {^dc Vrbl } $deck] [regexp -all -nocase {sky130_fd_pr__} $deck] \
        [regexp -all -line {^xsense RBL DOUT VDD VSS sense_inv$} $deck] [lindex [split $deck \n] 0]
} -result {1 0 1 {* tests/sense.test: check}}

foreach command {run_case misses stub_deck} {
    rename ::sensebench::$command {}
}
cleanupTests
