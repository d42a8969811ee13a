package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] coupling.tcl]

namespace eval ::crosscheck {
    variable sizing [file dirname [file normalize [info script]]]
    variable root [file dirname $sizing]
    variable runs [file join $root build crosscheck]
    variable limit 1.5          ;# bench over hand, and hand over bench
    variable frequency 1e6      ;# AC analysis for C_SN and C_RBL
    variable intervals 40       ;# steps of the write integral
    variable ports {WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 VDD VSS}
    variable array_ports {WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL0 WBL1 WBL2 WBL3 RBL0 RBL1 RBL2 RBL3 VDD VSS}
    variable arrays 4           ;# gc2t_array instances of a read column
    variable rwl_intervals 40   ;# steps of the RWL0 edge
    variable read_intervals 40  ;# steps of the read integral
}

# FILES AND NUMBERS

proc ::crosscheck::relative {file} {
    set prefix $::crosscheck::root/
    set file [file normalize $file]
    if {[string first $prefix $file] == 0} {
        return [string range $file [string length $prefix] end]
    }
    return $file
}

proc ::crosscheck::read_text {file} {
    if {![file isfile $file]} {
        error "[relative $file]: no such file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

interp alias {} ::crosscheck::write_text {} ::coupling::write_file

# Plain decimals as ngspice's echo prints them. NaN, Inf and hexadecimal are no figures.
proc ::crosscheck::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# A SPICE value with its scale letter (30n, 0.9, -800m), or "" for an expression.
proc ::crosscheck::spice_number {text} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$}
    if {![regexp -nocase $pattern $text -> mantissa scale]} {
        return ""
    }
    set factors {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18 {} 1}
    return [expr {$mantissa * [dict get $factors [string tolower $scale]]}]
}

# Lines of a deck with continuation lines joined to their first line.
proc ::crosscheck::joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# FIGURES OF A LOG

# Every line "name = value". The lines of a .meas with more words after the
# value are kept as they are and fail only if one of them is asked for.
proc ::crosscheck::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc ::crosscheck::figure {figures file name} {
    if {![dict exists $figures $name]} {
        error "[relative $file]: no figure $name"
    }
    set values [lsort -unique [dict get $figures $name]]
    if {[llength $values] > 1} {
        error "[relative $file]: $name is printed more than once, as [join $values { and }]"
    }
    set value [lindex $values 0]
    if {![is_number $value]} {
        error "[relative $file]: $name is '$value', not a number"
    }
    return $value
}

# BENCH RUN FOLDER

# Numeric .param values of run.sp by lower-case name. An expression is kept
# as its text and fails only if it is asked for.
proc ::crosscheck::params {file text} {
    set params [dict create]
    foreach line [joined_lines $text] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
            continue
        }
        regsub -all {\s*=\s*} $body = body
        foreach word [regexp -all -inline {\S+} $body] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                continue
            }
            set key [string tolower $key]
            if {[dict exists $params $key]} {
                set before [dict get $params $key]
                set same [expr {$before eq $value}]
                if {!$same && [spice_number $before] ne "" && [spice_number $value] ne ""} {
                    set same [expr {[spice_number $before] == [spice_number $value]}]
                }
                if {!$same} {
                    error "[relative $file]: .param $key is set twice, to $before and $value"
                }
            }
            dict set params $key $value
        }
    }
    return $params
}

proc ::crosscheck::param {bench key} {
    set file [file join [dict get $bench folder] run.sp]
    set params [dict get $bench params]
    if {![dict exists $params $key]} {
        error "[relative $file]: no .param $key"
    }
    set value [spice_number [dict get $params $key]]
    if {$value eq ""} {
        error "[relative $file]: .param $key is '[dict get $params $key]', not a number"
    }
    return $value
}

# The lines of run.sp before .include cells.spice hold the models, options,
# temperature and supply of the bench. An include with a relative path is
# anchored in the bench's folder, because the copy is read from another one.
proc ::crosscheck::header {file text} {
    set folder [file dirname [file normalize $file]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.inc(lude)?\s+"?(\./)?cells\.spice"?\s*$} $line]} {
            return [join $lines \n]
        }
        if {[regexp -nocase {^(\s*\.(?:include|inc|lib)\s+)("?)([^"\s]+)("?)(.*)$} $line -> directive open path close rest]
            && [file pathtype $path] eq "relative" && [string index $path 0] ni {$ ~}} {
            set line "$directive$open[file join $folder $path]$close$rest"
        }
        lappend lines $line
    }
    error "[relative $file]: no .include cells.spice"
}

# The tile instance with its ports in the order of the extracted subcircuit.
proc ::crosscheck::tile {file text nets} {
    set ports {}
    foreach line [joined_lines $text] {
        if {[regexp -nocase {^\s*\.subckt\s+gc2t_tile\s+(.*)$} $line -> rest]} {
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
        }
    }
    if {![llength $ports]} {
        error "[relative $file]: no .subckt gc2t_tile"
    }
    set expected [lsort [string toupper $::crosscheck::ports]]
    if {[lsort [string toupper $ports]] ne $expected} {
        error "[relative $file]: gc2t_tile has ports '$ports', expected [join $::crosscheck::ports]"
    }
    foreach net $nets {
        if {![regexp -nocase "(^|\\s)${net}(\\s|\$)" $text]} {
            error "[relative $file]: no net $net"
        }
    }
    return "Xdut [join $ports] gc2t_tile"
}

# run.sp, cells.spice and run.log of one bench run, read and checked before
# any simulation.
proc ::crosscheck::bench {folder} {
    set folder [file normalize $folder]
    if {![file isdirectory $folder]} {
        error "[relative $folder]: no such run folder"
    }
    set bench [dict create folder $folder]
    foreach name {run.sp cells.spice run.log} {
        dict set bench $name [read_text [file join $folder $name]]
    }
    set deck [file join $folder run.sp]
    dict set bench params [params $deck [dict get $bench run.sp]]
    dict set bench header [header $deck [dict get $bench run.sp]]
    dict set bench figures [figures [dict get $bench run.log]]
    return $bench
}

proc ::crosscheck::bench_figure {bench name} {
    return [figure [dict get $bench figures] [file join [dict get $bench folder] run.log] $name]
}

# SIMULATION

# One run folder: the bench's header, its cells, the deck with its
# placeholders filled and a .spiceinit, then ngspice in batch.
proc ::crosscheck::simulate {template folder bench placeholders} {
    set deck [string map $placeholders [read_text $template]]
    foreach {key -} $placeholders {
        if {[string first $key $deck] >= 0} {
            error "[relative $template]: $key is left in the deck"
        }
    }

    # Only an earlier crosscheck run is replaced.
    set folder [file normalize $folder]
    if {[llength [glob -nocomplain -directory $folder *]] && ![file exists [file join $folder bench.spice]]} {
        error "[relative $folder] holds no crosscheck run and is left alone"
    }
    file delete -force $folder
    file mkdir $folder
    set source [relative [dict get $bench folder]]
    write_text [file join $folder bench.spice] \
        "* lines of $source/run.sp before its cells, copied by sizing/crosscheck.tcl\n[dict get $bench header]\n"
    write_text [file join $folder cells.spice] [dict get $bench cells.spice]
    set name [file tail $template]
    write_text [file join $folder $name] $deck
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"

    set log [::coupling::ngspice $folder $name]
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|\merror:|aborted|singular matrix|timestep too small|no such vector} $line]} {
            error "ngspice on [relative $folder]/$name: [string trim $line]"
        }
    }
    return [list $log [figures $text]]
}

# The operating point must hold a node where the deck put it, or a failed
# analysis has left an older vector in place.
proc ::crosscheck::held {figures log name level} {
    set value [figure $figures $log $name]
    if {abs($value - $level) > 1e-4} {
        error "[relative $log]: $name is $value, the deck held it at $level"
    }
    return $value
}

# JUDGEMENT

proc ::crosscheck::show {value} {
    return [format %.5g $value]
}

# Returns {pass line}, with the line "crosscheck NAME: bench X, hand Y, ratio R".
proc ::crosscheck::judge {name bench hand} {
    variable limit
    if {$bench <= 0 || $hand <= 0} {
        return [list 0 "crosscheck $name: bench [show $bench], hand [show $hand], ratio none"]
    }
    set ratio [expr {double($bench) / $hand}]
    set pass [expr {$ratio >= 1.0 / $limit && $ratio <= $limit}]
    return [list $pass "crosscheck $name: bench [show $bench], hand [show $hand], ratio [format %.4g $ratio]"]
}

# RETENTION

# The figures of a retention run that the hand figure needs. The hand figure
# is that of a 0, so it has nothing to compare unless the 0 crossed V0_max
# within the span and set tret_us.
proc ::crosscheck::retention_inputs {bench} {
    set tret [bench_figure $bench tret_us]
    set tret0 [bench_figure $bench tret0_us]
    set bound [bench_figure $bench lower_bound]
    set start [bench_figure $bench v0_after_partner_v]
    set v0_max [param $bench v0_max]
    set log [relative [file join [dict get $bench folder] run.log]]
    if {$bound == 1} {
        error "$log: lower_bound is 1, no level left its bound in the span, so tret_us has no hand figure"
    }
    if {$bound != 0} {
        error "$log: lower_bound is $bound, neither 0 nor 1"
    }
    if {abs($tret - $tret0) > 1e-6 * max(abs($tret), abs($tret0))} {
        error "$log: tret_us is $tret but tret0_us is $tret0, so a 1 set tret_us and the hand figure of a 0 does not apply"
    }
    if {$start >= $v0_max} {
        error "$log: v0_after_partner_v is $start, not below V0_max $v0_max"
    }
    return [dict create tret $tret start $start v0_max $v0_max vdd [param $bench vdd]]
}

# Retention in us of C_SN in F charged by a leak in A from start to V0_max.
proc ::crosscheck::retention_hand {csn leak start v0_max} {
    if {$csn <= 0} {
        error "C_SN is $csn F, not positive"
    }
    if {$leak <= 0} {
        error "the leak into SN is $leak A, so a 0 does not rise"
    }
    return [expr {$csn * ($v0_max - $start) / $leak * 1e6}]
}

proc ::crosscheck::retention {folder out} {
    variable frequency
    set bench [bench $folder]
    set inputs [retention_inputs $bench]
    set tile [tile [file join [dict get $bench folder] cells.spice] [dict get $bench cells.spice] x00_sn]
    set level [format %.6f [expr {([dict get $inputs start] + [dict get $inputs v0_max]) / 2.0}]]

    lassign [simulate [file join $::crosscheck::sizing crosscheck_retention.sp] $out $bench \
        [list VDD_LEVEL [dict get $inputs vdd] SN_LEVEL $level TILE_INSTANCE $tile FREQUENCY $frequency]] log figures
    held $figures $log level_v $level
    set leak [figure $figures $log leak_a]
    set csn [figure $figures $log csn_f]
    set conductance [figure $figures $log conductance_s]
    set susceptance [expr {2 * acos(-1) * $frequency * $csn}]
    if {abs($conductance) > 0.01 * $susceptance} {
        error "[relative $log]: the leak conductance $conductance S is not small against omega C_SN $susceptance S"
    }
    set hand [retention_hand $csn $leak [dict get $inputs start] [dict get $inputs v0_max]]

    write_text [file join $out hand.txt] [join [list \
        "Generated by sizing/crosscheck.tcl from [relative [dict get $bench folder]]." \
        "x00_sn held at $level V, halfway from v0_after_partner_v to V0_max" \
        "leak into SN $leak A" \
        "C_SN $csn F at $frequency Hz, conductance $conductance S" \
        "swing [show [expr {[dict get $inputs v0_max] - [dict get $inputs start]}]] V" \
        "tret_hand [show $hand] us, bench tret_us [dict get $inputs tret]"] \n]\n
    return [list [judge tret_us [dict get $inputs tret] $hand]]
}

# WRITE

# The figures of a write run that the hand figure needs. The hand figure is
# that of the 0 written over a 1, so t90_0_ns must have set t90_ns.
proc ::crosscheck::write_inputs {bench} {
    set t90 [bench_figure $bench t90_ns]
    set t90_0 [bench_figure $bench t90_0_ns]
    set from [bench_figure $bench v0_from_v]
    set final [bench_figure $bench v0_final_v]
    set log [relative [file join [dict get $bench folder] run.log]]
    if {abs($t90 - $t90_0) > 1e-6 * max(abs($t90), abs($t90_0))} {
        error "$log: t90_ns is $t90 but t90_0_ns is $t90_0, so the 1 set t90_ns and the hand figure of a 0 does not apply"
    }
    if {$from <= $final} {
        error "$log: v0_from_v $from is not above v0_final_v $final"
    }
    return [dict create t90 $t90 from $from final $final vdd [param $bench vdd] vneg [param $bench vneg]]
}

# Midpoints of equal steps from the level before the write to 90 % of the
# swing. At ss the current changes by less than a factor of 2 within the last
# of 40 steps, where the midpoint gives the step's time to about 1 %.
proc ::crosscheck::write_levels {from final intervals} {
    set target [expr {$from - 0.9 * ($from - $final)}]
    set step [expr {($from - $target) / $intervals}]
    set levels {}
    for {set index 0} {$index < $intervals} {incr index} {
        lappend levels [format %.6f [expr {$from - ($index + 0.5) * $step}]]
    }
    return [list $step $levels]
}

# Time in ns to cover the steps of a swing, from {level C current} points at
# the middle of each step of width step. capacitance and node name the two
# for the error messages, and stalls says what a current that does not push
# the node along means.
proc ::crosscheck::charge_time {step points capacitance node stalls} {
    set total 0.0
    foreach point $points {
        lassign $point level c current
        if {$c <= 0} {
            error "$capacitance is $c F at $level V, not positive"
        }
        if {$current <= 0} {
            error "the current out of $node is $current A at $level V, so $stalls"
        }
        set total [expr {$total + $c * $step / $current}]
    }
    return [expr {$total * 1e9}]
}

# t90 in ns from {level C_SN current} points, each for one step of width step.
proc ::crosscheck::write_hand {step points} {
    return [charge_time $step $points C_SN SN "the 0 is not written"]
}

proc ::crosscheck::write_points {levels} {
    variable frequency
    set lines {}
    set index 0
    foreach level $levels {
        incr index
        lappend lines "alter vsn dc = $level" op \
            "let level = v(xdut.x01_sn)" \
            "let current = -i(vsn)" \
            "echo \"point$index.level_v = \$&level\"" \
            "echo \"point$index.current_a = \$&current\"" \
            "ac lin 1 $frequency $frequency" \
            "let csn = -imag(i(vsn)) / (2 * pi * $frequency)" \
            "echo \"point$index.csn_f = \$&csn\"" \
            "destroy all" ""
    }
    return [join $lines \n]
}

proc ::crosscheck::write {folder out} {
    variable intervals
    set bench [bench $folder]
    set inputs [write_inputs $bench]
    set tile [tile [file join [dict get $bench folder] cells.spice] [dict get $bench cells.spice] x01_sn]
    lassign [write_levels [dict get $inputs from] [dict get $inputs final] $intervals] step levels

    lassign [simulate [file join $::crosscheck::sizing crosscheck_write.sp] $out $bench \
        [list VDD_LEVEL [dict get $inputs vdd] VNEG_LEVEL [dict get $inputs vneg] \
            SN_LEVEL [lindex $levels 0] TILE_INSTANCE $tile LEVEL_POINTS [write_points $levels]]] log figures
    set points {}
    set index 0
    foreach level $levels {
        incr index
        held $figures $log point$index.level_v $level
        lappend points [list $level [figure $figures $log point$index.csn_f] [figure $figures $log point$index.current_a]]
    }
    set hand [write_hand $step $points]

    set lines [list "Generated by sizing/crosscheck.tcl from [relative [dict get $bench folder]]." \
        "x01_sn from [dict get $inputs from] V to 90 % of the swing to [dict get $inputs final] V, $intervals steps of [show $step] V" \
        "level_v csn_f current_a"]
    foreach point $points {
        lappend lines [join $point]
    }
    lappend lines "t90_hand [show $hand] ns, bench t90_ns [dict get $inputs t90]"
    write_text [file join $out hand.txt] [join $lines \n]\n
    return [list [judge t90_ns [dict get $inputs t90] $hand]]
}

# READ

# The figures of the fs read run that the hand figure needs: RBL1 at the
# sense time, row 0 of the four columns before the read, and the partner and
# background of column 1 at the sense time. A wrong level in the bench would
# be copied here, but a wrong load or sense time would not.
proc ::crosscheck::read_inputs {bench} {
    set inputs [dict create vdd [param $bench vdd]]
    foreach {key name} {rbl rbl1_zeros_v partner partner1_zeros_read_v background background0_read_v} {
        dict set inputs $key [bench_figure $bench $name]
    }
    dict set inputs row0 [lmap name {sn1_before_v sn1_zeros_before_v sn0_zeros_before_v sn0_before_v} {
        bench_figure $bench $name
    }]
    set log [relative [file join [dict get $bench folder] run.log]]
    if {[dict get $inputs rbl] >= [dict get $inputs vdd]} {
        error "$log: rbl1_zeros_v is [dict get $inputs rbl], not below VDD [dict get $inputs vdd], so RBL1 has not fallen"
    }
    if {[dict get $inputs rbl] <= 0} {
        error "$log: rbl1_zeros_v is [dict get $inputs rbl], not above VSS"
    }
    return $inputs
}

# Design values through bugram's own loader, from the project's design unless
# a file is given.
proc ::crosscheck::design_value {file key} {
    variable root
    if {[lsearch -exact $::auto_path [file join $root tcl]] < 0} {
        lappend ::auto_path [file join $root tcl]
    }
    package require bugram
    set design [::bugram::design::load gc2t $file]
    if {![dict exists $design $key]} {
        error "design gc2t has no $key"
    }
    return [dict get $design $key]
}

proc ::crosscheck::array_storage {} {
    set nets {}
    foreach tile {00 01 10 11} {
        foreach cell {00 01 10 11} {
            lappend nets x${tile}_x${cell}_sn
        }
    }
    return $nets
}

# cells.spice with the 16 storage nodes of gc2t_array added to the end of its
# ports. Returns the text and the new port order.
proc ::crosscheck::storage_ports {file text} {
    variable array_ports
    set lines [joined_lines $text]
    set start [lsearch -regexp -nocase $lines {^\s*\.subckt\s+gc2t_array(\s|$)}]
    if {$start < 0} {
        error "[relative $file]: no .subckt gc2t_array"
    }
    set end [lsearch -start $start -regexp -nocase $lines {^\s*\.ends}]
    if {$end < 0} {
        error "[relative $file]: .subckt gc2t_array has no .ends"
    }

    set ports {}
    set rest {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] {
        if {[llength $rest] || [string first = $word] >= 0 || [string equal -nocase $word params:]} {
            lappend rest $word
        } else {
            lappend ports $word
        }
    }
    if {[lsort [string toupper $ports]] ne [lsort [string toupper $array_ports]]} {
        error "[relative $file]: gc2t_array has ports '$ports', expected [join $array_ports]"
    }
    set body [join [lrange $lines $start+1 $end-1] \n]
    set storage [array_storage]
    foreach net $storage {
        if {![regexp -nocase "(^|\\s)${net}(\\s|\$)" $body]} {
            error "[relative $file]: gc2t_array has no net $net"
        }
    }

    lappend ports {*}$storage
    lset lines $start [join [concat .subckt gc2t_array $ports $rest]]
    return [list [join $lines \n] $ports]
}

# The deck's net on a port of array k, which holds rows 4k to 4k+3. Tile xRC
# of an array holds rows 2R and 2R+1 of columns 2C and 2C+1, and cell xrc is
# row r and column c of its tile. Row 0 of column c is ROW0_c. Column 1 is
# read, with its partner in row 1 and its background in rows 2 to 15, and the
# other storage nodes of columns 0, 2 and 3 are at VSS.
proc ::crosscheck::read_net {port array} {
    set port [string toupper $port]
    if {[regexp {^X([01])([01])_X([01])([01])_SN$} $port -> tile_row tile_column cell_row cell_column]} {
        set row [expr {4 * $array + 2 * $tile_row + $cell_row}]
        set column [expr {2 * $tile_column + $cell_column}]
        if {$row == 0} {
            return ROW0_$column
        }
        if {$column != 1} {
            return VSS
        }
        return [expr {$row == 1 ? "PARTNER" : "BACKGROUND"}]
    }
    switch -regexp -- $port {
        {^WWL[0-3]$} {return WWL}
        {^WBL[0-3]$} {return WBL}
        {^RWL[0-3]$} {return [expr {$array == 0 && $port eq "RWL0" ? "RWL0" : "RWLH"}]}
        {^RBL1$} {return RBL1}
        {^RBL[0-3]$} {return RBLH}
        {^VDD$|^VSS$} {return $port}
    }
    error "gc2t_array port $port has no net in the read column"
}

proc ::crosscheck::read_arrays {ports} {
    set lines {}
    variable arrays
    for {set array 0} {$array < $arrays} {incr array} {
        lappend lines "xa$array [join [lmap port $ports {read_net $port $array}]] gc2t_array"
    }
    return [join $lines \n]
}

# The subcircuits rbl_precharge and sense_inv of run.sp, and one instance of
# each on RBL1 with its ports joined by name.
proc ::crosscheck::read_periphery {file text} {
    set lines [joined_lines $text]
    set cells {}
    set instances {}
    foreach cell {rbl_precharge sense_inv} {
        set start [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+${cell}(\\s|\$)"]
        if {$start < 0} {
            error "[relative $file]: no .subckt $cell"
        }
        set end [lsearch -start $start -regexp -nocase $lines {^\s*\.ends}]
        if {$end < 0} {
            error "[relative $file]: .subckt $cell has no .ends"
        }
        lappend cells {*}[lrange $lines $start $end]

        set nets {}
        foreach port [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] {
            switch -- [string toupper $port] {
                PRE_N - VDD - VSS {lappend nets [string toupper $port]}
                RBL {lappend nets RBL1}
                DOUT {lappend nets DOUT1}
                default {error "[relative $file]: $cell has port $port, which the read column does not drive"}
            }
        }
        lappend instances "x[dict get {rbl_precharge pre sense_inv sense} $cell]1 [join $nets] $cell"
    }
    return [list [join $cells \n] [join $instances \n]]
}

# FLOATING ROW 0

# Equal steps from high down to low. Returns the step, the level at the start
# of each step and the level at its middle.
proc ::crosscheck::read_levels {high low intervals} {
    if {$low >= $high} {
        error "no steps from $high V down to $low V"
    }
    set step [expr {($high - $low) / $intervals}]
    set starts {}
    set middles {}
    for {set index 0} {$index < $intervals} {incr index} {
        lappend starts [format %.6f [expr {$high - $index * $step}]]
        lappend middles [format %.6f [expr {$high - ($index + 0.5) * $step}]]
    }
    return [list $step $starts $middles]
}

# A floating storage node falls by its coupling ratio times the fall of the
# line that moves. The midpoint rule takes each step's ratio at its middle,
# where the levels come from the ratios at its start. levels, first and middle
# hold one value for each node. Returns the levels at the middle of the step
# and at its end.
proc ::crosscheck::read_step {levels step first middle} {
    set half [lmap level $levels ratio $first {expr {$level - $ratio * $step / 2}}]
    set next [lmap level $levels ratio $middle {expr {$level - $ratio * $step}}]
    return [list $half $next]
}

# ngspice lines for one path: the line's source steps through the levels and
# row 0 follows by the same midpoint rule, each point with an operating point
# and an AC analysis. The levels pass from point to point in the variables
# row0_C_start and row0_C_middle, because destroy all removes every vector.
proc ::crosscheck::read_points {path source net step starts middles} {
    variable frequency
    set lines {}
    set index 0
    foreach start $starts middle $middles {
        incr index
        foreach {point level variable fraction} [list $path.start$index $start start 0.5 $path.middle$index $middle middle 1] {
            lappend lines "alter $source dc = $level"
            for {set column 0} {$column < 4} {incr column} {
                lappend lines "alter vrow0_$column dc = \$row0_${column}_$variable"
            }
            lappend lines op \
                "let level = v($net)" \
                "let current = -i(vrbl1)" \
                "echo \"$point.level_v = \$&level\"" \
                "echo \"$point.current_a = \$&current\""
            for {set column 0} {$column < 4} {incr column} {
                lappend lines "let row = v(row0_$column)" "echo \"$point.row0_${column}_v = \$&row\""
            }
            lappend lines "ac lin 1 $frequency $frequency" \
                "let crbl = -imag(i(vrbl1)) / (2 * pi * $frequency)" \
                "echo \"$point.crbl_f = \$&crbl\""
            set target [expr {$variable eq "start" ? "middle" : "start"}]
            for {set column 0} {$column < 4} {incr column} {
                lappend lines "let coupling = real(v(row0_$column))" \
                    "echo \"$point.row0_${column}_coupling = \$&coupling\"" \
                    "let next = \$row0_${column}_start - coupling * [expr {$step * $fraction}]" \
                    "set row0_${column}_$target = \"\$&next\""
            }
            lappend lines "destroy all" ""
        }
    }
    return [join $lines \n]
}

# The points of one path from the log, a dict for the start and the middle
# of every step, and row 0 after the last step. A line off its level, a
# coupling ratio outside 0 to 1 or a row 0 off the midpoint rule means that
# the deck did not do what the hand figure assumes. ngspice passes a level on
# with 6 digits, so each step is checked from the levels the deck printed and
# not from a march of its own.
proc ::crosscheck::read_path {figures log path levels step starts middles} {
    set points {}
    set index 0
    foreach first $starts middle $middles {
        incr index
        set pair {}
        foreach point [list $path.start$index $path.middle$index] level [list $first $middle] {
            held $figures $log $point.level_v $level
            set rows {}
            set ratios {}
            for {set column 0} {$column < 4} {incr column} {
                lappend rows [figure $figures $log $point.row0_${column}_v]
                set ratio [figure $figures $log $point.row0_${column}_coupling]
                if {$ratio < 0 || $ratio >= 1} {
                    error "[relative $log]: $point.row0_${column}_coupling is $ratio, not a coupling ratio"
                }
                lappend ratios $ratio
            }
            lappend pair [dict create level $level current [figure $figures $log $point.current_a] \
                crbl [figure $figures $log $point.crbl_f] rows $rows couplings $ratios]
        }
        lappend points $pair
    }

    set index 0
    foreach pair $points {
        incr index
        lassign $pair first middle
        lassign [read_step [dict get $first rows] $step [dict get $first couplings] [dict get $middle couplings]] half next
        foreach point [list $first $middle] name [list start$index middle$index] expected [list $levels $half] {
            foreach column {0 1 2 3} value [dict get $point rows] level $expected {
                if {abs($value - $level) > 1e-5} {
                    error "[relative $log]: $path.$name.row0_${column}_v is $value, the midpoint rule gives [format %.6f $level]"
                }
            }
        }
        set levels $next
    }
    return [list $points $levels]
}

# HAND FIGURE

# Time in ns for RBL1 to fall by the steps, from {level C_RBL current} at the
# middle of each step of width step.
proc ::crosscheck::read_hand {step points} {
    return [charge_time $step $points C_RBL RBL1 "RBL1 does not fall there"]
}

proc ::crosscheck::read_table {points names} {
    set lines {}
    foreach pair $points {
        foreach point $pair {
            set values [list [dict get $point level] {*}[dict get $point rows] [lindex [dict get $point couplings] 1]]
            if {"crbl_f" in $names} {
                lappend values [dict get $point crbl] [dict get $point current]
            }
            lappend lines [join $values]
        }
    }
    return [concat [list [join $names]] $lines]
}

# Not named read, which would hide Tcl's own read inside the namespace.
proc ::crosscheck::read_column {folder out design} {
    variable rwl_intervals
    variable read_intervals
    set bench [bench $folder]
    set inputs [read_inputs $bench]
    set t_sense [design_value $design t_sense_ns]
    # The bench's RWL resistance, the row driver's scaled to a row of 16 columns
    set rwl_ohms [expr {16 * [design_value $design r_rwl_ohm]}]
    set cells [file join [dict get $bench folder] cells.spice]
    lassign [storage_ports $cells [dict get $bench cells.spice]] text ports
    dict set bench cells.spice \
        "* gc2t_array of [relative $cells] with its storage nodes as ports, written by sizing/crosscheck.tcl\n$text\n"
    lassign [read_periphery [file join [dict get $bench folder] run.sp] [dict get $bench run.sp]] periphery instances
    set vdd [dict get $inputs vdd]
    set row0 [dict get $inputs row0]
    lassign [read_levels $vdd 0 $rwl_intervals] rwl_step rwl_starts rwl_middles
    lassign [read_levels $vdd [dict get $inputs rbl] $read_intervals] rbl_step rbl_starts rbl_middles

    set placeholders [list PERIPHERY_CELLS $periphery PERIPHERY_INSTANCES $instances \
        ARRAY_INSTANCES [read_arrays $ports] VDD_LEVEL $vdd RWL_OHMS $rwl_ohms RBL_LEVEL $vdd \
        PARTNER_LEVEL [dict get $inputs partner] BACKGROUND_LEVEL [dict get $inputs background] \
        RWL_POINTS [read_points rwl vrwl0 rwl0_drive $rwl_step $rwl_starts $rwl_middles] \
        RBL_POINTS [read_points rbl vrbl1 rbl1 $rbl_step $rbl_starts $rbl_middles]]
    for {set column 0} {$column < 4} {incr column} {
        lappend placeholders ROW0_${column}_LEVEL [lindex $row0 $column]
    }
    lassign [simulate [file join $::crosscheck::sizing crosscheck_read.sp] $out $bench $placeholders] log figures
    for {set column 0} {$column < 4} {incr column} {
        held $figures $log row0_${column}_v [lindex $row0 $column]
    }
    foreach name {partner background} {
        held $figures $log ${name}_v [dict get $inputs $name]
    }
    lassign [read_path $figures $log rwl $row0 $rwl_step $rwl_starts $rwl_middles] rwl_points start
    lassign [read_path $figures $log rbl $start $rbl_step $rbl_starts $rbl_middles] rbl_points sensed
    set hand [read_hand $rbl_step [lmap pair $rbl_points {
        set point [lindex $pair 1]
        list [dict get $point level] [dict get $point crbl] [dict get $point current]
    }]]

    set lines [list "Generated by sizing/crosscheck.tcl from [relative [dict get $bench folder]]." \
        "four gc2t_array, column 1 read through RWL0 and [show $rwl_ohms] ohm with the precharge off" \
        "row 0 floating from its levels before the read: [join [lmap level $row0 {show $level}] {, }] V" \
        "partner [dict get $inputs partner] V and background [dict get $inputs background] V of column 1\
            held at their levels at the sense time, rows 1 to 15 of columns 0, 2 and 3 at VSS" \
        "RWL0 from VDD $vdd V to VSS with every RBL at VDD, $rwl_intervals steps of [show $rwl_step] V"]
    lappend lines {*}[read_table $rwl_points {rwl_v row0_0_v row0_1_v row0_2_v row0_3_v row0_1_coupling}] \
        "row 0 at [join [lmap level $start {show $level}] {, }] V after the RWL0 edge" \
        "RBL1 from VDD $vdd V to rbl1_zeros_v [dict get $inputs rbl] V with RWL0 at VSS, $read_intervals steps of [show $rbl_step] V"
    lappend lines {*}[read_table $rbl_points {rbl_v row0_0_v row0_1_v row0_2_v row0_3_v row0_1_coupling crbl_f current_a}] \
        "row 0 at [join [lmap level $sensed {show $level}] {, }] V when RBL1 reaches rbl1_zeros_v" \
        "t_hand [show $hand] ns, design t_sense_ns $t_sense"
    write_text [file join $out hand.txt] [join $lines \n]\n
    return [list [judge t_sense_ns $t_sense $hand]]
}

# COMMAND

proc ::crosscheck::main {arguments} {
    variable limit
    set usage "usage: crosscheck.tcl retention|write|read RUN_FOLDER ?-out FOLDER? ?-design FILE?"
    if {[llength $arguments] < 2 || [llength $arguments] % 2} {
        error $usage
    }
    set options [lassign $arguments kind folder]
    set comparisons {retention retention write write read read_column}
    if {![dict exists $comparisons $kind]} {
        error $usage
    }
    set out [file join $::crosscheck::runs ${kind}_[file tail [file normalize $folder]]]
    set design ""
    foreach {option value} $options {
        switch -- $option {
            -out {set out $value}
            -design {set design $value}
            default {error $usage}
        }
        if {$value eq ""} {
            error $usage
        }
    }
    set arguments [list $folder [file normalize $out]]
    if {$kind eq "read"} {
        lappend arguments $design
    } elseif {$design ne ""} {
        error "-design is taken by the read comparison only"
    }

    # Every line is printed before a failure is raised.
    set failed {}
    foreach judgement [[dict get $comparisons $kind] {*}$arguments] {
        lassign $judgement pass line
        puts $line
        if {!$pass} {
            lappend failed [lindex [split [lindex $line 1] :] 0]
        }
    }
    if {[llength $failed]} {
        error "[join $failed {, }]: bench over hand is outside 1/$limit to $limit"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::crosscheck::main $::argv} message]} {
        puts stderr "crosscheck: $message"
        exit 1
    }
}
