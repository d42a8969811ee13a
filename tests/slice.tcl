namespace eval ::slice {
    variable suffix ", slice cut by tests/slice.tcl"
    variable axes {w l vgs vds vbs}
}

# Values of an axis that a slice keeps, spelled as the source spells them.
proc ::slice::Pick {file name held wanted least} {
    if {[llength $wanted] < $least} {
        set needed [expr {$least == 1 ? "a value" : "$least values or more"}]
        error "slice: $name needs $needed, not '$wanted'"
    }
    set picked {}
    foreach value $wanted {
        if {![string is double -strict $value]} {
            error "slice: $name value '$value' is not a number"
        }
        set match ""
        foreach candidate $held {
            if {abs($candidate - $value) < 1e-6} {
                set match $candidate
            }
        }
        if {$match eq ""} {
            error "slice: $file has no $name $value; it holds [join $held {, }]"
        }
        lappend picked $match
    }
    if {[llength $picked] != [llength [lsort -unique -real $picked]]} {
        error "slice: $name repeats a value in '$wanted'"
    }
    return [lsort -real $picked]
}

# Cut the rows of the chosen widths, lengths and bias points out of a table
# and write them under the same layout as the source, header included.
proc ::slice::cut {source target widths lengths vgs vds vbs} {
    variable suffix
    variable axes
    if {![file readable $source]} {
        error "slice: no table $source"
    }
    set channel [open $source]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] < 8} {
        error "slice: $source holds no rows"
    }

    set wanted [dict create w $widths l $lengths vgs $vgs vds $vds vbs $vbs]
    set kept {}
    foreach name $axes line [lrange $lines 1 5] number {2 3 4 5 6} {
        set words [split $line " "]
        if {[lrange $words 0 1] ne [list # $name]} {
            error "slice: $source line $number is not the axis '# $name'"
        }
        set least [expr {$name in {w l} ? 1 : 2}]
        dict set kept $name [Pick $source $name [lrange $words 2 end] [dict get $wanted $name] $least]
    }

    # rows keep the source order: W, L, VBS, VDS, VGS innermost
    set rows {}
    set number 7
    foreach line [lrange $lines 7 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] < 5} {
            error "slice: $source line $number has [llength $fields] fields"
        }
        set inside 1
        foreach name $axes value [lrange $fields 0 4] {
            set found 0
            foreach wanted [dict get $kept $name] {
                if {abs($wanted - $value) < 1e-6} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                set inside 0
                break
            }
        }
        if {$inside} {
            lappend rows $line
        }
    }
    set expected 1
    foreach name $axes {
        set expected [expr {$expected * [llength [dict get $kept $name]]}]
    }
    if {[llength $rows] != $expected} {
        error "slice: $source gave [llength $rows] rows, not $expected"
    }

    set text "[lindex $lines 0]$suffix\n"
    foreach name $axes {
        append text "# $name [dict get $kept $name]\n"
    }
    append text "[lindex $lines 6]\n[join $rows \n]\n"
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return [llength $rows]
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] != 7} {
        puts stderr "usage: tclsh tests/slice.tcl CORNER DEVICE W L VGS VDS VBS (each of the last five a list)"
        exit 1
    }
    lassign $argv corner device widths lengths vgs vds vbs
    set source [file join $root build tables sky130 $corner $device.tsv]
    set target [file join $root tests cases tables sky130 $corner $device.tsv]
    if {[catch {::slice::cut $source $target $widths $lengths $vgs $vds $vbs} message]} {
        puts stderr $message
        exit 1
    }
    puts "$target: $message rows"
}
