set node x00_sn

proc fail {message} {
    puts stderr "wire.tcl: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh wire.tcl EXTRACTED_NETLIST OUTPUT"
}
lassign $argv source output
if {![file readable $source]} {
    fail "$source: no such file; run make layout netlist and signoff extract signoff/gc2t.toml in the project root"
}

# DEVICES AND CAPACITORS
# The coupling table's reader parses the netlist, and each device becomes
# {{drain gate source bulk} model parameters line}.
source [file join [file dirname [file normalize [info script]]] coupling.tcl]
if {[catch {::coupling::parse $source} netlist]} {
    fail $netlist
}
set devices {}
foreach device [dict get $netlist devices] {
    set nets [lmap terminal {drain gate source bulk} {dict get $device $terminal}]
    lappend devices [list $nets [dict get $device model] [dict get $device parameters] [dict get $device line]]
}
set capacitors [lmap capacitor [dict get $netlist capacitors] {lrange $capacitor 1 3}]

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
