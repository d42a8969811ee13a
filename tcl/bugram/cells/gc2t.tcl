namespace eval ::bugram::cells::gc2t {
    # The storage nodes of a mirrored pair face each other across the shared
    # RBL edge. Their gates keep partner_gap from that edge and their SN pads
    # pad_gap, which keeps the partner's coupling inside its step budget.
    variable partner_gap 0.29
    variable pad_gap 0.36
}

# The bitcell is drawn with its shared edge (the RBL contact, split with the
# row below) on y = 0 and its other edge at y = height, MR on the left and MW on
# the right. The tile mirrors it about both edges.

proc ::bugram::cells::gc2t::plan {design} {
    variable partner_gap
    variable pad_gap
    set kit [dict get $design kit]
    set rule ::bugram::kit::${kit}::rule
    set mr_w [dict get $design mr_w]
    set mr_l [dict get $design mr_l]
    set mw_w [dict get $design mw_w]
    set mw_l [dict get $design mw_l]
    set cut [$rule licon.1]

    # SIZE CHECKS
    foreach {name value} [list mr_w $mr_w mw_w $mw_w mr_l $mr_l mw_l $mw_l] {
        ::bugram::geometry::on_grid $kit $name $value
    }
    foreach {name value} [list mr_l $mr_l mw_l $mw_l] {
        if {$value < [$rule poly.1a] - 1e-9} {
            error "gc2t: $name $value is below poly.1a [$rule poly.1a]"
        }
    }
    if {[catch {::bugram::design::device_limits $design} message]} {
        error "gc2t: $message"
    }

    # COLUMNS
    set half_diff [expr {[$rule difftap.3] / 2.0}]
    set xr0 [expr {max($half_diff, [$rule poly.8] + [$rule poly.2] / 2.0)}]
    set xr1 [expr {$xr0 + $mr_w}]
    set poly_contact_gap [expr {2 * [$rule licon.14] + $cut}]
    set well_gap [expr {[$rule difftap.9] + [$rule difftap.8]}]
    set gap [expr {max([$rule lvtn.9], $well_gap, $poly_contact_gap)}]
    set xw0 [expr {$xr1 + $gap}]
    set xw1 [expr {$xw0 + $mw_w}]
    set width [expr {$xw1 + $half_diff}]
    set xr [expr {($xr0 + $xr1) / 2.0}]
    set xw [expr {($xw0 + $xw1) / 2.0}]

    # ROWS OF MR
    set half_cut [expr {$cut / 2.0}]
    set g0 [expr {max($half_cut + [$rule licon.11], $partner_gap)}]
    set g1 [expr {$g0 + $mr_l}]
    set rwl0 [expr {$g1 + [$rule licon.11]}]
    set rwl1 [expr {$rwl0 + $cut}]
    set mr_top [expr {$rwl1 + [$rule licon.5a]}]

    # ROWS OF MW, its gate just clear of the MR diffusion
    set w0 [expr {$mr_top + [$rule poly.4]}]
    set w1 [expr {$w0 + $mw_l}]
    set sn1 [expr {$w0 - [$rule licon.11]}]
    set sn0 [expr {$sn1 - $cut}]
    set mw_bottom [expr {$sn0 - [$rule licon.5a]}]
    set wbl0 [expr {$w1 + [$rule licon.11]}]
    set wbl1 [expr {$wbl0 + $cut}]
    set mw_top [expr {$wbl1 + [$rule licon.5a]}]
    # The n-well encloses MW inside the cell, so that no layer leaves the pitch.
    set height [expr {$mw_top + max($half_diff, [$rule difftap.8])}]

    # SN POLY CONTACT beside MR, clear of both diffusions, hung from the WWL
    # spacing so that it lies as far from its mirror as the row allows
    set li_edge [expr {$xr + $cut / 2.0 + [$rule li.5] + [$rule li.3] + [$rule li.5]}]
    set pc_x0 [::bugram::geometry::snap_up $kit [expr {max($xr1 + [$rule licon.14], $li_edge)}]]
    set pc_x1 [expr {$pc_x0 + $cut}]
    if {$xw0 - $pc_x1 < [$rule licon.14] - 1e-9} {
        error "gc2t: SN poly contact comes within [expr {$xw0 - $pc_x1}] um of MW, below licon.14"
    }
    # MR's gate ends at poly.8 past its diffusion, and the pad must still reach it.
    set gap_to_gate [expr {$pc_x0 - [$rule licon.8a] - ($xr1 + [$rule poly.8])}]
    if {$gap_to_gate > 1e-9} {
        error "gc2t: SN pad starts [expr {$gap_to_gate}] um past the end of MR's gate"
    }
    set pad_y1 [expr {$w0 - [$rule poly.2]}]
    set pc_y1 [expr {$pad_y1 - [$rule licon.8]}]
    set pc_y0 [expr {$pc_y1 - $cut}]
    set pad_y0 [expr {min($pc_y0 - [$rule licon.8], $g1 - [$rule poly.1a])}]
    if {$pad_y0 < $pad_gap - 1e-9} {
        error "gc2t: SN pad comes within [expr {$pad_y0}] um of the shared RBL edge, inside the pad gap $pad_gap"
    }

    # N-TAP on the shared edge under MW. Its li runs towards MR between the SN
    # pads of the pair and shields them from each other.
    set tap_y1 [expr {$half_cut + [$rule licon.5a]}]
    if {$mw_bottom - $tap_y1 < [$rule difftap.3] - 1e-9} {
        error "gc2t: n-tap comes within [expr {$mw_bottom - $tap_y1}] um of MW, below difftap.3"
    }
    set shield_x0 [expr {$xr + $half_cut + [$rule li.5] + [$rule li.3]}]
    if {$pc_y0 - $half_cut < [$rule li.3] - 1e-9} {
        error "gc2t: SN li comes within [expr {$pc_y0 - $half_cut}] um of the shield, below li.3"
    }

    # WWL POLY CONTACT over MR, clear of the MR diffusion. Magic bridges NPC
    # openings closer than npc.2 and the bridge can cover the RWL contact, so the
    # contact also keeps its NPC that far from the SN contact's.
    set npc_clear [expr {$pc_y1 + 2 * [$rule licon.15] + [$rule npc.2]}]
    set wc_y0 [expr {max($mr_top + [$rule licon.14], $npc_clear)}]
    set wc_y1 [expr {$wc_y0 + $cut}]

    foreach name {width height} {
        set $name [::bugram::geometry::round_grid $kit [set $name]]
    }
    return [dict create kit $kit width $width height $height \
        xr0 $xr0 xr1 $xr1 xw0 $xw0 xw1 $xw1 xr $xr xw $xw \
        g0 $g0 g1 $g1 rwl0 $rwl0 rwl1 $rwl1 mr_top $mr_top \
        w0 $w0 w1 $w1 sn0 $sn0 sn1 $sn1 mw_bottom $mw_bottom \
        wbl0 $wbl0 wbl1 $wbl1 mw_top $mw_top \
        pc_x0 $pc_x0 pc_x1 $pc_x1 pc_y0 $pc_y0 pc_y1 $pc_y1 pad_y0 $pad_y0 pad_y1 $pad_y1 \
        tap_y1 $tap_y1 shield_x0 $shield_x0 \
        wc_y0 $wc_y0 wc_y1 $wc_y1]
}

proc ::bugram::cells::gc2t::floorplan {design} {
    set plan [plan $design]
    return [list [dict get $plan width] [dict get $plan height]]
}

# Shapes as {layer x0 y0 x1 y1} in Magic's layer names. With wwl_contact the
# cell also carries the contact that brings WWL up to metal 1.
proc ::bugram::cells::gc2t::shapes {design {wwl_contact 0}} {
    set plan [plan $design]
    dict with plan {}
    set rule ::bugram::kit::${kit}::rule
    set mr_type [dict get [::bugram::kit::${kit}::device [dict get $design mr]] magic]
    set mw_type [dict get [::bugram::kit::${kit}::device [dict get $design mw]] magic]
    set cut [$rule licon.1]
    set h [expr {$cut / 2.0}]
    set li_x [expr {$h + [$rule li.5]}]
    set pad_x [expr {[$rule via.1a] / 2.0 + [$rule via.4a]}]
    set pad_y [expr {[$rule via.1a] / 2.0 + [$rule via.5a]}]
    set via [expr {[$rule via.1a] / 2.0 + [$rule met2.4]}]
    set shapes {}

    # MR
    lappend shapes [list ndiff $xr0 [expr {-$h - [$rule licon.5a]}] $xr1 $mr_top]
    lappend shapes [list poly [expr {$xr0 - [$rule poly.8]}] $g0 [expr {$xr1 + [$rule poly.8]}] $g1]
    lappend shapes [list $mr_type $xr0 $g0 $xr1 $g1]
    lappend shapes [list ndiffc [expr {$xr - $h}] [expr {-$h}] [expr {$xr + $h}] $h]
    lappend shapes [list ndiffc [expr {$xr - $h}] $rwl0 [expr {$xr + $h}] $rwl1]

    # MW, its gate part of the WWL line that crosses the whole cell
    lappend shapes [list pdiff $xw0 $mw_bottom $xw1 $mw_top]
    lappend shapes [list poly 0 $w0 $width $w1]
    lappend shapes [list $mw_type $xw0 $w0 $xw1 $w1]
    lappend shapes [list pdiffc [expr {$xw - $h}] $sn0 [expr {$xw + $h}] $sn1]
    lappend shapes [list pdiffc [expr {$xw - $h}] $wbl0 [expr {$xw + $h}] $wbl1]
    lappend shapes [list nwell [expr {$xw0 - [$rule difftap.8]}] 0 $width $height]

    # SN: poly pad and contact beside MR, tied in local interconnect to the MW drain
    lappend shapes [list poly [expr {$pc_x0 - [$rule licon.8a]}] $pad_y0 \
        [expr {$pc_x1 + [$rule licon.8a]}] $pad_y1]
    lappend shapes [list polycont $pc_x0 $pc_y0 $pc_x1 $pc_y1]
    lappend shapes [list locali [expr {$pc_x0 - [$rule li.5]}] $pc_y0 [expr {$pc_x1 + [$rule li.5]}] $sn1]
    lappend shapes [list locali $pc_x0 $sn0 [expr {$xw + $li_x}] $sn1]

    # SHIELD: n-tap shared with the row below, li towards MR
    lappend shapes [list nsubdiff $xw0 [expr {-$tap_y1}] $width $tap_y1]
    lappend shapes [list nsubdiffcont [expr {$xw - $h}] [expr {-$h}] [expr {$xw + $h}] $h]
    lappend shapes [list locali $shield_x0 [expr {-$h}] [expr {$xw + $li_x}] $h]

    # RBL: contact shared with the row below, up to metal 2
    lappend shapes [list locali [expr {$xr - $li_x}] [expr {-$h}] [expr {$xr + $li_x}] $h]
    lappend shapes [list viali [expr {$xr - $h}] [expr {-$h}] [expr {$xr + $h}] $h]
    lappend shapes [list metal1 [expr {$xr - $pad_x}] [expr {-$pad_y}] [expr {$xr + $pad_x}] $pad_y]
    lappend shapes [list via1 [expr {$xr - $via}] [expr {-$via}] [expr {$xr + $via}] $via]
    lappend shapes [list metal2 [expr {$xr - $via}] 0 [expr {$xr + $via}] $height]

    # RWL: source of MR to the metal 1 row line
    lappend shapes [list locali [expr {$xr - $li_x}] $rwl0 [expr {$xr + $li_x}] $rwl1]
    lappend shapes [list viali [expr {$xr - $h}] $rwl0 [expr {$xr + $h}] $rwl1]
    lappend shapes [list metal1 0 [expr {$rwl0 - [$rule met1.4]}] $width [expr {$rwl1 + [$rule met1.4]}]]

    # WBL: source of MW up to metal 2
    set yc [expr {($wbl0 + $wbl1) / 2.0}]
    lappend shapes [list locali [expr {$xw - $li_x}] $wbl0 [expr {$xw + $li_x}] $wbl1]
    lappend shapes [list viali [expr {$xw - $h}] $wbl0 [expr {$xw + $h}] $wbl1]
    lappend shapes [list metal1 [expr {$xw - $pad_x}] [expr {$yc - $pad_y}] [expr {$xw + $pad_x}] [expr {$yc + $pad_y}]]
    lappend shapes [list via1 [expr {$xw - $via}] [expr {$yc - $via}] [expr {$xw + $via}] [expr {$yc + $via}]]
    lappend shapes [list metal2 [expr {$xw - $via}] 0 [expr {$xw + $via}] $height]

    if {$wwl_contact} {
        set m1_x [expr {[$rule met1.6] / (2.0 * ($cut + 2 * [$rule met1.4]))}]
        set m1_x [::bugram::geometry::snap_up $kit [expr {max($m1_x, $h + [$rule met1.5])}]]
        lappend shapes [list poly [expr {$xr - $li_x}] $w0 [expr {$xr + $li_x}] [expr {$wc_y1 + [$rule licon.8]}]]
        lappend shapes [list polycont [expr {$xr - $h}] $wc_y0 [expr {$xr + $h}] $wc_y1]
        lappend shapes [list locali [expr {$xr - $li_x}] $wc_y0 [expr {$xr + $li_x}] $wc_y1]
        lappend shapes [list viali [expr {$xr - $h}] $wc_y0 [expr {$xr + $h}] $wc_y1]
        lappend shapes [list metal1 [expr {$xr - $m1_x}] [expr {$wc_y0 - [$rule met1.4]}] \
            [expr {$xr + $m1_x}] [expr {$wc_y1 + [$rule met1.4]}]]
    }
    return $shapes
}

# Points where the ports of one bitcell sit, for labels: {name layer x y}.
proc ::bugram::cells::gc2t::pins {design} {
    set plan [plan $design]
    dict with plan {}
    set wc [expr {($wc_y0 + $wc_y1) / 2.0}]
    return [list \
        [list WWL metal1 $xr $wc] \
        [list RWL metal1 [expr {$width / 2.0}] [expr {($rwl0 + $rwl1) / 2.0}]] \
        [list RBL metal2 $xr [expr {$height / 2.0}]] \
        [list WBL metal2 $xw [expr {$height / 2.0}]]]
}

proc ::bugram::cells::gc2t::draw {design} {
    ::bugram::magic::paint_shapes [shapes $design 1]
    foreach pin [pins $design] {
        lassign $pin name layer x y
        ::bugram::magic::label_port $name $layer $x $y
    }
}
