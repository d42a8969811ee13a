# Readers of the built GDS and LEF for the tile tests. Each fails on a file it
# cannot read whole, so that a missing or garbled view never passes.

proc gds_real8 {bytes} {
    if {[binary scan $bytes Wu word] != 1} {
        error "gds_real8: a real needs 8 bytes"
    }
    set first [expr {$word >> 56}]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa [expr {($word & 0x00ffffffffffffff) / double(1 << 56)}]
    return [expr {$sign * $mantissa * pow(16.0, $exponent)}]
}

# Bounding box {x0 y0 x1 y1} in um of the boundaries and boxes of one flat
# structure.
proc gds_box {file cell} {
    if {![file readable $file]} {
        error "gds_box: no file $file"
    }
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    set unit ""
    set inside 0
    set found 0
    set element ""
    set box {}
    while {$offset < $size} {
        if {$offset + 4 > $size || ![binary scan $data @${offset}Sucucu length type datatype]} {
            error "gds_box: $file is cut off at byte $offset"
        }
        if {$length < 4 || $offset + $length > $size} {
            error "gds_box: $file has a record of length $length at byte $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch -- $type {
            3 {
                set unit [expr {[gds_real8 [string range $body 8 15]] * 1e6}]
            }
            6 {
                set inside [expr {[string trimright $body \0] eq $cell}]
                if {$inside} {
                    set found 1
                }
            }
            7 {
                set inside 0
            }
            8 - 45 {
                set element shape
            }
            9 - 10 - 11 {
                if {$inside} {
                    error "gds_box: $cell in $file holds a path or reference, which this reader does not place"
                }
            }
            12 {
                set element text
            }
            16 {
                if {$inside && $element eq "shape"} {
                    binary scan $body I* points
                    foreach {x y} $points {
                        if {![llength $box]} {
                            set box [list $x $y $x $y]
                        }
                        lassign $box x0 y0 x1 y1
                        set box [list [expr {min($x0, $x)}] [expr {min($y0, $y)}] [expr {max($x1, $x)}] [expr {max($y1, $y)}]]
                    }
                }
            }
            17 {
                set element ""
            }
            4 {
                if {$unit eq "" || !$found || ![llength $box]} {
                    error "gds_box: $file has no units, no structure $cell or no shapes in it"
                }
                return [lmap value $box {expr {round($value * $unit * 1e4) / 1e4}}]
            }
        }
        incr offset $length
    }
    error "gds_box: $file ends before ENDLIB"
}

# {width height x y} from the SIZE and ORIGIN of one macro of a LEF file.
proc lef_size {file cell} {
    if {![file readable $file]} {
        error "lef_size: no file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp "MACRO $cell\\s.*?END $cell\\s" $text macro]} {
        error "lef_size: $file has no macro $cell"
    }
    if {![regexp {\sSIZE\s+([-0-9.]+)\s+BY\s+([-0-9.]+)\s*;} $macro -> width height]
        || ![regexp {\sORIGIN\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $macro -> x y]} {
        error "lef_size: macro $cell in $file has no SIZE or ORIGIN"
    }
    return [list $width $height $x $y]
}
