package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests sensemc]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# HAND-MADE SWEEPS
# The input runs from 0 to 0.9 V in steps of 0.1 V. Output a falls through
# 0.45 V a quarter of the way from 0.3 V to 0.4 V, so it trips at 0.325 V,
# and output b falls through it an eighth of the way from 0.6 V to 0.7 V,
# at 0.6125 V.
set inputs {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
set sweep_levels(a) {0.9 0.9 0.8 0.6 0.0 0.0 0.0 0.0 0.0 0.0}
set sweep_levels(b) {0.9 0.9 0.9 0.9 0.9 0.8 0.5 0.1 0.0 0.0}

# A sweep file with the input and the named columns.
proc sweep {names} {
    set lines [list [join [concat v-sweep $names]]]
    foreach input $::inputs index [lsearch -all $::inputs *] {
        set row [list $input]
        foreach name $names {
            lappend row [lindex $::sweep_levels($name) $index]
        }
        lappend lines [join $row]
    }
    return [join $lines \n]\n
}

# A run folder with the figures that the deck prints and the given files.
proc case {name figures files} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder figures.txt] $figures
    foreach {file text} $files {
        write_file [file join $folder $file] $text
    }
    return $folder
}

# Runs sensemc.tcl as make does. Returns the figures it wrote, or its exit
# status and the number of lines on stderr when it fails.
proc post {folder} {
    set status [catch {exec [info nameofexecutable] [file join $::root sizing sensemc.tcl] $folder} message options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list failed $code [llength [split [string trim $message] \n]] $message]
    }
    set figures {}
    foreach line [split [string trim [read_file [file join $folder figures.txt]]] \n] {
        lassign [split $line =] name value
        dict set figures [string trim $name] [string trim $value]
    }
    return $figures
}

proc statistics {figures} {
    set values {}
    foreach name {trip_mean_v trip_sigma_mv trip_min_v trip_max_v instances} {
        if {![dict exists $figures $name]} {
            return $figures
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

set figures "half_v = 0.45\nplaced = 2\n"

# The sample sigma of 0.325 V and 0.6125 V is 0.2875 V / sqrt(2).
set two {0.46875 203.293 0.32500 0.61250 2}

# STATISTICS
test sensemc-two {two instances give their trips, mean and sample sigma} -body {
    statistics [post [case two $figures [list sweep0.txt [sweep {a b}]]]]
} -result $two

test sensemc-two-reversed {the lower trip in the second column is still the minimum} -body {
    statistics [post [case reversed $figures [list sweep0.txt [sweep {b a}]]]]
} -result $two

test sensemc-two-files {instances split over two files add up} -body {
    statistics [post [case files $figures [list sweep0.txt [sweep a] sweep1.txt [sweep b]]]]
} -result $two

test sensemc-keeps-figures {the figures of the run stay in front of the statistics} -body {
    set folder [case kept "half_v = 0.45\nplaced = 2\nseed = 31\n" [list sweep0.txt [sweep {a b}]]]
    post $folder
    lrange [split [read_file [file join $folder figures.txt]] \n] 0 3
} -result {{half_v = 0.45} {placed = 2} {seed = 31} {trip_mean_v = 0.46875}}

# LIMITS
test sensemc-last-step {an output that reaches 0.4499 V at the last point trips there} -body {
    set sweep_levels(c) {0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.4499}
    lindex [statistics [post [case last_step $figures [list sweep0.txt [sweep {a c}]]]]] 3
} -result 0.89998

test sensemc-never-trips {an output that ends at 0.4501 V never trips and fails} -body {
    set sweep_levels(c) {0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.4501}
    lrange [post [case never $figures [list sweep0.txt [sweep {a c}]]]] 0 2
} -result {failed 1 1}

test sensemc-starts-low {an output that starts at 0.4499 V fails} -body {
    set sweep_levels(c) {0.4499 0.4 0.3 0.2 0.1 0 0 0 0 0}
    lrange [post [case starts_low $figures [list sweep0.txt [sweep {a c}]]]] 0 2
} -result {failed 1 1}

test sensemc-starts-at-half {an output that starts at exactly 0.45 V trips in the first step} -body {
    set sweep_levels(c) {0.45 0.4 0.3 0.2 0.1 0 0 0 0 0}
    lindex [statistics [post [case starts_half $figures [list sweep0.txt [sweep {a c}]]]]] 2
} -result 0.00000

test sensemc-twice {an output that falls through VDD/2, rises and falls again fails} -body {
    set sweep_levels(c) {0.9 0.3 0.6 0.2 0 0 0 0 0 0}
    lrange [post [case twice $figures [list sweep0.txt [sweep {a c}]]]] 0 2
} -result {failed 1 1}

test sensemc-fewer-than-placed {two instances in the sweeps against three placed fail} -body {
    lrange [post [case lost "half_v = 0.45\nplaced = 3\n" [list sweep0.txt [sweep {a b}]]]] 0 2
} -result {failed 1 1}

test sensemc-one {one instance has no sigma and fails} -body {
    lrange [post [case one "half_v = 0.45\nplaced = 1\n" [list sweep0.txt [sweep a]]]] 0 2
} -result {failed 1 1}

# INPUTS
test sensemc-missing {a run without a sweep file fails} -body {
    lrange [post [case missing $figures {}]] 0 2
} -result {failed 1 1}

test sensemc-no-half {figures without half_v fail} -body {
    lrange [post [case no_half "placed = 2\n" [list sweep0.txt [sweep {a b}]]]] 0 2
} -result {failed 1 1}

test sensemc-garbled-number {a sweep with a word in place of a number fails} -body {
    set text [string map {"0.6 0.9" "0.6 0.9x"} [sweep {a b}]]
    lrange [post [case garbled $figures [list sweep0.txt $text]]] 0 2
} -result {failed 1 1}

test sensemc-short-row {a sweep row with a column missing fails} -body {
    set lines [split [string trim [sweep {a b}]] \n]
    lset lines 4 [lrange [lindex $lines 4] 0 1]
    lrange [post [case short $figures [list sweep0.txt [join $lines \n]\n]]] 0 2
} -result {failed 1 1}

test sensemc-input-differs {two files on different inputs fail} -body {
    set other [string map {"\n0.5 " "\n0.55 "} [sweep b]]
    lrange [post [case differs $figures [list sweep0.txt [sweep a] sweep1.txt $other]]] 0 2
} -result {failed 1 1}

test sensemc-input-falls {an input that does not rise fails} -body {
    set text [string map {"\n0.5 " "\n0.35 "} [sweep {a b}]]
    lrange [post [case falls $figures [list sweep0.txt $text]]] 0 2
} -result {failed 1 1}

test sensemc-twice-named {one instance in two files fails} -body {
    lrange [post [case twice_named $figures [list sweep0.txt [sweep a] sweep1.txt [sweep a]]]] 0 2
} -result {failed 1 1}

# DECK
# sensemc.sp on a stub buffer that switches at 0.6 V plus an offset drawn for
# each instance, without the kit's models. run.spice holds only what the deck
# takes from sizing/run.tcl.
test sensemc-deck {the deck sweeps 1000 instances and every one trips near 0.6 V} -body {
    set folder [file join $scratch deck run]
    file delete -force [file dirname $folder]
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    write_file [file join $folder run.spice] \
        "* stub of run.tcl\n.temp 27\n.option seed=31\n.param vdd=0.9\n.csparam vdd={vdd}\n"
    write_file [file join $folder .. sense_inv.spice] [join {
        ".subckt sense_inv RBL DOUT VDD VSS"
        ".param offset=agauss(0, 0.03, 3)"
        "Bstub DOUT VSS v=max(0, min(v(VDD), v(VDD)/2 + 20*(0.6 + offset - v(RBL))))"
        ".ends"
    } \n]\n
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder [file join $root sizing sensemc.sp] 2>@1} output]
    write_file [file join $folder out.log] $output
    if {$status || [regexp -nocase -line {^.*error.*$} $output line]} {
        error "sensemc.sp on the stub: ngspice failed, see [file join $folder out.log]"
    }
    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(half_v|placed) = (\S+)$} $line -> name value]} {
            append printed "$name = $value\n"
        }
    }
    write_file [file join $folder figures.txt] $printed
    set result [statistics [post $folder]]
    lassign $result mean sigma low high count
    list [expr {abs($mean - 0.6) < 0.003}] [expr {$sigma > 5 && $sigma < 15}] \
        [expr {$low < $mean && $high > $mean}] $count
} -result {1 1 1 1000}

foreach command {write_file read_file sweep case post statistics} {
    rename $command {}
}
cleanupTests
