package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::readbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests read]
    variable supply 0.9                 ;# what signoff gives as vdd
    variable read_rows {RWL0A RWL0B}    ;# RWL nets that the bench pulls low
    variable trip 0.45                  ;# RBL level where the stub sense output crosses VDD/2
    variable gain 10                    ;# of the stub sense output around the trip
    variable clamp 100e3                ;# from VDD to each RBL in a reading stub cell
}
file delete -force $::readbench::scratch
file mkdir $::readbench::scratch

source [file join $::readbench::root tests benchstub.tcl]
namespace eval ::readbench {namespace import -force ::benchstub::*}

# The .control block as it stands, from .control to .endc.
proc ::readbench::control {text} {
    set block {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.control\s*$} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend block $line
        }
        if {$inside && [regexp -nocase {^\.endc\s*$} $line]} {
            return [join $block \n]
        }
    }
    error "bench netlist: no .control block"
}

# The netlist without the named cells, and each cell's ports and instance lines.
proc ::readbench::split_cells {text names} {
    set kept {}
    set cells {}
    set name ""
    foreach line [split $text \n] {
        if {$name eq ""} {
            if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> found ports]
                    && [string tolower $found] in $names} {
                set name [string tolower $found]
                dict set cells $name ports [regexp -all -inline {\S+} $ports]
                dict set cells $name instances {}
            } else {
                lappend kept $line
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {[regexp -nocase {^x} $line]} {
            dict with cells $name {
                lappend instances [regexp -all -inline {\S+} $line]
            }
        }
    }
    if {$name ne ""} {
        error "bench netlist: .subckt $name has no .ends"
    }
    foreach name $names {
        if {![dict exists $cells $name]} {
            error "bench netlist: no .subckt $name to replace"
        }
    }
    return [list [join $kept \n] $cells]
}

# STUB CELLS
# SN of every cell is a fixed source, at its .ic level where the bench sets
# one and otherwise at the background of its column. A cell on a read row
# holds RBL at RWL plus a pwl, so that RBL stays at VDD through the RWL edge,
# then runs in straight lines to the column's level at the sense time and to
# its level at the end, which it reaches halfway to the end of the read
# window and holds. A resistor from VDD to RBL in that cell stands for the
# clamp, so the read current into RWL is known and steady where the bench
# takes it.
proc ::readbench::stub_cell {name ports path nets levels columns} {
    variable read_rows
    variable clamp
    foreach port {RWL RBL VDD} {
        if {$port ni $ports} {
            error "bench netlist: gc2t has no port $port"
        }
    }
    if {[dict exists $levels $path]} {
        set sn [dict get $levels $path]
    } elseif {[string match xa* $path]} {
        set sn 1.1
    } else {
        set sn 0.2
    }
    set lines [list ".subckt $name $ports" "Vsn sn 0 $sn"]
    if {[dict get $nets RWL] in $read_rows} {
        set column [dict get $nets RBL]
        if {![dict exists $columns $column]} {
            error "bench netlist: $path reads $column, which has no levels"
        }
        lassign [dict get $columns $column] sense end
        lappend lines "Vread RBL RWL pwl(0 0 {t_r} 0 {t_r+edge} {vdd} {t_r+edge/2+t_sense} $sense {t_r+edge/2+(t_sense+t_window)/2} $end)" \
            "Rclamp VDD RBL $clamp"
    }
    lappend lines .ends
    return $lines
}

# One stub tile for each tile instance of the bench, named after it.
proc ::readbench::stub_tiles {kept cells levels columns} {
    variable read_rows
    set tile_ports [dict get $cells gc2t_tile ports]
    set cell_ports [dict get $cells gc2t ports]
    set lines {}
    set stubs {}
    set readers {}
    foreach line [split $kept \n] {
        if {![regexp -nocase {^(x\S+)\s.*\sgc2t_tile\s*$} $line -> tile]} {
            lappend lines $line
            continue
        }
        set instance [regexp -all -inline {\S+} $line]
        lappend lines "[join [lrange $instance 0 end-1]] gc2t_tile_$tile"
        set outer [connections $instance $tile_ports {}]
        lappend stubs ".subckt gc2t_tile_$tile [join $tile_ports]"
        set bodies {}
        foreach cell [dict get $cells gc2t_tile instances] {
            set path $tile.[lindex $cell 0]
            set nets [connections $cell $cell_ports $outer]
            set stub gc2t_stub_${tile}_[lindex $cell 0]
            lappend stubs "[join [lrange $cell 0 end-1]] $stub"
            lappend bodies {*}[stub_cell $stub $cell_ports $path $nets $levels $columns]
            if {[dict get $nets RWL] in $read_rows} {
                set column [dict get $nets RBL]
                if {[dict exists $readers $column]} {
                    error "bench netlist: $column is read by [dict get $readers $column] and $path"
                }
                dict set readers $column $path
            }
        }
        lappend stubs .ends {*}$bodies
    }
    foreach column [dict keys $columns] {
        if {![dict exists $readers $column]} {
            error "bench netlist: no cell on a read row drives $column"
        }
    }
    return [list [join $lines \n] $stubs]
}

# The levels of the bench's .ic lines by cell path, such as xa0.x00.
proc ::readbench::initial_levels {text} {
    set levels {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.ic\s} $line]} {
            foreach {- path value} [regexp -all -inline {v\(([^)]+)\.sn\)=(\S+)} $line] {
                dict set levels $path $value
            }
        }
    }
    return $levels
}

# The read bench's netlist with stub tiles and sense inverters, the kit's
# 1.8 V fets as switches and what signoff supplies in front. columns gives
# each RBL its level at the sense time and at the end of the read window.
proc ::readbench::stub_deck {text title columns} {
    variable supply
    variable trip
    variable gain
    lassign [split_cells $text {gc2t_tile gc2t sense_inv}] kept cells
    lassign [stub_tiles $kept $cells [initial_levels $text] $columns] kept stubs

    set sense_ports [dict get $cells sense_inv ports]
    foreach port {RBL DOUT VSS} {
        if {$port ni $sense_ports} {
            error "bench netlist: sense_inv has no port $port"
        }
    }
    lappend stubs ".subckt sense_inv [join $sense_ports]" \
        "Bsense DOUT VSS v=max(0, min({vdd}, {vdd}/2+$gain*($trip-v(RBL))))" \
        .ends

    foreach device [lsort -unique [regexp -all -inline -nocase {sky130_fd_pr__\w+} $kept]] {
        if {[string tolower $device] ni {sky130_fd_pr__pfet_01v8 sky130_fd_pr__nfet_01v8}} {
            error "bench netlist: no stub for $device"
        }
    }
    set params "l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1"
    lappend stubs \
        ".subckt sky130_fd_pr__pfet_01v8 d g s b $params" "Son d s b g stub_switch" .ends \
        ".subckt sky130_fd_pr__nfet_01v8 d g s b $params" "Son d s g b stub_switch" .ends \
        ".model stub_switch sw vt=0.45 vh=0 ron=1k roff=1e12"

    set lines [split [string trimright $kept] \n]
    if {![regexp -nocase {^\.end\s*$} [lindex $lines end]]} {
        error "bench netlist: no .end on its last line"
    }
    set head [list "* tests/read.test: $title" ".option seed=1 gmin=1e-15" ".temp 27" ".param vdd=$supply"]
    return [join [concat $head [lrange $lines 0 end-1] $stubs .end] \n]\n
}

# RUNS
# One folder a case, one ngspice thread. Returns the printed figures.
proc ::readbench::run_case {name columns} {
    variable scratch
    set deck [stub_deck [netlist read] "read bench with stub cells, case $name" $columns]
    set folder [file join $scratch $name]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
    write_text [file join $folder run.sp] $deck
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b run.sp} sh $folder 2>@1} output]
    write_text [file join $folder run.log] $output
    set found [regexp -line -nocase {^.*\merror\M.*$} $output message]
    if {$status || $found} {
        if {!$found} {
            set message "exit status [lindex $::errorCode end]"
        }
        error "build/tests/read/$name: ngspice failed ([string trim $message]), see run.log"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)} $line -> key value]} {
            dict set figures $key $value
        }
    }
    dict set figures note [regexp -line -inline {^note:.*$} $output]
    return $figures
}

# Figures against expected values within a relative tolerance. An expected
# value of none means the figure must not be printed. Returns the misses.
proc ::readbench::misses {figures expected {tolerance 0.001}} {
    set misses {}
    foreach {key value} $expected {
        if {$value eq "none"} {
            if {[dict exists $figures $key]} {
                lappend misses "$key = [dict get $figures $key], expected none"
            }
            continue
        }
        if {![dict exists $figures $key]} {
            lappend misses "$key missing, expected $value"
            continue
        }
        set actual [dict get $figures $key]
        if {![string is double -strict $actual]
                || abs($actual - $value) > $tolerance * abs($value) + 1e-9} {
            lappend misses "$key = $actual, expected $value"
        }
    }
    return $misses
}

# Access time of a column whose RBL runs from VDD at the end of the RWL edge
# to the given level at the sense time, from the 50 % point of that edge.
proc ::readbench::access_ns {level} {
    variable supply
    variable trip
    set text [netlist read]
    set edge [design_value $text edge]
    set sense [design_value $text t_sense]
    return [expr {($edge / 2 + ($sense - $edge / 2) * ($supply - $trip) / ($supply - $level)) * 1e9}]
}

# Clamp current into RWL0A from the levels of RBL0 and RBL1 at the window end.
proc ::readbench::iclamp_ua {end0 end1} {
    variable supply
    variable clamp
    return [expr {(2 * $supply - $end0 - $end1) / $clamp * 1e6}]
}

namespace eval ::readbench {
    namespace export run_case misses access_ns iclamp_ua netlist stub_deck control design_value write_text
}
namespace import ::readbench::*

# SEPARATION
# The worst 1 and the worst 0 come from different backgrounds in both cases,
# so that neither the least of sep_ones_mv and sep_zeros_mv nor one
# background alone gives sep_mv.
test read-zeros-worse {the highest 1 among 1s and the lowest 0 among 0s} -body {
    set figures [run_case zeros_worse {RBL0 {0.40 0.38} RBL1 {0.82 0.80} RBL2 {0.30 0.28} RBL3 {0.70 0.66}}]
    misses $figures [list sep_mv 300 sep_ones_mv 420 sep_zeros_mv 400 vclamp_mv 380 \
        iclamp_ua [iclamp_ua 0.38 0.80] errors 0 access_ns [access_ns 0.40] \
        rbl1_ones_v 0.40 rbl0_ones_v 0.82 rbl1_zeros_v 0.30 rbl0_zeros_v 0.70 \
        sn1_read_v 0.85 sn0_read_v 0.35]
} -result {}

test read-ones-worse {the highest 1 among 0s and the lowest 0 among 1s} -body {
    set figures [run_case ones_worse {RBL0 {0.28 0.26} RBL1 {0.66 0.64} RBL2 {0.41 0.40} RBL3 {0.83 0.80}}]
    misses $figures [list sep_mv 250 sep_ones_mv 380 sep_zeros_mv 420 vclamp_mv 260 \
        iclamp_ua [iclamp_ua 0.26 0.64] errors 0 access_ns [access_ns 0.41]]
} -result {}

test read-above-limit {a separation of 200.5 mV reads back as such} -body {
    set figures [run_case above {RBL0 {0.3502 0.34} RBL1 {0.6510 0.64} RBL2 {0.3480 0.34} RBL3 {0.5507 0.54}}]
    list [misses $figures {sep_mv 200.5 errors 0} 1e-5] [expr {[dict get $figures sep_mv] > 200}]
} -result {{} 1}

test read-below-limit {a separation of 199.5 mV reads back as such} -body {
    set figures [run_case below {RBL0 {0.3480 0.34} RBL1 {0.5493 0.54} RBL2 {0.3498 0.34} RBL3 {0.6510 0.64}}]
    list [misses $figures {sep_mv 199.5 errors 0} 1e-5] [expr {[dict get $figures sep_mv] < 200}]
} -result {{} 1}

# ERRORS AND ACCESS
# The stub sense output crosses VDD/2 where RBL crosses 0.45 V.
test read-late-zero {a 0 among 0s that droops past the trip after the sense time is one error} -body {
    set figures [run_case late_zero {RBL0 {0.30 0.28} RBL1 {0.80 0.78} RBL2 {0.32 0.30} RBL3 {0.70 0.40}}]
    misses $figures [list sep_mv 380 errors 1 access_ns [access_ns 0.32]]
} -result {}

test read-weak-one-lost {a 1 among 0s that never pulls RBL below the trip is two errors and no access time} -body {
    set figures [run_case weak_one_lost {RBL0 {0.30 0.28} RBL1 {0.80 0.78} RBL2 {0.80 0.78} RBL3 {0.70 0.66}}]
    list [misses $figures {sep_mv -100 errors 2 access_ns none}] [llength [dict get $figures note]]
} -result {{} 1}

# INPUTS
test read-netlist-missing {a missing read netlist fails with one line} -body {
    set top [file join $::readbench::scratch missing]
    file mkdir [file join $top benches]
    write_text [file join $top benches read.sch] ""
    netlist read $top
} -returnCodes error -result {build/benches/read.spice: no such file, run make benches first}

test read-netlist-stale {a read netlist older than its schematic fails with one line} -body {
    set top [file join $::readbench::scratch stale]
    file mkdir [file join $top benches] [file join $top build benches]
    write_text [file join $top build benches read.spice] "* read\n.end\n"
    write_text [file join $top benches read.sch] ""
    file mtime [file join $top build benches read.spice] [expr {[clock seconds] - 60}]
    netlist read $top
} -returnCodes error -result {build/benches/read.spice is older than benches/read.sch, run make benches first}

test read-netlist-no-reader {a column without a cell on a read row fails with one line} -body {
    stub_deck [netlist read] check {RBL0 {0.3 0.3} RBL1 {0.8 0.8} RBL2 {0.3 0.3} RBL3 {0.8 0.8} RBL4 {0.3 0.3}}
} -returnCodes error -result {bench netlist: no cell on a read row drives RBL4}

test read-stub-deck {the stub deck keeps the bench's own .control and no cell of the kit} -body {
    set text [netlist read]
    set deck [stub_deck $text check {RBL0 {0.3 0.3} RBL1 {0.8 0.8} RBL2 {0.3 0.3} RBL3 {0.8 0.8}}]
    list [expr {[control $deck] eq [control $text]}] \
        [regexp -all -line {^x[ab][0-7] .* gc2t_tile_x[ab][0-7]$} $deck] \
        [regexp -all -line {^Vread RBL RWL pwl} $deck] \
        [regexp -all -line -nocase {^X.*sky130_fd_pr__\w+_(lvt|hvt)} $deck] \
        [lindex [split $deck \n] 0]
} -result {1 16 4 0 {* tests/read.test: check}}

namespace forget ::readbench::*
namespace delete ::readbench
cleanupTests
