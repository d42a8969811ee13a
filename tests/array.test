package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {![string is double -strict $b] || abs($a - $b) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc read_text {path} {
    set channel [open [file join $::root $path]]
    set text [read $channel]
    close $channel
    return $text
}

# Shapes of every tile at its placement in the array.
proc array_shapes {design} {
    set tile [::bugram::cells::gc2t_tile::shapes $design]
    set shapes {}
    foreach placement [dict get [::bugram::cells::gc2t_array::plan $design] placements] {
        lassign $placement instance row column x y
        lappend shapes {*}[::bugram::geometry::place $tile 1 1 $x $y]
    }
    return $shapes
}

proc on_layer {shapes layer x y} {
    foreach shape $shapes {
        lassign $shape name x0 y0 x1 y1
        if {$name eq $layer && $x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1} {
            return 1
        }
    }
    return 0
}

# Pins of one kind of line, {name layer x y} each.
proc pins_of {design pattern} {
    return [lsearch -all -inline -index 0 -regexp [::bugram::cells::gc2t_array::pins $design] "^$pattern\$"]
}

set committed [::bugram::design::load gc2t]
set fixed [::bugram::design::load gc2t [file join $root tests cases design_fixed.tcl]]
set wide [dict replace $fixed mr_w 1.26 mw_l 0.35]
lassign [::bugram::cells::gc2t_tile::floorplan $committed] pitch_x pitch_y
set plan [::bugram::cells::gc2t_array::plan $committed]
set expected_ports {WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL0 WBL1 WBL2 WBL3 RBL0 RBL1 RBL2 RBL3 VDD VSS}

# FLOORPLAN
test array-floorplan {the array is two tiles wide and two tiles high} -body {
    ::bugram::cells::gc2t_array::floorplan $committed
} -match near -result [list [expr {2 * $pitch_x}] [expr {2 * $pitch_y}]]

test array-floorplan-numbers {array of the committed design in um} -body {
    ::bugram::cells::gc2t_array::floorplan $committed
} -match near -result {7.8 7.99}

test array-floorplan-fixed {array of the fixed case follows its tile} -body {
    ::bugram::cells::gc2t_array::floorplan $fixed
} -match near -result [lmap value [::bugram::cells::gc2t_tile::floorplan $fixed] {expr {2 * $value}}]

test array-floorplan-wide {array with mr_w 1.26 and mw_l 0.35 follows its tile} -body {
    ::bugram::cells::gc2t_array::floorplan $wide
} -match near -result [lmap value [::bugram::cells::gc2t_tile::floorplan $wide] {expr {2 * $value}}]

# PLACEMENTS
test array-placements {one tile in each row and column, named by row and column} -body {
    lmap placement [dict get $plan placements] {lrange $placement 0 2}
} -result {{x00 0 0} {x01 0 1} {x10 1 0} {x11 1 1}}

test array-origins {every origin is a whole number of pitches} -body {
    set wrong {}
    foreach placement [dict get $plan placements] {
        lassign $placement instance row column x y
        if {abs($x - $column * $pitch_x) > 1e-9 || abs($y - $row * $pitch_y) > 1e-9} {
            lappend wrong "$instance at $x $y"
        }
    }
    return $wrong
} -result {}

# Each pitch box meets its right and upper neighbour edge to edge, and the
# boxes fill the array without overlap.
test array-abut {neighbouring tiles share an edge with no gap or overlap} -body {
    set origin {}
    foreach placement [dict get $plan placements] {
        lassign $placement instance row column x y
        dict set origin $row,$column [list $x $y]
    }
    set wrong {}
    foreach {left right} {0,0 0,1 1,0 1,1} {
        set gap [expr {[lindex [dict get $origin $right] 0] - ([lindex [dict get $origin $left] 0] + $pitch_x)}]
        if {$gap != 0} {
            lappend wrong "$left to $right: $gap um"
        }
    }
    foreach {lower upper} {0,0 1,0 0,1 1,1} {
        set gap [expr {[lindex [dict get $origin $upper] 1] - ([lindex [dict get $origin $lower] 1] + $pitch_y)}]
        if {$gap != 0} {
            lappend wrong "$lower to $upper: $gap um"
        }
    }
    lassign [::bugram::cells::gc2t_array::floorplan $committed] width height
    set area 0.0
    dict for {key point} $origin {
        lassign $point x y
        if {$x < 0 || $y < 0 || $x + $pitch_x > $width + 1e-9 || $y + $pitch_y > $height + 1e-9} {
            lappend wrong "$key outside the array"
        }
        set area [expr {$area + $pitch_x * $pitch_y}]
    }
    if {abs($area - $width * $height) > 1e-9} {
        lappend wrong "pitch boxes cover $area of [expr {$width * $height}] um2"
    }
    return $wrong
} -result {}

# PORTS
test array-ports {the pins give every port once, in the order of the ports list} -body {
    set names {}
    foreach pin [::bugram::cells::gc2t_array::pins $committed] {
        if {[lindex $pin 0] ni $names} {
            lappend names [lindex $pin 0]
        }
    }
    list [expr {$names eq [lrange $::bugram::cells::gc2t_array::ports 0 end]}] $names
} -result [list 1 $expected_ports]

test array-ports-signoff {signoff/gc2t.toml lists the array's ports in the same order} -body {
    regexp {name = "gc2t_array"\s*\nports = "([^"]*)"} [read_text signoff/gc2t.toml] -> ports
    return $ports
} -result $expected_ports

test array-ports-symbol {xschem/gc2t_array.sym has the same pins in the same order} -body {
    lmap {match name} [regexp -all -inline {name=(\S+) dir=inout} [read_text xschem/gc2t_array.sym]] {set name}
} -result $expected_ports

test array-supplies {VDD and VSS are labelled on the rail of each row of tiles} -body {
    lmap pin [pins_of $committed {V(DD|SS)}] {lindex $pin 0}
} -result {VDD VDD VSS VSS}

# PORT POINTS
test array-left-edge {RWL, VDD and VSS are labelled on met1 at the left edge} -body {
    set wrong {}
    foreach pin [pins_of $committed {(RWL[0-9]|VDD|VSS)}] {
        lassign $pin name layer x y
        if {$layer ne "metal1" || $x != 0} {
            lappend wrong $pin
        }
    }
    list [llength [pins_of $committed {(RWL[0-9]|VDD|VSS)}]] $wrong
} -result {8 {}}

test array-bottom-edge {WBL and RBL are labelled on met2 at the bottom edge} -body {
    set wrong {}
    foreach pin [pins_of $committed {[WR]BL[0-9]}] {
        lassign $pin name layer x y
        if {$layer ne "metal2" || $y != 0} {
            lappend wrong $pin
        }
    }
    list [llength [pins_of $committed {[WR]BL[0-9]}]] $wrong
} -result {8 {}}

# WWL reaches met1 only at its pad over MR of the left column, so its label
# sits on the left end of that pad.
test array-wwl-pad {each WWL is labelled on the left end of its met1 pad in the left column} -body {
    set shapes [array_shapes $committed]
    set wrong {}
    foreach pin [pins_of $committed {WWL[0-9]}] {
        lassign $pin name layer x y
        set piece [::bugram::cells::gc2t_array::piece $shapes $layer $x $y]
        set left [tcl::mathfunc::min {*}[lmap shape $piece {lindex $shape 1}]]
        if {$layer ne "metal1" || abs($x - $left) > 1e-9 || $x >= $pitch_x || $left <= 0} {
            lappend wrong "$name at $x $y, pad from $left"
        }
    }
    return $wrong
} -result {}

test array-pins-on-metal {every port point lies on the array's metal of its layer} -body {
    set shapes [array_shapes $committed]
    set wrong {}
    foreach pin [::bugram::cells::gc2t_array::pins $committed] {
        lassign $pin name layer x y
        if {![on_layer $shapes $layer $x $y]} {
            lappend wrong $pin
        }
    }
    return $wrong
} -result {}

# Word line n belongs to tile row n / 2 and bit line n to tile column n / 2.
test array-pins-tiles {each line is labelled in the tile row or column that holds it} -body {
    set wrong {}
    foreach pin [::bugram::cells::gc2t_array::pins $committed] {
        lassign $pin name layer x y
        if {![regexp {^([A-Z]+)([0-9]+)$} $name -> line bit]} {
            continue
        }
        set tile [expr {$bit / 2}]
        if {$line in {WWL RWL}} {
            set inside [expr {$y >= $tile * $pitch_y && $y <= ($tile + 1) * $pitch_y}]
        } else {
            set inside [expr {$x >= $tile * $pitch_x && $x <= ($tile + 1) * $pitch_x}]
        }
        if {!$inside} {
            lappend wrong $pin
        }
    }
    return $wrong
} -result {}

test array-draw-magic {draw refuses to run outside Magic} -body {
    ::bugram::cells::gc2t_array::draw $committed
} -returnCodes error -result {this needs Magic: run it inside Magic or through bugram layout}

rename near {}
rename read_text {}
rename array_shapes {}
rename on_layer {}
rename pins_of {}
cleanupTests
