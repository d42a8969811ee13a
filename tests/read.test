package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::readbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests read]
    variable supply 0.9                 ;# what signoff gives as vdd
    variable read_rows {RWL0}           ;# RWL nets that the bench pulls low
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
# Row and column of a cell from its path: array xa<k> holds rows 4k to 4k+3,
# its tile x<r><c> rows 2r and 2r+1 of columns 2c and 2c+1, and the tile's
# cell x<r><c> row r and column c of the tile.
proc ::readbench::place {path} {
    if {![regexp {^xa(\d+)\.x([01])([01])\.x([01])([01])$} $path -> array tile_row tile_column cell_row cell_column]} {
        error "bench netlist: cell $path is not xa<k>.x<rc>.x<rc>"
    }
    return [list [expr {4 * $array + 2 * $tile_row + $cell_row}] [expr {2 * $tile_column + $cell_column}]]
}

# Every SN sits at its own level, so that a figure probing the wrong cell
# prints a level that names the cell it did probe.
proc ::readbench::sn_level {row column} {
    return [format %.3f [expr {0.1 + 0.05 * $row + 0.001 * $column}]]
}

# A cell on a read row holds RBL at a pwl, at VDD through the RWL edge, then
# in straight lines to the column's level at the sense time and to its level
# at the end, which it reaches halfway to the end of the read window and
# holds. A resistor from VDD to RBL stands for the clamp, and Fread feeds the
# same current into RWL, so the read current through the bench's RWL
# resistor is known while RBL stays where the case puts it.
proc ::readbench::stub_cell {name ports path nets columns} {
    variable read_rows
    variable clamp
    foreach port {RWL RBL VDD} {
        if {$port ni $ports} {
            error "bench netlist: gc2t has no port $port"
        }
    }
    lassign [place $path] row column
    if {[dict get $nets RBL] ne "RBL$column"} {
        error "bench netlist: $path is on [dict get $nets RBL], expected RBL$column"
    }
    set lines [list ".subckt $name [join $ports]" "Vsn sn 0 [sn_level $row $column]"]
    if {[dict get $nets RWL] in $read_rows} {
        set net [dict get $nets RBL]
        if {![dict exists $columns $net]} {
            error "bench netlist: $path reads $net, which has no levels"
        }
        lassign [dict get $columns $net] sense end
        lappend lines "Vread RBL 0 pwl(0 {vdd} {t_r+edge} {vdd} {t_r+edge/2+t_sense} $sense {t_r+edge/2+(t_sense+t_window)/2} $end)" \
            "Rclamp VDD RBL $clamp" \
            "Fread 0 RWL Vread 1"
    }
    lappend lines .ends
    return $lines
}

# Each instance line of a stubbed cell, checked against the cell it must place.
proc ::readbench::children {cells parent child} {
    set instances [dict get $cells $parent instances]
    if {![llength $instances]} {
        error "bench netlist: $parent places no $child"
    }
    foreach instance $instances {
        if {[string tolower [lindex $instance end]] ne $child} {
            error "bench netlist: $parent places [lindex $instance end] as [lindex $instance 0], expected $child"
        }
    }
    return $instances
}

# One stub array for each array instance of the bench, named after it, with
# stub tiles and cells under the instance names of the bench, so that the
# bench's own probes such as v(xa0.x00.x00.sn) find their nodes.
proc ::readbench::stub_arrays {kept cells columns} {
    variable read_rows
    set array_ports [dict get $cells gc2t_array ports]
    set tile_ports [dict get $cells gc2t_tile ports]
    set cell_ports [dict get $cells gc2t ports]
    set lines {}
    set stubs {}
    set readers {}
    foreach line [split $kept \n] {
        if {![regexp -nocase {^(x\S+)\s.*\sgc2t_array\s*$} $line -> array]} {
            lappend lines $line
            continue
        }
        set instance [regexp -all -inline {\S+} $line]
        lappend lines "[join [lrange $instance 0 end-1]] gc2t_array_$array"
        set array_nets [connections $instance $array_ports {}]
        lappend stubs ".subckt gc2t_array_$array [join $array_ports]"
        set tiles {}
        foreach tile [children $cells gc2t_array gc2t_tile] {
            set tile_name [lindex $tile 0]
            set tile_nets [connections $tile $tile_ports $array_nets]
            lappend stubs "[join [lrange $tile 0 end-1]] gc2t_tile_${array}_$tile_name"
            lappend tiles ".subckt gc2t_tile_${array}_$tile_name [join $tile_ports]"
            set bodies {}
            foreach cell [children $cells gc2t_tile gc2t] {
                set path $array.$tile_name.[lindex $cell 0]
                set nets [connections $cell $cell_ports $tile_nets]
                set stub gc2t_stub_${array}_${tile_name}_[lindex $cell 0]
                lappend tiles "[join [lrange $cell 0 end-1]] $stub"
                lappend bodies {*}[stub_cell $stub $cell_ports $path $nets $columns]
                if {[dict get $nets RWL] in $read_rows} {
                    set column [dict get $nets RBL]
                    if {[dict exists $readers $column]} {
                        error "bench netlist: $column is read by [dict get $readers $column] and $path"
                    }
                    dict set readers $column $path
                }
            }
            lappend tiles .ends {*}$bodies
        }
        lappend stubs .ends {*}$tiles
    }
    foreach column [dict keys $columns] {
        if {![dict exists $readers $column]} {
            error "bench netlist: no cell on a read row drives $column"
        }
    }
    return [list [join $lines \n] $stubs]
}

# The read bench's netlist with stub arrays and sense inverters, the kit's
# 1.8 V fets as switches and what signoff supplies in front. columns gives
# each RBL its level at the sense time and at the end of the read window.
proc ::readbench::stub_deck {text title columns} {
    variable supply
    variable trip
    variable gain
    lassign [split_cells $text {gc2t_array gc2t_tile gc2t sense_inv}] kept cells
    lassign [stub_arrays $kept $cells $columns] kept stubs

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
proc ::readbench::run_case {name columns {text ""}} {
    variable scratch
    if {$text eq ""} {
        set text [netlist read]
    }
    set deck [stub_deck $text "read bench with stub cells, case $name" $columns]
    set folder [file join $scratch $name]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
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
    dict set figures note [regexp -all -line -inline {^note:.*$} $output]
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
        # Tcl takes nan for a double, and expr then fails on it.
        set actual [dict get $figures $key]
        if {![string is double -strict $actual]
                || [catch {expr {abs($actual - $value) > $tolerance * abs($value) + 1e-9}} over] || $over} {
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

# Current out of RWL0 through the clamps of the four reading cells.
proc ::readbench::read_ua {levels} {
    variable supply
    variable clamp
    set current 0.0
    foreach level $levels {
        set current [expr {$current + ($supply - $level) / $clamp}]
    }
    return [expr {$current * 1e6}]
}

# Level of RWL0 with the given read current through the bench's resistor of
# 16 r_rwl.
proc ::readbench::rwl0_mv {current_ua} {
    set r_rwl [design_value [netlist read] r_rwl]
    return [expr {$current_ua * 1e-6 * 16 * $r_rwl * 1000}]
}

namespace eval ::readbench {
    namespace export run_case misses access_ns read_ua rwl0_mv sn_level \
        netlist stub_deck control design_value write_text
}
namespace import ::readbench::*

# MISS CHECK
test read-misses-tolerance {a figure just inside the tolerance passes and one just past it is a miss} -body {
    list [misses {rwl0_read_mv 22.30} {rwl0_read_mv 22.08} 0.01] \
        [misses {rwl0_read_mv 22.31} {rwl0_read_mv 22.08} 0.01] \
        [misses {rwl0_read_mv 21.86} {rwl0_read_mv 22.08} 0.01] \
        [misses {rwl0_read_mv 21.85} {rwl0_read_mv 22.08} 0.01]
} -result {{} {{rwl0_read_mv = 22.31, expected 22.08}} {} {{rwl0_read_mv = 21.85, expected 22.08}}}

test read-misses-bad-figure {a missing, garbled or unwanted figure is a miss} -body {
    misses {sep_mv nan access_ns 12.1} {sep_mv 300 errors 0 access_ns none}
} -result {{sep_mv = nan, expected 300} {errors missing, expected 0} {access_ns = 12.1, expected none}}

# SEPARATION
# The worst 1 and the worst 0 come from different backgrounds in both cases,
# so that neither the least of sep_ones_mv and sep_zeros_mv nor one
# background alone gives sep_mv. Columns 0 and 1 read a weak 1 among 1s and
# among 0s, columns 2 and 3 a high 0 among 0s and among 1s.
test read-zeros-worse {the highest 1 among 1s and the lowest 0 among 0s} -body {
    set figures [run_case zeros_worse {RBL0 {0.40 0.38} RBL1 {0.30 0.28} RBL2 {0.70 0.66} RBL3 {0.82 0.80}}]
    misses $figures [list sep_mv 300 sep_ones_mv 420 sep_zeros_mv 400 vclamp_mv 380 \
        iclamp_ua [read_ua {0.38 0.28 0.66 0.80}] errors 0 access_ns [access_ns 0.40] \
        rbl1_ones_v 0.40 rbl1_zeros_v 0.30 rbl0_zeros_v 0.70 rbl0_ones_v 0.82 \
        rbl1_ones_end_v 0.38 rbl1_zeros_end_v 0.28 rbl0_zeros_end_v 0.66 rbl0_ones_end_v 0.80]
} -result {}

test read-ones-worse {the highest 1 among 0s and the lowest 0 among 1s} -body {
    set figures [run_case ones_worse {RBL0 {0.28 0.26} RBL1 {0.41 0.40} RBL2 {0.83 0.80} RBL3 {0.66 0.64}}]
    misses $figures [list sep_mv 250 sep_ones_mv 380 sep_zeros_mv 420 vclamp_mv 260 \
        iclamp_ua [read_ua {0.26 0.40 0.80 0.64}] errors 0 access_ns [access_ns 0.41]]
} -result {}

test read-above-limit {a separation of 200.5 mV reads back as such} -body {
    set figures [run_case above {RBL0 {0.3502 0.34} RBL1 {0.3480 0.34} RBL2 {0.5507 0.54} RBL3 {0.6510 0.64}}]
    list [misses $figures {sep_mv 200.5 errors 0} 1e-5] [expr {[dict get $figures sep_mv] > 200}]
} -result {{} 1}

test read-below-limit {a separation of 199.5 mV reads back as such} -body {
    set figures [run_case below {RBL0 {0.3480 0.34} RBL1 {0.3498 0.34} RBL2 {0.6510 0.64} RBL3 {0.5493 0.54}}]
    list [misses $figures {sep_mv 199.5 errors 0} 1e-5] [expr {[dict get $figures sep_mv] < 200}]
} -result {{} 1}

# ERRORS AND ACCESS
# The stub sense output crosses VDD/2 where RBL crosses 0.45 V.
test read-late-zero {a 0 among 0s that droops past the trip after the sense time is one error} -body {
    set figures [run_case late_zero {RBL0 {0.30 0.28} RBL1 {0.32 0.30} RBL2 {0.70 0.40} RBL3 {0.80 0.78}}]
    misses $figures [list sep_mv 380 errors 1 access_ns [access_ns 0.32]]
} -result {}

test read-weak-one-lost {a 1 among 0s that never pulls RBL below the trip is two errors and no access time} -body {
    set figures [run_case weak_one_lost {RBL0 {0.30 0.28} RBL1 {0.80 0.78} RBL2 {0.70 0.66} RBL3 {0.80 0.78}}]
    list [misses $figures {sep_mv -100 errors 2 access_ns none}] [llength [dict get $figures note]]
} -result {{} 1}

# RWL0 AND STORAGE NODES
# The read current at the sense time and at the end differ by 7 %, so a
# level taken at the wrong time misses the 1 % tolerance.
test read-rwl0-level {RWL0 at the sense time is the read current times 16 r_rwl} -body {
    set figures [run_case rwl0 {RBL0 {0.40 0.38} RBL1 {0.30 0.28} RBL2 {0.70 0.66} RBL3 {0.82 0.80}}]
    set sense [read_ua {0.40 0.30 0.70 0.82}]
    set end [read_ua {0.38 0.28 0.66 0.80}]
    list [misses $figures [list rwl0_read_mv [rwl0_mv $sense] iclamp_ua $end] 0.01] \
        [expr {abs([rwl0_mv $end] / [rwl0_mv $sense] - 1) > 0.05}]
} -result {{} 1}

# Each SN figure against the level of the cell it names, by row and column.
test read-storage-nodes {every storage level probes the cell that its name gives} -body {
    set figures [run_case storage {RBL0 {0.40 0.38} RBL1 {0.30 0.28} RBL2 {0.70 0.66} RBL3 {0.82 0.80}}]
    set expected {}
    foreach {name row column} {
        sn1_before_v 0 0  sn1_read_v 0 0  sn1_zeros_before_v 0 1  sn1_zeros_read_v 0 1
        sn0_zeros_before_v 0 2  sn0_before_v 0 3  sn0_read_v 0 3
        partner0_read_v 1 0  partner1_zeros_read_v 1 1  partner1_read_v 1 3
        background1_even_v 2 0  background1_read_v 2 0  background1_odd_v 3 0
        background0_even_v 2 1  background0_read_v 2 1
    } {
        lappend expected $name [sn_level $row $column]
    }
    misses $figures $expected 1e-4
} -result {}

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
    stub_deck [netlist read] check {RBL0 {0.3 0.3} RBL1 {0.3 0.3} RBL2 {0.8 0.8} RBL3 {0.8 0.8} RBL4 {0.3 0.3}}
} -returnCodes error -result {bench netlist: no cell on a read row drives RBL4}

test read-netlist-tile-off-row {a tile of row 0 moved off RWL0 leaves its columns without a reader} -body {
    set text [regsub -line -nocase {^(x01 WWL0 WWL1) RWL0 RWL1 } [netlist read] {\1 RWL1 RWL1 }]
    stub_deck $text check {RBL0 {0.3 0.3} RBL1 {0.3 0.3} RBL2 {0.8 0.8} RBL3 {0.8 0.8}}
} -returnCodes error -result {bench netlist: no cell on a read row drives RBL2}

test read-netlist-two-readers {a second array on RWL0 reads every column twice} -body {
    set text [regsub -line -nocase {^(xa1 WWLE WWLO WWLE WWLO) RWLH } [netlist read] {\1 RWL0 }]
    stub_deck $text check {RBL0 {0.3 0.3} RBL1 {0.3 0.3} RBL2 {0.8 0.8} RBL3 {0.8 0.8}}
} -returnCodes error -result {bench netlist: RBL0 is read by xa0.x00.x00 and xa1.x00.x00}

test read-netlist-columns-crossed {a tile on the wrong pair of bit lines fails with one line} -body {
    set text [regsub -line -nocase {^(x01 WWL0 WWL1 RWL0 RWL1 WBL2 WBL3) RBL2 RBL3 } [netlist read] {\1 RBL3 RBL2 }]
    stub_deck $text check {RBL0 {0.3 0.3} RBL1 {0.3 0.3} RBL2 {0.8 0.8} RBL3 {0.8 0.8}}
} -returnCodes error -result {bench netlist: xa0.x01.x00 is on RBL3, expected RBL2}

test read-netlist-foreign-tile {an array that places another cell than gc2t_tile fails with one line} -body {
    set text [regsub -line -nocase {^(x11 WWL2 WWL3 .*) gc2t_tile$} [netlist read] {\1 gc2t_tile_b}]
    stub_deck $text check {RBL0 {0.3 0.3} RBL1 {0.3 0.3} RBL2 {0.8 0.8} RBL3 {0.8 0.8}}
} -returnCodes error -result {bench netlist: gc2t_array places gc2t_tile_b as x11, expected gc2t_tile}

test read-netlist-unplaced-tile {a tile name outside x00 to x11 fails with one line} -body {
    set text [regsub -line -nocase {^x11( WWL2 WWL3 .* gc2t_tile)$} [netlist read] {x12\1}]
    stub_deck $text check {RBL0 {0.3 0.3} RBL1 {0.3 0.3} RBL2 {0.8 0.8} RBL3 {0.8 0.8}}
} -returnCodes error -result {bench netlist: cell xa0.x12.x00 is not xa<k>.x<rc>.x<rc>}

test read-netlist-no-ends {a cell without .ends fails with one line} -body {
    set text [netlist read]
    set last [string last \n.ends\n $text]
    stub_deck [string replace $text $last+1 $last+5] check {RBL0 {0.3 0.3} RBL1 {0.3 0.3} RBL2 {0.8 0.8} RBL3 {0.8 0.8}}
} -returnCodes error -result {bench netlist: .subckt gc2t has no .ends}

test read-run-lost-probe {a probe of a node that the stub deck lacks fails the case with the line ngspice printed} -body {
    set text [regsub {(meas tran sn1_read_v find v\(xa0\.x00\.x00\.)sn\)} [netlist read] {\1gate)}]
    run_case lost_probe {RBL0 {0.3 0.3} RBL1 {0.3 0.3} RBL2 {0.8 0.8} RBL3 {0.8 0.8}} $text
} -returnCodes error -result {build/tests/read/lost_probe: ngspice failed (Error: no such vector as v(xa0.x00.x00.gate).), see run.log}

test read-stub-deck {the stub deck keeps the bench's own .control and no cell of the kit} -body {
    set text [netlist read]
    set deck [stub_deck $text check {RBL0 {0.3 0.3} RBL1 {0.3 0.3} RBL2 {0.8 0.8} RBL3 {0.8 0.8}}]
    set defined [regexp -all -inline -line -nocase {^\.subckt\s+\S+} $deck]
    set used {}
    foreach {- device} [regexp -all -inline -line -nocase {^X\S*\s.*\s(sky130_fd_pr__\w+)} $deck] {
        if {".subckt $device" ni $defined} {
            lappend used $device
        }
    }
    list [expr {[control $deck] eq [control $text]}] \
        [regexp -all -line {^xa[0-3] .* gc2t_array_xa[0-3]$} $deck] \
        [regexp -all -line {^\.subckt gc2t_stub_xa[0-3]_x[01][01]_x[01][01] } $deck] \
        [regexp -all -line {^Vread RBL 0 pwl} $deck] \
        [lsort -unique $used] \
        [regexp -all -line -nocase {^\s*\.(lib|include|inc)\s} $deck] \
        [lindex [split $deck \n] 0]
} -result {1 4 64 4 {} 0 {* tests/read.test: check}}

namespace forget ::readbench::*
namespace delete ::readbench
cleanupTests
