package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests benches]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests benchstub.tcl]
namespace import -force ::benchstub::*

# The netlist without the cells and the sense inverter, and each one's ports
# and instance lines.
proc split_cells {text} {
    set kept {}
    set cells {}
    set name ""
    foreach line [split $text \n] {
        if {$name eq ""} {
            if {[regexp -nocase {^\.subckt\s+(gc2t|gc2t_tile|gc2t_array|sense_inv)\s+(.*)$} $line -> name ports]} {
                set name [string tolower $name]
                dict set cells $name ports [string trim $ports]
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
    foreach name {gc2t_tile gc2t} {
        if {![dict exists $cells $name]} {
            error "bench netlist: no .subckt $name to replace"
        }
    }
    return [list [join $kept \n] $cells]
}

# STUB CELLS
# Every storage node is a pwl source and nothing else. The cell's read device
# becomes a switch from RBL to RWL that closes while SN stands more than
# VDD/2 above RWL, and RBL gets 1 fF, so that a read of a 1 pulls RBL down.
# RWL gets 100 fF, because a bench that drives RWL through a resistor would
# otherwise lift it by the switch's own current and open the switch again.
proc stub_cell {name ports spec} {
    set lines [list ".subckt $name $ports" "Vsn sn 0 pwl([dict get $spec sn])"]
    if {[dict exists $spec read]} {
        foreach port {RBL RWL VSS} {
            if {$port ni $ports} {
                error "bench netlist: gc2t has no port $port"
            }
        }
        lappend lines "Crbl RBL VSS 1f" "Crwl RWL VSS 100f"
        if {[dict get $spec read]} {
            lappend lines "Sread RBL RWL sn RWL stub_switch"
        }
    }
    lappend lines .ends
    return $lines
}

# DOUT swings from VDD to VSS as RBL rises through VDD/2.
proc stub_sense {ports} {
    foreach port {RBL DOUT VSS} {
        if {$port ni $ports} {
            error "bench netlist: sense_inv has no port $port"
        }
    }
    return [list ".subckt sense_inv [join $ports]" \
        "Bsense DOUT VSS v=max(0, min({vdd}, {vdd}/2+10*({vdd}/2-v(RBL))))" .ends]
}

# Stub tile of the given name, its cells asked from the command prefix spec
# with the cell's path below xdut and the top nets of its ports.
proc stub_tile {name cells prefix outer spec} {
    set tile_ports [dict get $cells gc2t_tile ports]
    set cell_ports [dict get $cells gc2t ports]
    set tile [list ".subckt $name $tile_ports"]
    set bodies {}
    foreach instance [dict get $cells gc2t_tile instances] {
        set cell [lindex $instance 0]
        set nets [connections $instance $cell_ports $outer]
        set stub gc2t_stub_[string map {. _} $prefix$cell]
        lappend tile "[join [lrange $instance 0 end-1]] $stub"
        lappend bodies {*}[stub_cell $stub $cell_ports [{*}$spec $prefix$cell $nets]]
    }
    lappend tile .ends
    return [concat $tile $bodies]
}

# The bench's netlist with stub cells, the kit's precharge pfet as a switch
# and what signoff supplies in front (seed, gmin, temperature, vdd).
proc stub_deck {text title spec} {
    lassign [split_cells $text] kept cells
    if {![regexp -line -nocase {^(xdut\s.*\s(gc2t_tile|gc2t_array))\s*$} $kept -> line top]} {
        error "bench netlist: no xdut of gc2t_tile or gc2t_array"
    }
    set top [string tolower $top]
    if {![dict exists $cells $top]} {
        error "bench netlist: no .subckt $top to replace"
    }
    set outer [connections [regexp -all -inline {\S+} $line] [dict get $cells $top ports] {}]

    set stubs {}
    if {$top eq "gc2t_tile"} {
        lappend stubs {*}[stub_tile gc2t_tile $cells "" $outer $spec]
    } else {
        set tile_ports [dict get $cells gc2t_tile ports]
        set array [list ".subckt gc2t_array [dict get $cells gc2t_array ports]"]
        foreach instance [dict get $cells gc2t_array instances] {
            set tile [lindex $instance 0]
            lappend array "[join [lrange $instance 0 end-1]] gc2t_tile_$tile"
            lappend stubs {*}[stub_tile gc2t_tile_$tile $cells $tile. \
                [connections $instance $tile_ports $outer] $spec]
        }
        lappend array .ends
        set stubs [concat $array $stubs]
    }
    if {[dict exists $cells sense_inv]} {
        lappend stubs {*}[stub_sense [dict get $cells sense_inv ports]]
    }
    lappend stubs \
        ".subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1" \
        "Son d s s g stub_switch" \
        .ends \
        ".model stub_switch sw vt=0.45 vh=0 ron=1k roff=1e12"

    set lines [split [string trimright $kept] \n]
    if {![regexp -nocase {^\.end\s*$} [lindex $lines end]]} {
        error "bench netlist: no .end on its last line"
    }
    set head [list "* tests/benches.test: $title" ".option seed=1 gmin=1e-15" ".temp 27" ".param vdd=0.9"]
    return [join [concat $head [lrange $lines 0 end-1] $stubs .end] \n]\n
}

# RUNS
# One folder a case, one ngspice thread. Returns the printed figures.
proc run_case {bench name spec} {
    set deck [stub_deck [netlist $bench] "$bench bench with stub cells, case $name" $spec]
    set folder [file join $::scratch $bench $name]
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
        error "build/tests/benches/$bench/$name: ngspice failed ([string trim $message]), see run.log"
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
proc misses {figures expected {tolerance 0.01}} {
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

proc by_path {specs path nets} {
    if {[dict exists $specs $path]} {
        return [dict get $specs $path]
    }
    return [dict get $specs default]
}

# RETENTION
# x00 holds a 0 and x01 a 1, each first written to the opposite value. After
# t_end each moves linearly and crosses its bound after the given time, or
# moves by half its distance to the bound over the span when none is given.
proc retention_specs {zero one} {
    lassign $zero start0 cross0
    lassign $one start1 cross1
    if {$cross0 eq ""} {
        set rise0 "{t_end+span} {$start0+0.5*(v0_max-$start0)}"
    } else {
        set rise0 "{t_end+2*$cross0} {2*v0_max-$start0}"
    }
    if {$cross1 eq ""} {
        set fall1 "{t_end+span} {$start1-0.5*($start1-v1_min)}"
    } else {
        set fall1 "{t_end+2*$cross1} {2*v1_min-$start1}"
    }
    return [dict create \
        x00 [dict create sn "0 0 {t_b} 0 {t_b+1n} 1.1 {t_c} 1.1 {t_c+5n} {$start0} {t_end} {$start0} $rise0"] \
        x01 [dict create sn "0 1.1 {t_b} 1.1 {t_b+1n} 0 {t_c} 0 {t_c+5n} {$start1} {t_end} {$start1} $fall1"] \
        default [dict create sn "0 0.5"]]
}

proc retention {name zero one} {
    return [run_case retention $name [list by_path [retention_specs $zero $one]]]
}

test benches-retention-zero-first {the 0 crosses after 30 ms and the 1 after 80 ms} -body {
    misses [retention zero_first {0.2 30m} {1.1 80m}] {
        tret_us 30000 tret0_us 30000 tret1_us 80000 lower_bound 0
    }
} -result {}

test benches-retention-one-first {the 1 crosses after 45 ms and the 0 after 120 ms} -body {
    misses [retention one_first {0.2 120m} {1.1 45m}] {
        tret_us 45000 tret0_us 120000 tret1_us 45000 lower_bound 0
    }
} -result {}

test benches-retention-zero-only {the 0 crosses after 150 ms and the 1 never} -body {
    misses [retention zero_only {0.2 150m} {1.1 {}}] {
        tret_us 150000 tret0_us 150000 tret1_us 200000 lower_bound 0
    }
} -result {}

test benches-retention-none {neither crosses, so the span is a lower bound} -body {
    set figures [retention none {0.2 {}} {1.1 {}}]
    list [misses $figures {tret_us 200000 tret0_us 200000 tret1_us 200000 lower_bound 1}] \
        [llength [dict get $figures note]]
} -result {{} 1}

test benches-retention-zero-lost {a 0 above V0_max at t_end has no retention} -body {
    misses [retention zero_lost {0.4 10m} {1.1 50m}] {
        tret_us 0 tret0_us 0 tret1_us 50000 lower_bound 0 v0_release_v 0.4
    }
} -result {}

test benches-retention-one-lost {a 1 below V1_min at t_end has no retention} -body {
    misses [retention one_lost {0.2 60m} {0.8 10m}] {
        tret_us 0 tret0_us 60000 tret1_us 0 lower_bound 0 v1_release_v 0.8
    }
} -result {}

# WRITE
# From t_c plus half a WWL edge, x00 rises from the low to the high level and
# x01 falls from the high to the low level. Each passes 90 % of its swing
# after the given time and settles 150 ns after t_c. A stress spike can be
# added to any cell.
proc write_specs {t90_1 t90_0 low high spikes} {
    set start {t_c+wwl_edge/2}
    set v90_1 [expr {$low + 0.9 * ($high - $low)}]
    set v90_0 [expr {$high - 0.9 * ($high - $low)}]
    set specs [dict create \
        x00 [dict create sn "0 $low {$start} $low {$start+$t90_1} $v90_1 {t_c+150n} $high"] \
        x01 [dict create sn "0 $high {$start} $high {$start+$t90_0} $v90_0 {t_c+150n} $low"] \
        x10 [dict create sn "0 0.5"] \
        x11 [dict create sn "0 0.5"]]
    foreach {cell at level} $spikes {
        dict set specs $cell sn [spike [dict get $specs $cell sn] $at $level]
    }
    return $specs
}

# A 1 ns spike to the level at the given time, after the last point of the pwl.
proc spike {points at level} {
    set hold [lindex $points end]
    return "$points {$at-1n} $hold {$at} {$level} {$at+1n} $hold"
}

proc write {name t90_1 t90_0 {levels {0.05 1.15}} {spikes {}}} {
    return [run_case write $name [list by_path [write_specs $t90_1 $t90_0 {*}$levels $spikes]]]
}

test benches-write-zero-slower {t90 of the 0 at 12 ns over the 1 at 5 ns} -body {
    misses [write zero_slower 5n 12n] {t90_ns 12 t90_0_ns 12 t90_1_ns 5}
} -result {}

test benches-write-one-slower {t90 of the 1 at 9 ns over the 0 at 4 ns} -body {
    misses [write one_slower 9n 4n] {t90_ns 9 t90_0_ns 4 t90_1_ns 9}
} -result {}

# The bench drives WWL between VDD and VNEG, WBL, RWL and RBL between VSS and
# VDD, so with every SN inside the rails the worst pair is VDD - VNEG. A
# fresh 1 above VDD while WWL sits at VNEG would raise it, so the stress
# cases swing SN between VSS and VDD.
test benches-write-stress-rails {SN inside the rails leaves VDD - VNEG} -body {
    set vneg [design_value [netlist write] vneg]
    misses [write stress_rails 5n 12n {0 0.9}] [list vstress_v [expr {0.9 - $vneg}]] 0.001
} -result {}

# x11.sn goes to VDD + 0.5 V in the middle of the 200 ns pulse of WWL1, when
# WBL1 is at VSS, so SN to WWL1 is the only pair above VDD - VNEG.
test benches-write-stress-x11 {SN of x11 above its WWL at VNEG sets the stress} -body {
    set vneg [design_value [netlist write] vneg]
    set spikes {x11 t_b+100n vdd+0.5}
    misses [write stress_x11 5n 12n {0 0.9} $spikes] [list vstress_v [expr {1.4 - $vneg}]] 0.001
} -result {}

# x00.sn goes to VDD + 0.7 V after its t90 while WWL0 is at VNEG, with WBL0
# at VDD, so SN to WWL0 is the only pair above VDD - VNEG.
test benches-write-stress-x00 {SN of x00 above its WWL at VNEG sets the stress} -body {
    set vneg [design_value [netlist write] vneg]
    set spikes {x00 t_c+180n vdd+0.7}
    misses [write stress_x00 5n 12n {0 0.9} $spikes] [list vstress_v [expr {1.6 - $vneg}]] 0.001
} -result {}

# HOLD
# Row 0 holds 0 1 0 1, each cell first at the opposite value, and from t_end
# on at 0.2 V or 1.1 V with one 40 ns excursion. It takes its read level at
# t_r0, where the RWL0 source starts to fall, the stored level unless a case
# gives another. Rows 1 to 3 follow the data of their slots (0 1 0 1, then
# 1 0 1 0), so the stub switch reads them.
proc slot_start {slot} {
    return "t_s0+$slot*t_slot"
}

proc hold_cell {row0 stuck reads path nets} {
    regexp {^WWL(\d+)$} [dict get $nets WWL] -> row
    regexp {^WBL(\d+)$} [dict get $nets WBL] -> column
    set one [expr {$column % 2}]
    if {$row == 0} {
        lassign [dict get $row0 $column] at level read
        set stored [expr {$one ? 1.1 : 0.2}]
        set opposite [expr {$one ? 0.2 : 1.1}]
        if {$read eq ""} {
            set read $stored
        }
        set sn "0 $opposite {t_b} $opposite {t_b+5n} $stored {$at-20n} $stored {$at} {$level} {$at+20n} $stored"
        append sn " {t_r0} $stored {t_r0+1n} $read"
        return [dict create sn $sn read $reads]
    }
    set even [slot_start [expr {2 * $row - 2}]]
    set odd [slot_start [expr {2 * $row - 1}]]
    set first [expr {$one ? 1.1 : 0.2}]
    set second [expr {$one ? 0.2 : 1.1}]
    if {[dict exists $stuck $path]} {
        set first [set second [dict get $stuck $path]]
    }
    set sn "0 0.2 {$even+wwl_edge} 0.2 {$even+2*wwl_edge} $first {$odd+wwl_edge} $first {$odd+2*wwl_edge} $second"
    return [dict create sn $sn read $reads]
}

# row0 gives each column of row 0 its excursion (time and level, the 1s
# dipping towards V1_min and the 0s rising towards V0_max) and optionally its
# level at the read. stuck holds cells of rows 1 to 3 that keep one level,
# and reads 0 leaves out every read switch.
proc hold {name row0 {stuck {}} {reads 1}} {
    return [run_case hold $name [list hold_cell $row0 $stuck $reads]]
}

proc hold_expected {text dip peak} {
    set v1_min [design_value $text v1_min]
    set v0_max [design_value $text v0_max]
    return [list v1_min_v [expr {$v1_min + $dip}] v0_max_v [expr {$v0_max - $peak}] \
        margin1_mv [expr {$dip * 1000}] margin0_mv [expr {$peak * 1000}] reads_seen 24]
}

# RBL and DOUT of the four columns of row 0 at its sense time, each as 1
# above VDD/2 and 0 below it.
proc row0_sides {figures} {
    set sides {}
    foreach name {rbl dout} {
        set bits ""
        foreach column {0 1 2 3} {
            append bits [expr {[dict get $figures ${name}${column}_sense_v] > 0.45}]
        }
        lappend sides $name $bits
    }
    return $sides
}

# Each case puts the excursion of one 0 and of one 1 into the hold and the
# other two into the slots.
test benches-hold-column1-low {the 1 of column 1 dips lower and the 0 of column 0 rises higher} -body {
    set row0 [list 0 {t_end+50u v0_max-0.05} 1 "[slot_start 1]+50n v1_min+0.08" \
        2 "[slot_start 4]+50n v0_max-0.09" 3 {t_s0-1u v1_min+0.12}]
    set figures [hold column1_low $row0]
    list [misses $figures [concat [hold_expected [netlist hold] 0.08 0.05] errors 0] 0.001] \
        [row0_sides $figures]
} -result {{} {rbl 1010 dout 0101}}

test benches-hold-column3-low {the 1 of column 3 dips lower and the 0 of column 2 rises higher} -body {
    set row0 [list 0 {t_s0-1u v0_max-0.09} 1 {t_end+50u v1_min+0.12} \
        2 "[slot_start 4]+50n v0_max-0.06" 3 "[slot_start 3]+50n v1_min+0.07"]
    set figures [hold column3_low $row0]
    list [misses $figures [concat [hold_expected [netlist hold] 0.07 0.06] errors 0] 0.001] \
        [row0_sides $figures]
} -result {{} {rbl 1010 dout 0101}}

test benches-hold-past-limits {a 1 half a millivolt below V1_min and a 0 half a millivolt above V0_max} -body {
    set row0 [list 0 "[slot_start 2]+50n v0_max+0.0005" 1 {t_end+20u v1_min-0.0005} \
        2 "[slot_start 4]+50n v0_max-0.09" 3 "[slot_start 3]+50n v1_min+0.12"]
    set figures [hold past_limits $row0]
    list [misses $figures [hold_expected [netlist hold] -0.0005 -0.0005] 0.001] \
        [expr {[dict get $figures margin1_mv] < 0}] [expr {[dict get $figures margin0_mv] < 0}]
} -result {{} 1 1}

test benches-hold-reads-23 {a 1 of row 3 that never reads leaves 23 reads and no margin} -body {
    set row0 [list 0 "[slot_start 2]+50n v0_max-0.05" 1 "[slot_start 1]+50n v1_min+0.08" \
        2 "[slot_start 4]+50n v0_max-0.09" 3 "[slot_start 3]+50n v1_min+0.12"]
    set figures [hold reads_23 $row0 {x10.x11 0.2}]
    list [misses $figures {reads_seen 23 margin1_mv none margin0_mv none errors 0}] \
        [llength [dict get $figures note]]
} -result {{} 1}

# No cell pulls RBL, so only the twelve reads of a 0 count, and both 1s of
# row 0 read as 0.
test benches-hold-no-reads {reads that never pull RBL leave no margin} -body {
    set row0 [list 0 "[slot_start 2]+50n v0_max-0.05" 1 "[slot_start 1]+50n v1_min+0.08" \
        2 "[slot_start 4]+50n v0_max-0.09" 3 "[slot_start 3]+50n v1_min+0.12"]
    set figures [hold no_reads $row0 {} 0]
    list [misses $figures {reads_seen 12 margin1_mv none margin0_mv none errors 2}] \
        [llength [dict get $figures note]] [row0_sides $figures]
} -result {{} 1 {rbl 1111 dout 0000}}

# ROW 0 READ
# A cell that changes its level at t_r0 leaves the margins alone, because the
# hold window ends 1 ns before it.
test benches-hold-lost-one {a 1 of column 1 at 0.2 V when it is read is one error} -body {
    set row0 [list 0 "[slot_start 2]+50n v0_max-0.05" 1 "[slot_start 1]+50n v1_min+0.08 0.2" \
        2 "[slot_start 4]+50n v0_max-0.09" 3 "[slot_start 3]+50n v1_min+0.12"]
    set figures [hold lost_one $row0]
    list [misses $figures [concat [hold_expected [netlist hold] 0.08 0.05] errors 1] 0.001] \
        [row0_sides $figures]
} -result {{} {rbl 1110 dout 0001}}

test benches-hold-lost-zero {a 0 of column 2 at 1.1 V when it is read is one error} -body {
    set row0 [list 0 "[slot_start 2]+50n v0_max-0.05" 1 "[slot_start 1]+50n v1_min+0.08" \
        2 "[slot_start 4]+50n v0_max-0.09 1.1" 3 "[slot_start 3]+50n v1_min+0.12"]
    set figures [hold lost_zero $row0]
    list [misses $figures [concat [hold_expected [netlist hold] 0.08 0.05] errors 1] 0.001] \
        [row0_sides $figures]
} -result {{} {rbl 1000 dout 0111}}

test benches-hold-all-wrong {every cell of row 0 at the opposite level when it is read is four errors} -body {
    set row0 [list 0 "[slot_start 2]+50n v0_max-0.05 1.1" 1 "[slot_start 1]+50n v1_min+0.08 0.2" \
        2 "[slot_start 4]+50n v0_max-0.09 1.1" 3 "[slot_start 3]+50n v1_min+0.12 0.2"]
    set figures [hold all_wrong $row0]
    list [misses $figures [concat [hold_expected [netlist hold] 0.08 0.05] errors 4] 0.001] \
        [row0_sides $figures]
} -result {{} {rbl 0101 dout 1010}}

# RWL DRIVER
# Each RWL source reaches its row through one resistor of 16 * r_rwl_ohm / 2.
test benches-hold-rwl-driver {every RWL of the hold bench goes through the driver resistance} -body {
    lappend ::auto_path [file join $::root tcl]
    package require bugram
    set text [netlist hold]
    set resistors [regexp -all -inline -line -nocase {^R\S+\s+RWL(\d)_DRIVER\s+RWL(\d)\s+\{16\*r_rwl/2\}.*$} $text]
    set rows {}
    foreach {- driver pin} $resistors {
        lappend rows $driver$pin
    }
    list [lsort $rows] [regexp -all -line -nocase {^V\S+\s+RWL\d_DRIVER\s} $text] \
        [regexp -all -line -nocase {^V\S+\s+RWL\d\s} $text] \
        [expr {[design_value $text r_rwl] == [::bugram::param gc2t r_rwl_ohm]}]
} -result {{00 11 22 33} 4 0 1}

# HOLD TIME
test benches-hold-time {the hold bench holds row 0 for t_hold_us of the design} -body {
    lappend ::auto_path [file join $::root tcl]
    package require bugram
    set text [netlist hold]
    list [expr {abs([design_value $text t_hold] / 1e-6 - [::bugram::param gc2t t_hold_us]) < 1e-9}] \
        [regexp -all -line -nocase {^\.param\s.*\mt_hold\s*=} $text]
} -result {1 1}

# The design block of the schematic, substituted as xschem does, with the
# design values of a case that holds for 10 us.
test benches-hold-time-case {a design of another hold time sets the hold of the bench} -setup {
    lappend ::auto_path [file join $::root tcl]
    package require bugram
    set saved [array get ::bugram::params]
} -body {
    set ::bugram::params(gc2t) [::bugram::design::load gc2t [file join $::root tests cases design_hold_10.tcl]]
    set schematic [read_text [file join $::root benches hold.sch]]
    regexp {name=design only_toplevel=false value="tcleval\((.*?)\)"\}} $schematic -> block
    set text [subst -nobackslashes -novariables $block]
    list [expr {abs([design_value $text t_hold] / 1e-6 - 10) < 1e-9}] [regexp -all -line {^\.param\s.*\mt_hold=} $text]
} -cleanup {
    array unset ::bugram::params
    array set ::bugram::params $saved
} -result {1 1}

test benches-hold-sense-ports {a sense inverter without DOUT fails with one line} -body {
    stub_sense {RBL VDD VSS}
} -returnCodes error -result {bench netlist: sense_inv has no port DOUT}

# INPUTS
test benches-netlist-missing {a bench netlist that is missing fails with one line} -body {
    netlist absent
} -returnCodes error -result {build/benches/absent.spice: no such file, run make benches first}

test benches-netlist-no-tile {a netlist without the tile to replace fails with one line} -body {
    stub_deck "* bench\nxdut A B gc2t_tile\n.subckt gc2t A B\n.ends\n.end\n" garbled {by_path {}}
} -returnCodes error -result {bench netlist: no .subckt gc2t_tile to replace}

test benches-netlist-no-ends {a cell without .ends fails with one line} -body {
    split_cells "* bench\n.subckt gc2t_tile A B\nx00 A B gc2t\n.end\n"
} -returnCodes error -result {bench netlist: .subckt gc2t_tile has no .ends}

test benches-ngspice-failure {a deck that ngspice rejects fails with one line} -body {
    run_case retention failure {by_path {default {sn {0 {no_such_value}}}}}
} -returnCodes error -match glob -result {build/tests/benches/retention/failure: ngspice failed (*), see run.log}

test benches-stub-hierarchy {the tile stub keeps x00 to x11 and leaves no cell of the schematic} -body {
    set deck [stub_deck [netlist retention] check [list by_path [retention_specs {0.2 30m} {1.1 80m}]]]
    list [regexp -all -line {^x(00|01|10|11) .* gc2t_stub_x\1$} $deck] \
        [regexp -all -line {^Vsn sn 0 pwl} $deck] [regexp -all -line -nocase {^X.*sky130_fd_pr__(n|p)fet_01v8_(lvt|hvt)} $deck] \
        [lindex [split $deck \n] 0]
} -result {4 4 0 {* tests/benches.test: check}}

foreach command {
    read_text write_text netlist design_value split_cells stub_cell connections stub_tile stub_deck
    run_case misses by_path retention_specs retention write_specs spike write slot_start hold_cell
    hold hold_expected row0_sides stub_sense
} {
    rename $command {}
}
cleanupTests
