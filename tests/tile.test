package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram
source [file join $root tests gdsbox.tcl]

set scratch [file join $root build tests tile]
file delete -force $scratch
file mkdir $scratch

# A GDS record: big-endian length, type and data type, then the body.
proc record {type datatype body} {
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $datatype]$body
}

proc real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set exponent 0
    set mantissa $value
    while {$mantissa >= 1.0} {
        set mantissa [expr {$mantissa / 16.0}]
        incr exponent
    }
    while {$mantissa < 1.0 / 16} {
        set mantissa [expr {$mantissa * 16.0}]
        incr exponent -1
    }
    set bits [expr {wide(round($mantissa * (1 << 56)))}]
    return [binary format W [expr {(wide($exponent + 64) << 56) | $bits}]]
}

# One structure with a single boundary, in database units of 1 nm.
proc write_gds {file cell points} {
    set name $cell
    if {[string length $name] % 2} {
        append name \0
    }
    set data [record 0 2 [binary format S 600]]
    append data [record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [record 2 6 "LIB\0"]
    append data [record 3 5 [real8 1e-3][real8 1e-9]]
    append data [record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [record 6 6 $name]
    append data [record 8 0 ""]
    append data [record 13 2 [binary format S 68]]
    append data [record 14 2 [binary format S 20]]
    append data [record 16 3 [binary format I* $points]]
    append data [record 17 0 ""]
    append data [record 7 0 ""]
    append data [record 4 0 ""]
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
    return $file
}

set design [::bugram::design::load gc2t]
lassign [::bugram::cells::gc2t_tile::floorplan $design] width height
set gds [file join $root build gds gc2t_tile.gds]
set lef [file join $root build lef gc2t_tile.lef]

# BUILT VIEWS
# These read what `bugram layout gc2t` wrote, so they fail until it has run.
test tile-lef-size {the tile's LEF size is its floorplan, at the origin} -body {
    lef_size $lef gc2t_tile
} -result [list [format %.3f $width] [format %.3f $height] 0.000 0.000]

test tile-gds-box {every layer of the tile's GDS lies inside its floorplan and fills it} -body {
    gds_box $gds gc2t_tile
} -result [list 0.0 0.0 $width $height]

test tile-array-lef-size {the array's LEF size is twice the tile's pitch} -body {
    lef_size [file join $root build lef gc2t_array.lef] gc2t_array
} -result [list [format %.3f [expr {2 * $width}]] [format %.3f [expr {2 * $height}]] 0.000 0.000]

# READERS
test tile-gds-known {a written box of 1.23 by 4.5 um reads back in um} -body {
    gds_box [write_gds [file join $scratch known.gds] box {-100 0 1130 0 1130 4500 -100 4500 -100 0}] box
} -result {-0.1 0.0 1.13 4.5}

test tile-gds-missing {a missing GDS fails} -body {
    gds_box [file join $scratch none.gds] gc2t_tile
} -returnCodes error -match glob -result {gds_box: no file *}

test tile-gds-cut {a GDS cut off inside a record fails} -body {
    set file [write_gds [file join $scratch cut.gds] box {0 0 10 0 10 10 0 10 0 0}]
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    set channel [open $file wb]
    puts -nonewline $channel [string range $data 0 end-30]
    close $channel
    gds_box $file box
} -returnCodes error -match glob -result {gds_box: * has a record of length * at byte *}

test tile-gds-no-cell {a GDS without the named structure fails} -body {
    gds_box [write_gds [file join $scratch other.gds] other {0 0 10 0 10 10 0 10 0 0}] gc2t_tile
} -returnCodes error -match glob -result {gds_box: * has no units, no structure gc2t_tile or no shapes in it}

test tile-lef-missing {a missing LEF fails} -body {
    lef_size [file join $scratch none.lef] gc2t_tile
} -returnCodes error -match glob -result {lef_size: no file *}

test tile-lef-no-size {a LEF macro without SIZE fails} -body {
    set file [file join $scratch nosize.lef]
    set channel [open $file w]
    puts $channel "MACRO gc2t_tile\n  ORIGIN 0.000 0.000 ;\nEND gc2t_tile"
    close $channel
    lef_size $file gc2t_tile
} -returnCodes error -result "lef_size: macro gc2t_tile in $scratch/nosize.lef has no SIZE or ORIGIN"

rename record {}
rename real8 {}
rename write_gds {}
cleanupTests
