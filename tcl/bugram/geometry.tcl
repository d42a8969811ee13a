namespace eval ::bugram::geometry {}

proc ::bugram::geometry::on_grid {kit name value} {
    set grid [::bugram::kit::${kit}::rule grid]
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$name $value is off the $grid um grid"
    }
}

proc ::bugram::geometry::snap_up {kit value} {
    set grid [::bugram::kit::${kit}::rule grid]
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

proc ::bugram::geometry::round_grid {kit value} {
    set grid [::bugram::kit::${kit}::rule grid]
    set digits [expr {max(0, int(ceil(-log10($grid) - 1e-9)))}]
    return [expr {double([format %.${digits}f [expr {round($value / $grid) * $grid}]])}]
}

# Mirror and shift a list of {layer x0 y0 x1 y1}: x' = sx * x + dx, y' = sy * y + dy.
proc ::bugram::geometry::place {shapes sx sy dx dy} {
    set placed {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        set ax [expr {$sx * $x0 + $dx}]
        set bx [expr {$sx * $x1 + $dx}]
        set ay [expr {$sy * $y0 + $dy}]
        set by [expr {$sy * $y1 + $dy}]
        lappend placed [list $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
            [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
    }
    return $placed
}

proc ::bugram::geometry::place_point {point sx sy dx dy} {
    lassign $point name layer x y
    return [list $name $layer [expr {$sx * $x + $dx}] [expr {$sy * $y + $dy}]]
}
