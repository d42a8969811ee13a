namespace eval ::bugram::cells::gc2t_tile {
    variable ports {WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 VDD VSS}
}

# Two rows of two bitcells and a tap row on top. The rows share the RBL
# contacts on their common edge and the columns share the n-well of MW. The tile
# is the repeat unit of the array: its edges cut no contact, the WWL poly,
# RWL and supply rails run through its sides and the bit lines through its
# top and bottom.

proc ::bugram::cells::gc2t_tile::plan {design} {
    set kit [dict get $design kit]
    set rule ::bugram::kit::${kit}::rule
    set cell [::bugram::cells::gc2t::plan $design]
    set width [dict get $cell width]
    set height [dict get $cell height]
    set cut [$rule licon.1]
    set margin [expr {$height - [dict get $cell mw_top]}]
    set wbl_pad_top [expr {($height - ([dict get $cell wbl0] + [dict get $cell wbl1]) / 2.0) \
        - [$rule via.1a] / 2.0 - [$rule via.5a]}]

    # TAP ROW, from the top edge of row 1
    set tap0 [expr {[$rule difftap.3] - $margin}]
    set ntap_cut0 [expr {$tap0 + [$rule licon.5a]}]
    set ntap1 [expr {$ntap_cut0 + $cut + [$rule licon.5a]}]
    set vdd0 [expr {$ntap_cut0 - [$rule met1.4]}]
    set vdd1 [expr {$ntap_cut0 + $cut + [$rule met1.4]}]
    set vss0 [expr {$vdd1 + [$rule met1.2]}]
    set vss_cut0 [expr {$vss0 + [$rule met1.4]}]
    set vss1 [expr {$vss_cut0 + $cut + [$rule met1.4]}]
    set ptap1 [expr {$vss_cut0 + $cut + [$rule licon.5a]}]
    # The p-taps sit inside the pitch with their implant, half a diffusion
    # space from the tile's sides and its top.
    set ptap_x0 [expr {max([$rule difftap.3] / 2.0, [$rule psd.5a])}]
    set tap_row [::bugram::geometry::snap_up $kit [expr {max($vss1 + [$rule met1.2] - $wbl_pad_top, $ptap1 + $ptap_x0)}]]
    if {$vdd0 + $wbl_pad_top < [$rule met1.2] - 1e-9} {
        error "gc2t_tile: VDD rail comes within [expr {$vdd0 + $wbl_pad_top}] um of a WBL pad, below met1.2"
    }

    set xw0 [dict get $cell xw0]
    # The p-tap stops short of MW so that the two p+ implants do not merge.
    set ptap_x1 [expr {min($xw0 - [$rule difftap.8] - [$rule difftap.11], \
        $xw0 - 2 * [$rule psd.5a] - [$rule psd.2])}]
    set tile_width [::bugram::geometry::round_grid $kit [expr {2 * $width}]]
    set tile_height [::bugram::geometry::round_grid $kit [expr {2 * $height + $tap_row}]]
    return [dict create kit $kit cell_width $width cell_height $height \
        width $tile_width height $tile_height tap_row $tap_row \
        tap0 $tap0 ntap1 $ntap1 ntap_cut0 $ntap_cut0 ptap1 $ptap1 vss_cut0 $vss_cut0 \
        vdd0 $vdd0 vdd1 $vdd1 vss0 $vss0 vss1 $vss1 ptap_x0 $ptap_x0 ptap_x1 $ptap_x1 xw0 $xw0 \
        xr [dict get $cell xr] xw [dict get $cell xw]]
}

proc ::bugram::cells::gc2t_tile::floorplan {design} {
    set plan [plan $design]
    return [list [dict get $plan width] [dict get $plan height]]
}

# Placement of the bitcell in row r and column c: {sx sy dx dy}.
proc ::bugram::cells::gc2t_tile::transform {plan row column} {
    set w [dict get $plan cell_width]
    set h [dict get $plan cell_height]
    set sx [expr {$column == 0 ? 1 : -1}]
    set dx [expr {$column == 0 ? 0 : 2 * $w}]
    set sy [expr {$row == 0 ? -1 : 1}]
    return [list $sx $sy $dx $h]
}

proc ::bugram::cells::gc2t_tile::shapes {design} {
    set plan [plan $design]
    set kit [dict get $plan kit]
    set rule ::bugram::kit::${kit}::rule
    set shapes {}
    foreach row {0 1} {
        foreach column {0 1} {
            set cell [::bugram::cells::gc2t::shapes $design [expr {$column == 0}]]
            lappend shapes {*}[::bugram::geometry::place $cell {*}[transform $plan $row $column]]
        }
    }
    dict with plan {}
    set y0 [expr {2 * $cell_height}]
    set top [expr {$y0 + $tap_row}]
    set h [expr {[$rule licon.1] / 2.0}]
    set li_x [expr {$h + [$rule li.5]}]
    set via [expr {[$rule via.1a] / 2.0 + [$rule met2.4]}]

    # WELLS AND TAPS
    lappend shapes [list nwell [expr {$xw0 - [$rule difftap.8]}] 0 \
        [expr {$width - $xw0 + [$rule difftap.8]}] $top]
    lappend shapes [list nsubdiff $xw0 [expr {$y0 + $tap0}] [expr {$width - $xw0}] [expr {$y0 + $ntap1}]]
    lappend shapes [list psubdiff $ptap_x0 [expr {$y0 + $tap0}] $ptap_x1 [expr {$y0 + $ptap1}]]
    lappend shapes [list psubdiff [expr {$width - $ptap_x1}] [expr {$y0 + $tap0}] [expr {$width - $ptap_x0}] [expr {$y0 + $ptap1}]]
    set xc [expr {$width / 2.0}]
    set nc [expr {$y0 + $ntap_cut0}]
    lappend shapes [list nsubdiffcont [expr {$xc - $h}] $nc [expr {$xc + $h}] [expr {$nc + 2 * $h}]]
    lappend shapes [list locali [expr {$xc - $li_x}] $nc [expr {$xc + $li_x}] [expr {$nc + 2 * $h}]]
    lappend shapes [list viali [expr {$xc - $h}] $nc [expr {$xc + $h}] [expr {$nc + 2 * $h}]]
    set pc [expr {$y0 + $vss_cut0}]
    foreach x [list $xr [expr {$width - $xr}]] {
        lappend shapes [list psubdiffcont [expr {$x - $h}] $pc [expr {$x + $h}] [expr {$pc + 2 * $h}]]
        lappend shapes [list locali [expr {$x - $li_x}] $pc [expr {$x + $li_x}] [expr {$pc + 2 * $h}]]
        lappend shapes [list viali [expr {$x - $h}] $pc [expr {$x + $h}] [expr {$pc + 2 * $h}]]
    }

    # SUPPLY RAILS AND BIT LINES THROUGH THE TAP ROW
    lappend shapes [list metal1 0 [expr {$y0 + $vdd0}] $width [expr {$y0 + $vdd1}]]
    lappend shapes [list metal1 0 [expr {$y0 + $vss0}] $width [expr {$y0 + $vss1}]]
    foreach x [list $xr $xw [expr {$width - $xr}] [expr {$width - $xw}]] {
        lappend shapes [list metal2 [expr {$x - $via}] $y0 [expr {$x + $via}] $top]
    }
    return $shapes
}

# Port points {name layer x y}, in the order of the ports list.
proc ::bugram::cells::gc2t_tile::pins {design} {
    variable ports
    set plan [plan $design]
    set found {}
    foreach row {0 1} {
        foreach column {0 1} {
            foreach pin [::bugram::cells::gc2t::pins $design] {
                set name [lindex $pin 0]
                set index [expr {$name in {WWL RWL} ? $row : $column}]
                if {$name eq "WWL" && $column != 0} {
                    continue
                }
                if {$name in {WBL RBL} && $row != 1} {
                    continue
                }
                if {$name eq "RWL" && $column != 0} {
                    continue
                }
                set placed [::bugram::geometry::place_point $pin {*}[transform $plan $row $column]]
                dict set found $name$index [lrange $placed 1 end]
            }
        }
    }
    set y0 [expr {2 * [dict get $plan cell_height]}]
    set xc [expr {[dict get $plan width] / 2.0}]
    dict set found VDD [list metal1 $xc [expr {$y0 + ([dict get $plan vdd0] + [dict get $plan vdd1]) / 2.0}]]
    dict set found VSS [list metal1 $xc [expr {$y0 + ([dict get $plan vss0] + [dict get $plan vss1]) / 2.0}]]
    set pins {}
    foreach name $ports {
        lappend pins [list $name {*}[dict get $found $name]]
    }
    return $pins
}

proc ::bugram::cells::gc2t_tile::draw {design} {
    ::bugram::magic::paint_shapes [shapes $design]
    set index 1
    foreach pin [pins $design] {
        lassign $pin name layer x y
        ::bugram::magic::label_port $name $layer $x $y $index
        incr index
    }
}
