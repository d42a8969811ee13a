package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram

set scratch [file join $root build tests options]
file delete -force $scratch
file mkdir $scratch
set bugram_script [file join $root bin bugram]

# Run bin/bugram and return its exit status, stdout lines and stderr lines.
proc run_bugram {args} {
    set out [file join $::scratch stdout]
    set err [file join $::scratch stderr]
    set status 0
    if {[catch {exec $::bugram_script {*}$args >$out 2>$err </dev/null} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "bin/bugram did not run: $message"
        }
        set status [lindex $code 2]
    }
    set lines {}
    foreach file [list $out $err] {
        set channel [open $file]
        lappend lines [split [string trimright [read $channel] \n] \n]
        close $channel
    }
    return [list $status {*}$lines]
}

# Evaluate a script with PDK_ROOT removed from the environment.
proc without_pdk_root {script} {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

# A fresh -out folder that must not appear.
proc out_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    return $folder
}

set blocks [join $::bugram::blocks {, }]
set commands [join $::bugram::commands {, }]

# ERRORS THROUGH THE ENSEMBLE AND BIN/BUGRAM
# OUT in the arguments stands for a fresh out folder. Messages are glob patterns.
set rows [list \
    unknown-command  {nokit gc2t -out OUT}          "unknown command 'nokit'; allowed: $commands" \
    layout-no-block  {layout -out OUT}              "layout: name a block; allowed: $blocks" \
    layout-block     {layout nokit -out OUT}        "layout: unknown block 'nokit'; allowed: $blocks" \
    layout-option    {layout gc2t -out OUT -nokit 1} "layout: unknown option '-nokit'; allowed: -out, -design" \
    layout-value     {layout gc2t -out OUT -design} "layout: option -design needs a value" \
    check-no-block   {check -out OUT}               "check: name a block; allowed: $blocks" \
    check-block      {check nokit -out OUT}         "check: unknown block 'nokit'; allowed: $blocks" \
    check-option     {check gc2t -out OUT}          "check: unknown option '-out'*" \
    pex-no-block     {pex -out OUT}                 "pex: name a block; allowed: $blocks" \
    pex-block        {pex nokit -out OUT}           "pex: unknown block 'nokit'; allowed: $blocks" \
    pex-option       {pex gc2t -out OUT}            "pex: unknown option '-out'*" \
    size-option      {size -nokit 1 -write OUT}     "size: unknown option '-nokit'; allowed: -topo, *" \
    size-value       {size -write OUT -tret}        "size: option -tret needs a value" \
    size-kit         {size -mw pfet_nokit -write OUT} "size: -mw: kit sky130 has no device pfet_nokit; allowed: *" \
    bench-no-block   {bench -out OUT}               "bench: name a block; allowed: $blocks" \
    bench-block      {bench nokit -out OUT}         "bench: unknown block 'nokit'; allowed: $blocks" \
    bench-option     {bench gc2t -out OUT}          "bench: unknown option '-out'; allowed: -corners, *" \
    compare-block    {compare nokit -results OUT}   "compare: unknown block 'nokit'; allowed: $blocks" \
    compare-option   {compare gc2t -out OUT}        "compare: unknown option '-out'; allowed: -design, -results" \
    views            {views gc2t -out OUT}          "views: not built yet; see signoff/pending" \
]

foreach {name arguments expected} $rows {
    test options-ensemble-$name "bugram [lrange $arguments 0 1] through the ensemble" -body {
        set out [out_folder ensemble-$name]
        list [catch {bugram {*}[string map [list OUT $out] $arguments]} message] $message [file exists $out]
    } -match glob -result [list 1 $expected 0]

    test options-script-$name "bin/bugram [lrange $arguments 0 1] exits 1 with one line on stderr" -body {
        set out [out_folder script-$name]
        list {*}[run_bugram {*}[string map [list OUT $out] $arguments]] [file exists $out]
    } -match glob -result [list 1 {} [list "bugram: $expected"] 0]
}

test options-script-usage {bin/bugram without a command prints its usage and exits 1} -body {
    run_bugram
} -result [list 1 {} [list "usage: bugram COMMAND BLOCK ?options?; commands: $commands"]]

# PDK_ROOT
foreach command {layout check pex} {
    set expected "$command: PDK_ROOT is not set; set it to the folder that holds sky130A"

    test options-ensemble-$command-pdk "bugram $command without PDK_ROOT through the ensemble" -body {
        set out [out_folder ensemble-$command-pdk]
        set arguments [expr {$command eq "layout" ? [list -out $out] : {}}]
        without_pdk_root {
            list [catch {bugram $command gc2t {*}$arguments} message] $message [file exists $out]
        }
    } -result [list 1 $expected 0]

    test options-script-$command-pdk "bin/bugram $command without PDK_ROOT exits 1 with one line on stderr" -body {
        set out [out_folder script-$command-pdk]
        set arguments [expr {$command eq "layout" ? [list -out $out] : {}}]
        without_pdk_root {
            list {*}[run_bugram $command gc2t {*}$arguments] [file exists $out]
        }
    } -result [list 1 {} [list "bugram: $expected"] 0]
}

# PARSER
test options-parse-defaults {parse keeps defaults and takes given values} -body {
    ::bugram::options::parse layout {-out build -design ""} {-design designs/gc2t.tcl}
} -result {-out build -design designs/gc2t.tcl}

rename run_bugram {}
rename without_pdk_root {}
rename out_folder {}
cleanupTests
