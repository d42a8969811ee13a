namespace eval ::bugram::cells::gc2t_array {
    variable tile gc2t_tile
    variable rows 2
    variable columns 2
    variable ports {
        WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3
        WBL0 WBL1 WBL2 WBL3 RBL0 RBL1 RBL2 RBL3 VDD VSS
    }
}

# Tiles are placed by translation only, at the pitch of the tile's floorplan.
# WWL poly, RWL and the rails cross the tile's sides and the bit lines its top
# and bottom, so the array needs no wiring of its own.

proc ::bugram::cells::gc2t_array::plan {design} {
    variable rows
    variable columns
    set kit [dict get $design kit]
    lassign [::bugram::cells::gc2t_tile::floorplan $design] pitch_x pitch_y
    set placements {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend placements [list x$row$column $row $column \
                [::bugram::geometry::round_grid $kit [expr {$column * $pitch_x}]] \
                [::bugram::geometry::round_grid $kit [expr {$row * $pitch_y}]]]
        }
    }
    return [dict create kit $kit rows $rows columns $columns \
        pitch_x $pitch_x pitch_y $pitch_y \
        width [::bugram::geometry::round_grid $kit [expr {$columns * $pitch_x}]] \
        height [::bugram::geometry::round_grid $kit [expr {$rows * $pitch_y}]] \
        placements $placements]
}

proc ::bugram::cells::gc2t_array::floorplan {design} {
    set plan [plan $design]
    return [list [dict get $plan width] [dict get $plan height]]
}

# Shapes of one layer joined to the point (x, y) by overlap or touch.
proc ::bugram::cells::gc2t_array::piece {shapes layer x y} {
    set pending {}
    set rest {}
    foreach shape $shapes {
        lassign $shape name x0 y0 x1 y1
        if {$name ne $layer} {
            continue
        }
        if {$x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1} {
            lappend pending $shape
        } else {
            lappend rest $shape
        }
    }
    set found {}
    while {[llength $pending]} {
        set pending [lassign $pending shape]
        lappend found $shape
        lassign $shape name ax0 ay0 ax1 ay1
        set kept {}
        foreach other $rest {
            lassign $other name bx0 by0 bx1 by1
            if {$bx0 <= $ax1 && $ax0 <= $bx1 && $by0 <= $ay1 && $ay0 <= $by1} {
                lappend pending $other
            } else {
                lappend kept $other
            }
        }
        set rest $kept
    }
    return $found
}

# Bit lines leave through the bottom edge, word lines and rails through the left.
proc ::bugram::cells::gc2t_array::side {name} {
    return [expr {[regexp {^[WR]BL[0-9]+$} $name] ? "bottom" : "left"}]
}

# The point of the metal under a tile pin that lies nearest the left or bottom edge.
proc ::bugram::cells::gc2t_array::edge_point {shapes layer x y side} {
    set found [piece $shapes $layer $x $y]
    if {![llength $found]} {
        error "gc2t_array: no $layer under the tile pin at $x $y"
    }
    set axis [expr {$side eq "left" ? 1 : 2}]
    set nearest [lindex [lsort -real -index $axis $found] 0]
    lassign $nearest name x0 y0 x1 y1
    if {$side eq "left"} {
        return [list $x0 [expr {min(max($y, $y0), $y1)}]]
    }
    return [list [expr {min(max($x, $x0), $x1)}] $y0]
}

# Port points {name layer x y} in the order of the ports list. WWL reaches
# met1 only at its pad over MR of the left column, so it is labelled at the
# pad's left end. VDD and VSS have a rail in every row of tiles and are
# labelled on each.
proc ::bugram::cells::gc2t_array::pins {design} {
    variable ports
    set plan [plan $design]
    set kit [dict get $plan kit]
    set shapes [::bugram::cells::gc2t_tile::shapes $design]
    set tile_pins [::bugram::cells::gc2t_tile::pins $design]
    set found {}
    foreach placement [dict get $plan placements] {
        lassign $placement instance row column origin_x origin_y
        foreach pin $tile_pins {
            lassign $pin name layer x y
            regexp {^([A-Z]+)([0-9]*)$} $name -> line bit
            switch -- $line {
                WWL - RWL {
                    if {$column != 0} {
                        continue
                    }
                    set name $line[expr {2 * $row + $bit}]
                }
                WBL - RBL {
                    if {$row != 0} {
                        continue
                    }
                    set name $line[expr {2 * $column + $bit}]
                }
                default {
                    if {$column != 0} {
                        continue
                    }
                }
            }
            lassign [edge_point $shapes $layer $x $y [side $name]] x y
            lappend found [list $name $layer \
                [::bugram::geometry::round_grid $kit [expr {$origin_x + $x}]] \
                [::bugram::geometry::round_grid $kit [expr {$origin_y + $y}]]]
        }
    }
    set pins {}
    foreach name $ports {
        set matched [lsearch -all -inline -index 0 -exact $found $name]
        if {![llength $matched]} {
            error "gc2t_array: no tile pin gives port $name"
        }
        lappend pins {*}$matched
    }
    return $pins
}

proc ::bugram::cells::gc2t_array::draw {design} {
    variable tile
    variable ports
    ::bugram::magic::require
    set plan [plan $design]
    set um ::bugram::magic::um

    # TILES
    foreach placement [dict get $plan placements] {
        lassign $placement instance row column x y
        box [$um $x] [$um $y] [$um $x] [$um $y]
        getcell $tile child 0 0
        identify $instance
        select clear
    }

    # PORTS
    # label_port centres a 10 nm box on its point. Magic moves a label that
    # covers no metal to space, and a box past the edge grows the cell's box
    # and LEF size, so each point moves 5 nm inwards and the box lies on the
    # metal with one side on the edge.
    foreach pin [pins $design] {
        lassign $pin name layer x y
        if {[side $name] eq "left"} {
            set x [expr {$x + 0.005}]
        } else {
            set y [expr {$y + 0.005}]
        }
        ::bugram::magic::label_port $name $layer $x $y [expr {[lsearch -exact $ports $name] + 1}]
    }
}
