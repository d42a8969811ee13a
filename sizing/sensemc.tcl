source [file join [file dirname [file normalize [info script]]] figures.tcl]

if {[llength $argv] != 1} {
    fail "usage: tclsh sensemc.tcl DIR"
}
set dir [file normalize [lindex $argv 0]]

set figures [read_figures $dir]
foreach name {half_v placed} {
    if {![dict exists $figures $name]} {
        fail "[file join $dir figures.txt]: no figure $name"
    }
}
set half [dict get $figures half_v]

# SWEEPS
# Each file holds the input in its first column and the output of one
# instance in every other column, and all files hold the same input.
set files [lsort -dictionary [glob -nocomplain -directory $dir sweep*.txt]]
if {![llength $files]} {
    fail "$dir: no sweep*.txt"
}
set inputs ""
set outputs {}
foreach file $files {
    set table [read_table $file]
    set header [lindex $table 0]
    if {[llength $header] < 2} {
        fail "$file: no instance"
    }
    set input [column $table [lindex $header 0]]
    if {$inputs eq ""} {
        set inputs $input
    } elseif {$input ne $inputs} {
        fail "$file: the input differs from [file tail [lindex $files 0]]"
    }
    foreach name [lrange $header 1 end] {
        if {[dict exists $outputs $name]} {
            fail "$file: $name appears twice"
        }
        dict set outputs $name [list $file [column $table $name]]
    }
}
set count [dict size $outputs]
if {$count != [dict get $figures placed]} {
    fail "$dir: $count instances in the sweeps, [dict get $figures placed] placed"
}
if {$count < 2} {
    fail "$dir: $count instance, at least two are needed"
}
set previous ""
foreach input $inputs {
    if {$previous ne "" && $input <= $previous} {
        fail "[lindex $files 0]: the input does not rise at $input V"
    }
    set previous $input
}

# TRIP OF EACH INSTANCE
# The output must start above VDD/2 and fall through it exactly once.
set trips {}
dict for {name entry} $outputs {
    lassign $entry file levels
    if {[lindex $levels 0] < $half} {
        fail "$file: $name starts at [lindex $levels 0] V, below $half V"
    }
    set crossings 0
    set trip ""
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set before [lindex $levels $index-1]
        set after [lindex $levels $index]
        if {($before >= $half) == ($after >= $half)} {
            continue
        }
        incr crossings
        if {$trip eq ""} {
            set low [lindex $inputs $index-1]
            set high [lindex $inputs $index]
            set trip [expr {$low + ($high - $low) * ($before - $half) / ($before - $after)}]
        }
    }
    if {$crossings == 0} {
        fail "$file: $name never falls through $half V"
    }
    if {$crossings > 1} {
        fail "$file: $name crosses $half V $crossings times"
    }
    lappend trips $trip
}

# STATISTICS
set sum 0.0
foreach trip $trips {
    set sum [expr {$sum + $trip}]
}
set mean [expr {$sum / $count}]
set squares 0.0
foreach trip $trips {
    set squares [expr {$squares + ($trip - $mean) ** 2}]
}
set sigma [expr {sqrt($squares / ($count - 1))}]
set sorted [lsort -real $trips]

dict set figures trip_mean_v [format %.5f $mean]
dict set figures trip_sigma_mv [format %.3f [expr {$sigma * 1000}]]
dict set figures trip_min_v [format %.5f [lindex $sorted 0]]
dict set figures trip_max_v [format %.5f [lindex $sorted end]]
dict set figures instances $count
write_figures $dir $figures
