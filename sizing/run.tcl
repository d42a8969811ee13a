source [file join [file dirname [file normalize [info script]]] figures.tcl]

set usage "usage: tclsh run.tcl DECK DIR ?-models NAME? ?-seed N? ?-nomodcheck? ?name=VALUE|DESIGN_KEY|@RUN:FIGURE ...?"
if {[llength $argv] < 2} {
    fail $usage
}
set argv [lassign $argv deck dir]
set deck [file normalize $deck]
set dir [file normalize $dir]
set build [file dirname [file dirname $dir]]
if {![file readable $deck]} {
    fail "$deck: no such deck"
}

# DESIGN VALUES
set design [design_values]
foreach {role model} {mw pfet_01v8_hvt mr nfet_01v8_lvt} {
    if {[dict get $design $role] ne $model} {
        fail "designs/gc2t.tcl: $role is [dict get $design $role], the decks are written for $model"
    }
}
set params {}
foreach key {mw_w mw_l mr_w mr_l vdd vneg v1_min v0_max pre_w pre_l sense_p_w sense_p_l sense_n_w sense_n_l} {
    dict set params $key [dict get $design $key]
}
# The read decks repeat the hand study, which read the bare column at 10 ns.
# The design's sense time was chosen later on the read column bench, and
# their spans end before it.
dict set params t_sense 10e-9
dict set params t_window [expr {[dict get $design t_window_ns] * 1e-9}]
dict set params c_metal 0

# OPTIONS
set models ""
set seed ""
set modcheck 1
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -models {
            set argv [lassign $argv models]
        }
        -nomodcheck {
            set modcheck 0
        }
        -seed {
            set argv [lassign $argv seed]
            if {![string is integer -strict $seed]} {
                fail "seed '$seed' is not an integer"
            }
        }
        *=* {
            regexp {^([a-z][a-z0-9_]*)=(.*)$} $word -> name value
            if {![info exists name]} {
                fail "bad parameter '$word'"
            }
            if {[regexp {^@([^:]+):(.+)$} $value -> run figure_name]} {
                set value [figure [file join $build $run] $figure_name]
            } elseif {[dict exists $params $value]} {
                set value [dict get $params $value]
            }
            if {![regexp {^[-+]?[0-9.]+(e[-+]?[0-9]+)?[fpnum]?$} $value] || ![string is double -strict [string trimright $value fpnum]]} {
                fail "parameter $name is '$value', not a number"
            }
            dict set params $name $value
            unset name
        }
        default {
            fail $usage
        }
    }
}
if {$models eq ""} {
    fail "no -models given"
}
set model_file [file join $build models $models.spice]
if {![file readable $model_file]} {
    fail "$model_file: no such file"
}

# DRAWN DIFFUSION
set wire_file [file join $build wire.spice]
if {![file readable $wire_file]} {
    fail "$wire_file: no such file"
}
set channel [open $wire_file]
set wire_text [read $channel]
close $channel
set geometry {}
foreach role {mw_sn mw_wbl mr_rbl mr_rwl} {
    foreach key {length shared} {
        if {![regexp -line "^\\.param ${role}_$key=(\\S+)$" $wire_text -> value] || ![string is double -strict $value]} {
            fail "$wire_file: no .param ${role}_$key"
        }
        dict set geometry ${role}_$key $value
    }
}

# Area and perimeter of one diffusion of width w
proc diffusion {geometry role w} {
    set length [dict get $geometry ${role}_length]
    set area [expr {$length * $w}]
    if {[dict get $geometry ${role}_shared]} {
        set perimeter [expr {$w + 2 * $length}]
    } else {
        set perimeter [expr {2 * ($w + $length)}]
    }
    return [format "%.6g %.6g" $area $perimeter]
}

# RUN FOLDER
file delete -force $dir
file mkdir $dir
set channel [open [file join $dir .spiceinit] w]
puts $channel "set ngbehavior=hsa"
puts $channel "set num_threads=1"
if {!$modcheck} {
    puts $channel "set ng_nomodcheck"
}
close $channel

set channel [open [file join $dir run.spice] w]
puts $channel "* [file tail $deck], models $models, written by sizing/run.tcl"
puts $channel ".temp 27"
puts $channel ".include ../../models/$models.spice"
puts $channel ".include ../../wire.spice"
if {$seed ne ""} {
    puts $channel ".option seed=$seed"
}

# Sizes are written as literals, as in the extracted netlist. L = 0.25 um lies
# on a bin edge of both devices, and a size passed through a subcircuit
# parameter can round into the lower bin.
foreach {device model drain source} {mw pfet_01v8_hvt mw_sn mw_wbl mr nfet_01v8_lvt mr_rbl mr_rwl} {
    set w [dict get $params ${device}_w]
    set l [dict get $params ${device}_l]
    lassign [diffusion $geometry $drain $w] ad pd
    lassign [diffusion $geometry $source $w] as ps
    puts $channel ".subckt $device d g s b"
    puts $channel "X0 d g s b sky130_fd_pr__$model w=$w l=$l ad=$ad as=$as pd=$pd ps=$ps"
    puts $channel ".ends"
}

dict for {name value} $params {
    puts $channel ".param $name=$value"
}
dict for {name value} $params {
    puts $channel ".csparam $name={$name}"
}
close $channel

# NGSPICE
set log [file join $dir out.log]
set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2" >out.log 2>&1} sh $dir $deck} message]
if {$status} {
    fail "[file tail $deck] in $dir: ngspice failed, see $log"
}
set channel [open $log]
set output [read $channel]
close $channel
foreach line [split $output \n] {
    if {[regexp -nocase {^\s*error|error:|fatal|failed|aborted|timestep too small|singular matrix} $line]} {
        fail "[file tail $deck] in $dir: $line"
    }
}

# FIGURES
set figures {}
foreach line [split $output \n] {
    if {[regexp {^([A-Za-z][A-Za-z0-9_]*) =(.*)$} $line -> name value]} {
        set value [string trim $value]
        if {![is_figure $value]} {
            fail "[file tail $deck] in $dir: $line"
        }
        dict set figures $name $value
    }
}
if {![dict size $figures]} {
    fail "[file tail $deck] in $dir: no figures in $log"
}
if {$seed ne ""} {
    dict set figures seed $seed
}
write_figures $dir $figures
