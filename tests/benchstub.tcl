# File access, netlist lookup and port mapping for the tests that run bench
# netlists on stub cells (benches.test, read.test).
namespace eval ::benchstub {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    namespace export read_text write_text netlist design_value connections
}

proc ::benchstub::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::benchstub::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# NETLIST
# The bench's netlist under top (the project by default), refused when it
# is missing or older than its schematic.
proc ::benchstub::netlist {bench {top ""}} {
    variable root
    if {$top eq ""} {
        set top $root
    }
    set path [file join $top build benches $bench.spice]
    set schematic [file join $top benches $bench.sch]
    if {![file exists $path]} {
        error "build/benches/$bench.spice: no such file, run make benches first"
    }
    if {[file exists $schematic] && [file mtime $schematic] > [file mtime $path]} {
        error "build/benches/$bench.spice is older than benches/$bench.sch, run make benches first"
    }
    return [read_text $path]
}

# A number of a .param line, with or without its SPICE suffix (t_sense=30n).
proc ::benchstub::design_value {text name} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.param\s} $line]
                && [regexp -nocase "(?:^|\\s)$name\\s*=\\s*(\\S+)" $line -> value]} {
            set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
            if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n|u|m|k|meg)?$} $value -> number suffix]
                    || ![string is double -strict $number]} {
                error "bench netlist: .param $name is '$value', not a plain number"
            }
            if {$suffix ne ""} {
                set number [expr {$number * [dict get $scale [string tolower $suffix]]}]
            }
            return $number
        }
    }
    error "bench netlist: no .param $name"
}

# Port to net of one instance line against the ports of its subcircuit.
proc ::benchstub::connections {instance ports outer} {
    set nets [lrange $instance 1 end-1]
    if {[llength $nets] != [llength $ports]} {
        error "bench netlist: [lindex $instance 0] has [llength $nets] nets for [llength $ports] ports"
    }
    set map {}
    foreach port $ports net $nets {
        if {[dict exists $outer $net]} {
            set net [dict get $outer $net]
        }
        dict set map $port $net
    }
    return $map
}
