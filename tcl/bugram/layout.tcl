namespace eval ::bugram::layout {
    variable cells {gc2t {gc2t gc2t_tile gc2t_array}}
}

proc ::bugram::layout::run {args} {
    variable cells
    set block [::bugram::options::block layout $args]
    set options [::bugram::options::parse layout {-out build -design ""} [lrange $args 1 end]]
    ::bugram::options::pdk_root layout
    set design [::bugram::design::load $block [dict get $options -design]]
    set out [file normalize [dict get $options -out]]
    if {[::bugram::magic::inside]} {
        set here [pwd]
        try {
            foreach cell [dict get $cells $block] {
                write $cell $design $out
            }
        } finally {
            cd $here
        }
        return
    }
    set design_file [dict get $options -design]
    if {$design_file ne ""} {
        set design_file [file normalize $design_file]
    }
    return [magic_batch $block $design_file $out]
}

# Draw one cell in the running Magic and write its .mag, GDS and LEF.
proc ::bugram::layout::write {cell design out} {
    foreach folder {mag gds lef} {
        file mkdir [file join $out $folder]
    }
    cd [file join $out mag]
    file delete $cell.mag
    load $cell -quiet
    select top cell
    erase *
    select clear
    ::bugram::cells::${cell}::draw $design
    select top cell
    save $cell
    gds write [file join $out gds $cell.gds]
    lef write [file join $out lef $cell.lef] -toplayer
    puts "layout: $cell [join [::bugram::cells::${cell}::floorplan $design] { x }] um written to $out"
}

proc ::bugram::layout::magic_batch {block design_file out} {
    set pdk [::bugram::options::pdk_root layout]
    set rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    set script [file join $out scripts layout_$block.tcl]
    file mkdir [file dirname $script]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file dirname $::bugram::library]]
    puts $channel "package require bugram"
    puts $channel "cd [list [file dirname $out]]"
    puts $channel "if {\[catch {bugram layout $block -out [list $out] -design [list $design_file]} message\]} {puts stderr \"layout: \$message\"; exit 1}"
    puts $channel "quit -noprompt"
    close $channel
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output]
    set lines {}
    foreach line [split $output \n] {
        if {[string match layout:* $line] || [string match *rror* $line]} {
            lappend lines $line
        }
    }
    puts [join $lines \n]
    if {$status} {
        error "layout: Magic failed for $block; see its output above"
    }
    foreach cell [dict get $::bugram::layout::cells $block] {
        if {![file exists [file join $out gds $cell.gds]]} {
            error "layout: Magic wrote no GDS for $cell"
        }
    }
    return
}
