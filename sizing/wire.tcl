set node x00_sn

proc fail {message} {
    puts stderr "wire.tcl: $message"
    exit 1
}

proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?f?$} $text -> mantissa suffix]} {
        return ""
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh wire.tcl EXTRACTED_NETLIST OUTPUT"
}
lassign $argv source output
if {![file readable $source]} {
    fail "$source: no such file; run make layout netlist and signoff extract signoff/gc2t.toml in the project root"
}
set channel [open $source]
set text [read $channel]
close $channel

# LOGICAL LINES
set lines {}
set number 0
foreach raw [split $text \n] {
    incr number
    set line [string trim $raw]
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    if {[string index $line 0] eq "+"} {
        if {![llength $lines]} {
            fail "$source:$number: continuation with nothing to continue"
        }
        lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        continue
    }
    lappend lines [list $number $line]
}

# DEVICES AND CAPACITORS
set devices {}
set capacitors {}
foreach entry $lines {
    lassign $entry number line
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    switch -glob -- $first {
        .subckt - .ends - .end {}
        x* {
            set nets {}
            set values {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
                    set number_value [spice_number $value]
                    if {$number_value eq ""} {
                        fail "$source:$number: cannot parse $key in: $line"
                    }
                    dict set values [string tolower $key] $number_value
                    continue
                }
                lappend nets $word
            }
            if {[llength $nets] < 2} {
                fail "$source:$number: cannot parse: $line"
            }
            set model [lindex $nets end]
            lappend devices [list [lrange $nets 0 end-1] $model $values $number]
        }
        c* {
            if {[llength $words] < 4} {
                fail "$source:$number: cannot parse: $line"
            }
            set value [spice_number [lindex $words 3]]
            if {$value eq ""} {
                fail "$source:$number: cannot parse the value of: $line"
            }
            lappend capacitors [list [lindex $words 1] [lindex $words 2] $value]
        }
        r* {
            if {[llength $words] < 4 || [spice_number [lindex $words 3]] eq ""} {
                fail "$source:$number: cannot parse: $line"
            }
        }
        default {
            fail "$source:$number: cannot parse: $line"
        }
    }
}

# NETS AROUND THE CELL
# RBL and RWL are told apart by their port names, because Magic may write
# either diffusion of MR first.
foreach device $devices {
    lassign $device nets model values number
    if {[llength $nets] != 4} {
        continue
    }
    lassign $nets drain gate sourcenet
    if {[string match *pfet* $model] && $node in [list $drain $sourcenet]} {
        set wwl $gate
        set mw $device
    }
    if {[string match *nfet* $model] && $gate eq $node} {
        foreach net [list $drain $sourcenet] {
            if {[string match -nocase rbl* $net]} {
                set rbl $net
            } elseif {[string match -nocase rwl* $net]} {
                set rwl $net
            }
        }
        set mr $device
    }
}
if {![info exists mw] || ![info exists mr]} {
    fail "$source: no pfet with $node on its diffusion or no nfet with $node on its gate"
}
if {![info exists rbl] || ![info exists rwl]} {
    fail "$source: the read device of $node has no diffusion named RBL* and RWL*"
}

# DRAWN DIFFUSION
# A diffusion of its own has pd = 2 (w + length). Magic splits a shared one
# between its two devices, so each gets pd = w + 2 length.
proc diffusion {source device net} {
    lassign $device nets model values number
    foreach key {w ad as pd ps} {
        if {![dict exists $values $key]} {
            fail "$source:$number: no $key on the device"
        }
    }
    set side [expr {$net eq [lindex $nets 0] ? "d" : "s"}]
    set w [dict get $values w]
    set area [dict get $values a$side]
    set perimeter [dict get $values p$side]
    set length [expr {$area / $w}]
    if {abs($perimeter - 2 * ($w + $length)) < 1e-3} {
        return [list $length 0]
    }
    if {abs($perimeter - ($w + 2 * $length)) < 1e-3} {
        return [list $length 1]
    }
    fail "$source:$number: a$side and p$side of the device fit neither an own nor a shared diffusion"
}
set mw_wbl [lindex $mw 0 [expr {[lindex $mw 0 0] eq $node ? 2 : 0}]]
set geometry {}
foreach {name device net} [list mw_sn $mw $node mw_wbl $mw $mw_wbl mr_rbl $mr $rbl mr_rwl $mr $rwl] {
    lassign [diffusion $source $device $net] length shared
    dict set geometry ${name}_length $length
    dict set geometry ${name}_shared $shared
}

# The partner is the other storage node whose read device drains onto the same RBL.
set storage {}
set readers 0
foreach device $devices {
    lassign $device nets model
    if {[llength $nets] == 4 && [string match *nfet* $model]} {
        lassign $nets drain gate sourcenet
        lappend storage $gate
        if {$rbl in [list $drain $sourcenet]} {
            incr readers
            if {$gate ne $node} {
                set partner $gate
            }
        }
    }
}
if {![info exists partner]} {
    fail "$source: no second cell on $rbl"
}

# SUMS
foreach name {c_wire c_wwl c_rwl c_rbl_sn c_partner c_rbl_line} {
    set $name 0.0
}
set found 0
foreach capacitor $capacitors {
    lassign $capacitor a b value
    if {$node in [list $a $b]} {
        set found 1
        set other [expr {$a eq $node ? $b : $a}]
        set c_wire [expr {$c_wire + $value}]
        if {$other eq $wwl} {
            set c_wwl [expr {$c_wwl + $value}]
        } elseif {$other eq $rwl} {
            set c_rwl [expr {$c_rwl + $value}]
        } elseif {$other eq $rbl} {
            set c_rbl_sn [expr {$c_rbl_sn + $value}]
        } elseif {$other eq $partner} {
            set c_partner [expr {$c_partner + $value}]
        }
    }
    if {$rbl in [list $a $b]} {
        set other [expr {$a eq $rbl ? $b : $a}]
        if {$other ni $storage} {
            set c_rbl_line [expr {$c_rbl_line + $value}]
        }
    }
}
if {!$found} {
    fail "$source: no capacitor on $node"
}
set c_rbl_line [expr {$c_rbl_line / $readers}]

# OUTPUT
file mkdir [file dirname $output]
set channel [open $output.new w]
puts $channel "* c_wire: every capacitor on $node in $source, written by sizing/wire.tcl"
puts $channel "* $node: MW gate $wwl, MR diffusions $rbl and $rwl, partner $partner"
foreach name {c_wire c_wwl c_rwl c_rbl_sn c_partner c_rbl_line} {
    puts $channel [format ".param %s=%.6e" $name [set $name]]
}
dict for {name value} $geometry {
    puts $channel [format ".param %s=%.6g" $name $value]
}
close $channel
file rename -force $output.new $output
puts [format "c_wire_ff = %.4f" [expr {$c_wire * 1e15}]]
