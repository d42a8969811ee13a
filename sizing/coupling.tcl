package require Tcl 8.6

namespace eval ::coupling {
    variable corners {tt ss ff sf fs}
    variable victim x00_sn
    variable ports {WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 VDD VSS}
    variable sizing [file dirname [file normalize [info script]]]
    variable root [file dirname $sizing]
    variable netlist [file join $root build extracted gc2t_tile.spice]
    variable runs [file join $root build sizing coupling]
    variable partner_runs [file join $root build sizing partner]
    variable rbl_clamp 0.5     ;# RBL of a read 1, the low end of its swing
    variable levels {1 0}
}

# NETLIST

# A SPICE value with its scale letter, as ngspice reads it (68.24a, 6.824e-17).
proc ::coupling::number {text} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$}
    if {![regexp -nocase $pattern $text -> mantissa scale]} {
        error "not a number: $text"
    }
    set factors {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18 {} 1}
    return [expr {$mantissa * [dict get $factors [string tolower $scale]]}]
}

# Pieces of a net split by an RC extraction (NET__1, NET__2) count as NET.
proc ::coupling::net {name} {
    regsub {__[0-9A-Za-z_]+$} $name {} name
    return $name
}

proc ::coupling::parse {file} {
    if {![file exists $file]} {
        error "$file: no such netlist"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    # continuation lines joined to their first line
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$file line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set netlist [dict create file $file subckt {} ports {} capacitors {} devices {}]
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [split_words $line]
        set first [string tolower [string index $line 0]]
        switch -- $first {
            . {
                set directive [string tolower [lindex $words 0]]
                switch -- $directive {
                    .subckt {
                        if {[llength $words] < 2} {
                            error "$file line $number: cannot parse: $line"
                        }
                        dict set netlist subckt [lindex $words 1]
                        set ports {}
                        foreach word [lrange $words 2 end] {
                            if {[string first = $word] >= 0} {
                                break
                            }
                            lappend ports $word
                        }
                        dict set netlist ports $ports
                    }
                    .ends - .end - .global - .option - .options - .param {}
                    default {
                        error "$file line $number: cannot parse: $line"
                    }
                }
            }
            c - r {
                if {[llength $words] != 4 || [catch {number [lindex $words 3]} value] || $value < 0} {
                    error "$file line $number: cannot parse: $line"
                }
                if {$first eq "c"} {
                    lassign $words name a b
                    dict lappend netlist capacitors [list $name [net $a] [net $b] $value]
                }
            }
            x - m {
                set nodes {}
                set parameters {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
                        if {[catch {number $value} value]} {
                            error "$file line $number: cannot parse: $line"
                        }
                        dict set parameters [string tolower $key] $value
                    } elseif {[llength $parameters]} {
                        error "$file line $number: cannot parse: $line"
                    } else {
                        lappend nodes $word
                    }
                }
                if {[llength $nodes] != 5} {
                    error "$file line $number: cannot parse: $line"
                }
                lassign $nodes drain gate source bulk model
                dict lappend netlist devices [dict create name [lindex $words 0] model $model \
                    drain [net $drain] gate [net $gate] source [net $source] bulk [net $bulk] \
                    element $first parameters $parameters line $number]
            }
            default {
                error "$file line $number: cannot parse: $line"
            }
        }
    }
    if {![has_net $netlist $::coupling::victim]} {
        error "$file: no net $::coupling::victim"
    }
    return $netlist
}

# Words of a line, with an equals sign kept inside its word (w = 0.42 reads as w=0.42).
proc ::coupling::split_words {line} {
    regsub -all {\s*=\s*} $line = line
    return [regexp -all -inline {\S+} $line]
}

proc ::coupling::same {a b} {
    return [string equal -nocase $a $b]
}

proc ::coupling::has_net {netlist name} {
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor - a b
        if {[same $a $name] || [same $b $name]} {
            return 1
        }
    }
    foreach device [dict get $netlist devices] {
        foreach terminal {drain gate source bulk} {
            if {[same [dict get $device $terminal] $name]} {
                return 1
            }
        }
    }
    return 0
}

# Extracted capacitance from the victim to every other net, in farads.
proc ::coupling::wiring {netlist victim} {
    set result [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor - a b value
        if {[same $a $victim] && ![same $b $victim]} {
            add result $b $value
        } elseif {[same $b $victim] && ![same $a $victim]} {
            add result $a $value
        }
    }
    return $result
}

proc ::coupling::add {name key value} {
    upvar 1 $name values
    if {[dict exists $values $key]} {
        set value [expr {[dict get $values $key] + $value}]
    }
    dict set values $key $value
}

proc ::coupling::sum {values} {
    set total 0.0
    foreach value [dict values $values] {
        set total [expr {$total + $value}]
    }
    return $total
}

# MR holds the victim on its gate, MW has it on its drain or source.
proc ::coupling::cell_devices {netlist victim} {
    set read {}
    set write {}
    foreach device [dict get $netlist devices] {
        set model [string tolower [dict get $device model]]
        if {[string match *nfet* $model] && [same [dict get $device gate] $victim]} {
            lappend read $device
        }
        if {[string match *pfet* $model] && ([same [dict get $device drain] $victim] || [same [dict get $device source] $victim])} {
            lappend write $device
        }
    }
    set file [dict get $netlist file]
    if {[llength $read] != 1} {
        error "$file: [llength $read] nfet gates on $victim, expected MR alone"
    }
    if {[llength $write] != 1} {
        error "$file: [llength $write] pfet diffusions on $victim, expected MW alone"
    }
    return [list [lindex $read 0] [lindex $write 0]]
}

# ngspice name of the BSIM device inside a kit subcircuit of tile instance xt.
proc ::coupling::probe {device} {
    set name [string tolower [dict get $device name]]
    if {[dict get $device element] eq "m"} {
        return "m.xt.$name"
    }
    return "m.xt.$name.m[string tolower [dict get $device model]]"
}

# RUNS

proc ::coupling::read_figures {file} {
    if {![file exists $file]} {
        error "$file: no such run log"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::coupling::figure {figures file name} {
    if {![dict exists $figures $name]} {
        error "$file: no figure $name"
    }
    set value [dict get $figures $name]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$file: $name is '$value', not a number"
    }
    return $value
}

proc ::coupling::design {} {
    variable root
    if {[lsearch -exact $::auto_path [file join $root tcl]] < 0} {
        lappend ::auto_path [file join $root tcl]
    }
    package require bugram
    return [::bugram::design::load gc2t]
}

proc ::coupling::write_file {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Model include of one corner: the FET part of the combined models.
proc ::coupling::models {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set continuous [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set fet [file join $continuous parameters_fet_$corner.spice]
    if {![file exists $fet]} {
        error "$fet: no such model file"
    }
    set text ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach part [list $fet parameters_res_nom.spice parameters_cap_nom.spice models_global.spice models_fet.spice] {
        append text ".include [file join $continuous $part]\n"
    }
    return $text
}

# One run folder: the deck with its placeholders filled, the tile, models,
# design values and a .spiceinit, then ngspice in batch and its log.
proc ::coupling::simulate {template folder corner netlist placeholders names} {
    set ports [dict get $netlist ports]
    if {[llength $ports] != [llength $::coupling::ports]
        || ![string equal -nocase [join $ports] [join $::coupling::ports]]} {
        error "[dict get $netlist file]: ports '$ports' are not the decks' '$::coupling::ports'"
    }
    if {![file exists $template]} {
        error "$template: no such deck"
    }
    set channel [open $template]
    set deck [string map $placeholders [read $channel]]
    close $channel
    foreach {key -} $placeholders {
        if {[string first $key $deck] >= 0} {
            error "$template: $key is left in the deck"
        }
    }
    set design [design]

    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set name [file tail $template]
    write_file [file join $folder $name] $deck
    file copy [dict get $netlist file] [file join $folder tile.spice]
    write_file [file join $folder models.spice] [models $corner]
    write_file [file join $folder design.spice] \
        ".param vdd=[dict get $design vdd] vneg=[dict get $design vneg]\n"
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"

    set log [ngspice $folder $name]
    set figures [read_figures $log]
    foreach figure $names {
        figure $figures $log $figure
    }
    return $figures
}

# One ngspice run of deck NAME in FOLDER, on one thread. Returns the log.
proc ::coupling::ngspice {folder name} {
    set log [file join $folder [file rootname $name].log]
    set here [pwd]
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    try {
        set failed [catch {exec ngspice -b $name >& $log}]
    } finally {
        cd $here
    }
    if {$failed} {
        error "ngspice failed on [relative $folder]/$name, see [file tail $log]"
    }
    return $log
}

# STORAGE NODE

proc ::coupling::csn_names {} {
    set names {}
    foreach level $::coupling::levels {
        lappend names csn$level.level_v csn$level.ac_af
        foreach name {cgg cgs cgd cgb cgso cgdo cgbo} {
            lappend names csn$level.mr_$name
        }
        foreach name {capbd capbs cgdo cgso} {
            lappend names csn$level.mw_$name
        }
    }
    return $names
}

proc ::coupling::run_csn {netlist corner folder} {
    lassign [cell_devices $netlist $::coupling::victim] read write
    set deck [file join $::coupling::sizing coupling_csn.spice]
    set placeholders [list MR_DEVICE [probe $read] MW_DEVICE [probe $write]]
    simulate $deck $folder $corner $netlist $placeholders [csn_names]
}

proc ::coupling::csn_figure {figures file level name} {
    return [figure $figures $file csn$level.$name]
}

# C_SN at one level and its device part split by the net on the other side,
# in aF. The rows of the gate charge of MR sum to zero, so -cgs, -cgd and
# -cgb are the intrinsic couplings to source, drain and bulk.
proc ::coupling::storage {netlist figures file level} {
    variable victim
    lassign [cell_devices $netlist $victim] read write
    set get [list csn_figure $figures $file $level]

    set wires [dict map {net value} [wiring $netlist $victim] {expr {$value * 1e18}}]
    set device [dict create]
    foreach {terminal intrinsic overlap} {source cgs cgso drain cgd cgdo bulk cgb cgbo} {
        add device [dict get $read $terminal] [expr {[{*}$get mr_$overlap] - [{*}$get mr_$intrinsic]}]
    }
    set gate [expr {[{*}$get mr_cgg] + [{*}$get mr_cgso] + [{*}$get mr_cgdo] + [{*}$get mr_cgbo]}]

    if {[same [dict get $write drain] $victim]} {
        lassign {capbd cgdo} junction overlap
    } else {
        lassign {capbs cgso} junction overlap
    }
    set junction [{*}$get mw_$junction]
    set overlap [{*}$get mw_$overlap]
    add device [dict get $write bulk] $junction
    add device [dict get $write gate] $overlap

    set wiring [sum $wires]
    return [dict create level [{*}$get level_v] wires $wires device $device wiring $wiring \
        gate $gate junction $junction overlap $overlap ac [{*}$get ac_af] \
        total [expr {$wiring + $gate + $junction + $overlap}]]
}

# AGGRESSORS

# Swing of a net at its edge, in volts. A storage node swings from a fresh
# 1 to a 0, which the partner transient gives for each corner.
proc ::coupling::swing {design fresh net} {
    set vdd [dict get $design vdd]
    set name [string tolower $net]
    switch -regexp -- $name {
        {^wwl[0-9]*$} { return [expr {$vdd - [dict get $design vneg]}] }
        {^rwl[0-9]*$} { return $vdd }
        {^rbl[0-9]*$} { return [expr {$vdd - $::coupling::rbl_clamp}] }
        {^wbl[0-9]*$} { return $vdd }
        {^x[0-9]+_sn$} { return [expr {[dict get $fresh 1] - [dict get $fresh 0]}] }
        {^(vdd|vss|gnd|0)$} { return 0.0 }
    }
    error "no swing is known for net $net"
}

proc ::coupling::edge {net} {
    set name [string tolower $net]
    switch -regexp -- $name {
        {^wwl0$} { return "own write, VDD to VNEG" }
        {^wwl} { return "write of another row" }
        {^rwl0$} { return "own read, VDD to 0" }
        {^rwl} { return "read of another row" }
        {^rbl} { return "read, precharge to clamp" }
        {^wbl} { return "write data" }
        {^x10_sn$} { return "partner rewritten" }
        {^x01_sn$} { return "neighbour column rewritten" }
        {^x[0-9]+_sn$} { return "cell rewritten" }
    }
    return "supply"
}

# Fixed rows first, then every other net with a capacitor to the victim.
proc ::coupling::aggressors {nets} {
    set fixed {WWL0 RWL0 RBL0 WBL0 x10_sn x01_sn}
    set supplies {VDD VSS}
    set rows {}
    foreach name [concat $fixed $supplies] {
        set found $name
        foreach net $nets {
            if {[same $net $name]} {
                set found $net
            }
        }
        lappend rows $found
    }
    set others {}
    foreach net $nets {
        if {[lsearch -nocase -exact $rows $net] < 0} {
            lappend others $net
        }
    }
    return [concat [lrange $rows 0 end-2] [lsort -dictionary $others] [lrange $rows end-1 end]]
}

proc ::coupling::lookup {values net} {
    dict for {key value} $values {
        if {[same $key $net]} {
            return $value
        }
    }
    return 0.0
}

# Step on SN in mV for a coupling in aF, a swing in V and C_SN in aF.
proc ::coupling::step {coupling swing csn} {
    return [expr {$coupling * $swing / $csn * 1000.0}]
}

# TABLE

proc ::coupling::span {values format} {
    set low [format $format [tcl::mathfunc::min {*}$values]]
    set high [format $format [tcl::mathfunc::max {*}$values]]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

proc ::coupling::row {cells} {
    return "| [join $cells { | }] |"
}

# storage: corner -> level -> dict of storage; fresh: corner -> {1 V 0 V}.
proc ::coupling::table {netlist design storage fresh source} {
    variable corners
    variable victim
    set lines {}
    lappend lines "Generated by sizing/coupling.tcl from $source at VDD [dict get $design vdd] V and VNEG [dict get $design vneg] V."
    lappend lines ""

    lappend lines "C_SN of $victim in hold, in fF:"
    lappend lines ""
    lappend lines [row [concat part level $corners]]
    lappend lines [row [lrepeat [expr {[llength $corners] + 2}] ---]]
    set parts {
        wiring   "extracted capacitors"
        gate     "MR gate"
        junction "MW junction"
        overlap  "MW gate overlap"
        total    "C_SN, sum"
        ac       "C_SN, AC at 1 MHz"
    }
    foreach level $::coupling::levels {
        foreach {key label} $parts {
            set cells [list $label [format "%s (%.2f V)" $level [dict get $storage [lindex $corners 0] $level level]]]
            foreach corner $corners {
                lappend cells [format %.3f [expr {[dict get $storage $corner $level $key] / 1000.0}]]
            }
            lappend lines [row $cells]
        }
    }

    set nets [dict keys [wiring $netlist $victim]]
    foreach corner $corners {
        foreach level $::coupling::levels {
            lappend nets {*}[dict keys [dict get $storage $corner $level device]]
        }
    }
    set unique {}
    foreach net $nets {
        if {[lsearch -nocase -exact $unique $net] < 0 && ![same $net $victim]} {
            lappend unique $net
        }
    }

    foreach level $::coupling::levels {
        set label [expr {$level ? "a stored 1" : "a stored 0"}]
        lappend lines ""
        lappend lines "Steps on $label, in mV (C_SN at [format %.2f [dict get $storage [lindex $corners 0] $level level]] V):"
        lappend lines ""
        lappend lines [row [list aggressor edge "wiring aF" "device aF" "swing V" {*}$corners]]
        lappend lines [row [lrepeat [expr {[llength $corners] + 5}] ---]]
        foreach net [aggressors $unique] {
            set wire [expr {[lookup [wiring $netlist $victim] $net] * 1e18}]
            set devices {}
            set swings {}
            set steps {}
            foreach corner $corners {
                set info [dict get $storage $corner $level]
                set device [lookup [dict get $info device] $net]
                set swing [swing $design [dict get $fresh $corner] $net]
                lappend devices $device
                lappend swings $swing
                lappend steps [format %.1f [step [expr {$wire + $device}] $swing [dict get $info total]]]
            }
            lappend lines [row [concat $net [list [edge $net]] [format %.1f $wire] \
                [list [span $devices %.1f]] [list [span $swings %.3f]] $steps]]
        }
    }
    return [join $lines \n]
}

# COMMAND

proc ::coupling::options {arguments} {
    set options [dict create -netlist $::coupling::netlist -runs $::coupling::runs -partner $::coupling::partner_runs]
    foreach {key value} $arguments {
        if {![dict exists $options $key] || $value eq ""} {
            error "usage: ?COMMAND? ?-netlist FILE? ?-runs DIR? ?-partner DIR?"
        }
        dict set options $key [file normalize $value]
    }
    return $options
}

# A run folder keeps the tile it simulated, which must be the netlist read now.
proc ::coupling::check_tile {netlist folder} {
    set copy [file join $folder tile.spice]
    if {![file exists $copy]} {
        error "$copy: no such file"
    }
    set texts {}
    foreach file [list [dict get $netlist file] $copy] {
        set channel [open $file]
        lappend texts [read $channel]
        close $channel
    }
    if {[lindex $texts 0] ne [lindex $texts 1]} {
        error "[relative $folder] holds a run of another netlist than [relative [dict get $netlist file]]"
    }
}

proc ::coupling::fresh_levels {netlist folder} {
    set fresh [dict create]
    foreach corner $::coupling::corners {
        check_tile $netlist [file join $folder $corner]
        set log [file join $folder $corner partner.log]
        set figures [read_figures $log]
        dict set fresh $corner [dict create 1 [figure $figures $log partner.fresh1_v] \
            0 [figure $figures $log partner.fresh0_v]]
    }
    return $fresh
}

proc ::coupling::storage_all {netlist folder} {
    set storage [dict create]
    foreach corner $::coupling::corners {
        check_tile $netlist [file join $folder $corner]
        set log [file join $folder $corner coupling_csn.log]
        set figures [read_figures $log]
        foreach level $::coupling::levels {
            dict set storage $corner $level [storage $netlist $figures $log $level]
        }
    }
    return $storage
}

proc ::coupling::relative {file} {
    set prefix $::coupling::root/
    if {[string first $prefix $file] == 0} {
        return [string range $file [string length $prefix] end]
    }
    return $file
}

proc ::coupling::main {arguments} {
    set command table
    if {[llength $arguments] % 2} {
        set arguments [lassign $arguments command]
    }
    set options [options $arguments]
    set netlist [parse [dict get $options -netlist]]
    switch -- $command {
        run {
            foreach corner $::coupling::corners {
                run_csn $netlist $corner [file join [dict get $options -runs] $corner]
                puts "coupling: C_SN run at $corner done"
            }
        }
        table {
            set design [design]
            set storage [storage_all $netlist [dict get $options -runs]]
            set fresh [fresh_levels $netlist [dict get $options -partner]]
            puts [table $netlist $design $storage $fresh [relative [dict get $options -netlist]]]
        }
        default {
            error "unknown command $command; allowed: run, table"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::coupling::main $::argv} message]} {
        puts stderr "coupling.tcl: $message"
        exit 1
    }
}
