package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
set version [package require bugram]

set scratch [file join $root build tests package]
file delete -force $scratch
file mkdir $scratch

# A tool that is not installed fails the test rather than skipping it.
proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on PATH"
    }
    return $path
}

proc write_script {name text} {
    set file [file join $::scratch $name]
    set channel [open $file w]
    puts $channel $text
    close $channel
    return $file
}

set loader [string map [list ROOT [list [file join $root tcl]]] {
lappend auto_path ROOT
if {[catch {package require bugram} version]} {
    puts "bugram failed: $version"
} else {
    puts "bugram version $version"
}
}]

# TCLSH
test package-tclsh {package require bugram in a fresh tclsh} -body {
    set script [write_script tclsh.tcl $loader]
    exec [info nameofexecutable] $script </dev/null
} -result "bugram version $version"

# MAGIC
# Magic runs in the scratch folder so that no .magicrc of the caller is read.
test package-magic {package require bugram inside Magic with the sky130A rc file} -setup {
    set here [pwd]
    cd $scratch
} -body {
    set script [write_script magic.tcl "$loader\nquit -noprompt"]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec [tool timeout] 120 [tool magic] -dnull -noconsole -rcfile $rc $script </dev/null 2>@1]
    lsearch -inline -glob [split $output \n] {bugram *}
} -cleanup {
    cd $here
} -result "bugram version $version"

# XSCHEM
# xschem in batch needs a .xschem folder in HOME, so it gets a HOME of its own.
proc netlist {name settings {cell gc2t}} {
    set home [file join $::scratch home]
    set out [file join $::scratch $name]
    file mkdir [file join $home .xschem] $out
    set saved $::env(HOME)
    set ::env(HOME) $home
    try {
        exec [tool timeout] 120 [tool xschem] -n -q -x --rcfile [file join $::root xschem xschemrc] \
            --tcl "set undo_type memory; $settings" -o $out [file join $::root xschem $cell.sch] </dev/null 2>@1
    } finally {
        set ::env(HOME) $saved
    }
    set channel [open [file join $out $cell.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# Device lines as {name model L W}.
proc devices {text {names {M[WR]}}} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^(X(?:$names)) .* (sky130_fd_pr__\\S+) .*\\mL=(\\S+) W=(\\S+)" $line -> name model length width]} {
            lappend found [list $name $model $length $width]
        }
    }
    return $found
}

proc expected_devices {design} {
    set model ::bugram::kit::[dict get $design kit]::model_name
    dict with design {}
    return [list [list XMW [$model $mw] $mw_l $mw_w] [list XMR [$model $mr] $mr_l $mr_w]]
}

test package-xschem {xschem netlists gc2t.sch with the sizes of designs/gc2t.tcl} -body {
    devices [netlist committed {}]
} -result [expected_devices [::bugram::design::load gc2t]]

# MW and MR have equal sizes in the committed design, so distinct sizes and
# other models are put in through the parameter cache to show that each
# reaches its device.
test package-xschem-param {netlist models and sizes come from bugram::param} -body {
    devices [netlist distinct {namespace eval ::bugram {variable params; set params(gc2t) {mw pfet_01v8 mw_w 0.7 mw_l 0.2 mr nfet_01v8 mr_w 1.26 mr_l 0.18}}}]
} -result {{XMW sky130_fd_pr__pfet_01v8 0.2 0.7} {XMR sky130_fd_pr__nfet_01v8 0.18 1.26}}

# COLUMN PERIPHERY
# The models are those whose limits the design loader checks the sizes against.
proc expected_periphery {design} {
    set model ::bugram::kit::[dict get $design kit]::model_name
    set models $::bugram::design::periphery
    dict with design {}
    set pre [list XMpre [$model [dict get $models pre]] $pre_l $pre_w]
    set up [list XMup [$model [dict get $models sense_p]] $sense_p_l $sense_p_w]
    set down [$model [dict get $models sense_n]]
    return [list [list $pre] [list $up [list XMdown $down $sense_n_l $sense_n_w]]]
}

test package-xschem-periphery {precharge and sense inverter netlist with the models and sizes of the design} -body {
    list [devices [netlist periphery {} rbl_precharge] Mpre] \
        [devices [netlist periphery {} sense_inv] {Mup|Mdown}]
} -result [expected_periphery [::bugram::design::load gc2t]]

# Each key gets a value of its own here, so that two swapped keys would show.
test package-xschem-periphery-param {periphery sizes come from bugram::param} -body {
    set params {pre_w 0.55 pre_l 0.18 sense_p_w 2.1 sense_p_l 0.4 sense_n_w 0.64 sense_n_l 0.2}
    set settings "namespace eval ::bugram {variable params; set params(gc2t) [list $params]}"
    list [devices [netlist periphery_distinct $settings rbl_precharge] Mpre] \
        [devices [netlist periphery_distinct $settings sense_inv] {Mup|Mdown}]
} -result [list {{XMpre sky130_fd_pr__pfet_01v8 0.18 0.55}} \
    {{XMup sky130_fd_pr__pfet_01v8_lvt 0.4 2.1} {XMdown sky130_fd_pr__nfet_01v8 0.2 0.64}}]

rename tool {}
rename write_script {}
rename netlist {}
rename devices {}
rename expected_devices {}
rename expected_periphery {}
cleanupTests
