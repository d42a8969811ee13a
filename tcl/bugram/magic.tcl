namespace eval ::bugram::magic {
    # Paint order: a transistor type must land on diffusion and poly already there.
    variable order {
        nwell ndiff pdiff psubdiff nsubdiff poly
        nmos nmoslvt pmos pmoshvt pmoslvt
        ndiffc pdiffc polycont psubdiffcont nsubdiffcont
        locali viali metal1 via1 metal2
    }
}

proc ::bugram::magic::inside {} {
    return [expr {[info commands ::magic::box] ne ""}]
}

proc ::bugram::magic::require {} {
    if {![inside]} {
        error "this needs Magic: run it inside Magic or through bugram layout"
    }
}

proc ::bugram::magic::um {value} {
    return [format %.3fum $value]
}

proc ::bugram::magic::paint_shapes {shapes} {
    variable order
    require
    foreach layer $order {
        foreach shape $shapes {
            if {[lindex $shape 0] ne $layer} {
                continue
            }
            lassign $shape layer x0 y0 x1 y1
            box [um $x0] [um $y0] [um $x1] [um $y1]
            paint $layer
        }
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ni $order} {
            error "no paint order for layer [lindex $shape 0]"
        }
    }
}

proc ::bugram::magic::label_port {name layer x y {index ""}} {
    set d 0.005
    box [um [expr {$x - $d}]] [um [expr {$y - $d}]] [um [expr {$x + $d}]] [um [expr {$y + $d}]]
    label $name c $layer
    if {$index eq ""} {
        port make
    } else {
        port make $index
    }
}
