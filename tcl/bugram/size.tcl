namespace eval ::bugram::size {
    variable defaults {
        -topo 2T -mw pfet_01v8_hvt -mr nfet_01v8_lvt -vdd 0.9 -rows 16 -tret 100u
        -objective area -corners {tt ss ff sf fs} -samples 40
        -v1min 0.82 -v0max 0.35 -tsense 60n -kit sky130 -jobs 0 -tables {} -write {}
    }
    variable objectives {area retention access}

    # Whether a figure must be large or small
    variable senses {
        zero_v small one_v large stress_v small retention_us large t90_ns small sep_mv large
        tacc_ns small vclamp_mv small iclamp_ua large margin1_mv large margin0_mv large
    }
    variable corners {tt ss ff sf fs}

    # Binding rows other than retention, whose bound is -tret: t90, separation
    # and stress of gc2t, the read access of gc16x16 for the column's rows,
    # and the bitcell area goal.
    variable limits {t90_ns 20 t90_corner ss sep_mv 200 stress_v 1.95 tacc_ns 40 tacc_corner ss area_um2 6}

    # Project rows hold_1 and hold_0 (signoff/gc2t.toml), nominal devices at
    # every corner, over a hold as long as -tret, and hold_1_samples, the
    # expected worst sample at its corners.
    variable project {margin1_mv 0 margin0_mv 0}
    variable sampled {margin1_mv {0 {ff fs}}}

    # SEARCH
    variable metal_ff {0 0.5 1 2}
    variable vneg_first -0.30
    variable vneg_last  -0.95
    variable vneg_step  0.05
    variable release_steps 20
    variable retention_band 1.2

    # WIRING ON SN (fF), every capacitor on x00_sn of the extracted tile at MW
    # and MR 0.42/0.25 um (sizing/wire.tcl). It is held at other sizes.
    variable wiring {c_wire 0.3622 c_wwl 0.0536 c_wbl 0.0249 c_rwl 0.0640 c_rbl_sn 0.0101 c_partner 0.0138 c_rbl_cell 0.345}

    # COLUMN PERIPHERY at the committed sizes and each supply where it was
    # measured: load of the precharge device and the sense inverter on RBL in
    # fF (make -C sizing senseload, mean of 0.45 V to 0.9 V) and the
    # inverter's trip in V (make -C sizing sensemc, mean of 1000 instances).
    # Their devices lie off the table grid.
    variable periphery {
        0.9 {
            tt {load 7.17 trip 0.664}
            ss {load 6.51 trip 0.624}
            ff {load 8.72 trip 0.706}
            sf {load 6.86 trip 0.561}
            fs {load 8.57 trip 0.772}
        }
    }

    # Values chosen on the benches (doc/gc2t.md), written with every design.
    variable carried {
        t_write_ns 30 wwl_edge_ns 1.0 t_window_ns 100
        pre_w 0.42 pre_l 0.15 sense_p_w 3.36 sense_p_l 0.35 sense_n_w 0.42 sense_n_l 1.2
        r_rwl_ohm 100 clamp_margin_mv 20
    }

    variable state
    array set state {}
}

# OPTIONS
proc ::bugram::size::run {args} {
    variable defaults
    set options [Options $args]
    set result [search $options]
    set text [report $options $result]
    puts -nonewline $text
    set file [dict get $options -write]
    if {$file ne ""} {
        write $file $options $result
    }
    return 0
}

proc ::bugram::size::Options {arguments} {
    variable defaults
    variable objectives
    variable corners
    set options [::bugram::options::parse size $defaults $arguments]

    set topo [dict get $options -topo]
    if {$topo eq "3T"} {
        error "size: -topo 3T is not built yet; allowed: 2T"
    }
    if {$topo ne "2T"} {
        error "size: unknown -topo '$topo'; allowed: 2T"
    }
    set kit [dict get $options -kit]
    if {$kit ni [::bugram::kits]} {
        error "size: unknown kit '$kit'; allowed: [join [::bugram::kits] {, }]"
    }
    foreach {option role type} {-mw MW p -mr MR n} {
        set model [dict get $options $option]
        if {[catch {::bugram::kit::${kit}::device $model} message]} {
            error "size: $option: $message"
        }
        if {[dict get [::bugram::kit::${kit}::device $model] type] ne $type} {
            set article [expr {$type eq "n" ? "an" : "a"}]
            error "size: $option $model is not $article $type-type device; $role of 2T is $type-type"
        }
    }
    foreach {option low high} {-vdd 0.5 1.8 -v1min 0 1.8 -v0max 0 1.8} {
        set value [dict get $options $option]
        if {![::bugram::design::is_number $value] || $value <= $low || $value > $high} {
            error "size: $option is '$value'; allowed: a voltage above $low V up to $high V"
        }
    }
    set vdd [dict get $options -vdd]
    variable periphery
    if {[Supply $vdd] eq ""} {
        set measured [lmap supply [dict keys $periphery] {format "%g V" $supply}]
        error "size: -vdd is $vdd V, where the sense trip and bit-line load were not measured; allowed: [join $measured {, }]"
    }
    if {!([dict get $options -v0max] < [dict get $options -v1min] && [dict get $options -v1min] < $vdd)} {
        error "size: -v0max [dict get $options -v0max] and -v1min [dict get $options -v1min] must lie in that order below -vdd $vdd"
    }
    foreach option {-rows -samples} {
        set value [dict get $options $option]
        if {![string is integer -strict $value] || $value < 2 || $value > 1024} {
            error "size: $option is '$value'; allowed: a whole number from 2 to 1024"
        }
    }
    foreach option {-tret -tsense} {
        dict set options $option [Seconds $option [dict get $options $option]]
    }
    variable carried
    set window [dict get $carried t_window_ns]
    if {[dict get $options -tsense] > $window * 1e-9 + 1e-15} {
        error "size: -tsense is [dict get $options -tsense] s; allowed: up to the read window of $window ns"
    }
    if {[dict get $options -objective] ni $objectives} {
        error "size: unknown -objective '[dict get $options -objective]'; allowed: [join $objectives {, }]"
    }
    # -corners takes a list or names joined by commas, as the written command line has them
    set chosen [lsearch -all -inline -not -exact [split [string map {, " "} [dict get $options -corners]] " "] ""]
    dict set options -corners $chosen
    if {![llength $chosen]} {
        error "size: -corners is empty; allowed: [join $corners {, }]"
    }
    foreach corner $chosen {
        if {$corner ni $corners} {
            error "size: unknown corner '$corner'; allowed: [join $corners {, }]"
        }
    }
    if {[llength [lsort -unique $chosen]] != [llength $chosen]} {
        error "size: -corners names a corner twice; allowed: each of [join $corners {, }] once"
    }
    if {![string is integer -strict [dict get $options -jobs]] || [dict get $options -jobs] < 0} {
        error "size: -jobs is '[dict get $options -jobs]'; allowed: a whole number, 0 for every core"
    }
    set folder [dict get $options -tables]
    if {$folder ne "" && ![file isdirectory $folder]} {
        error "size: -tables $folder is not a folder"
    }
    set file [dict get $options -write]
    if {$file ne "" && ![file isdirectory [file dirname [file normalize $file]]]} {
        error "size: -write $file: no folder [file dirname $file]"
    }
    ::bugram::options::pdk_root size
    return $options
}

# The supply of the periphery table that a -vdd names, or "".
proc ::bugram::size::Supply {vdd} {
    variable periphery
    foreach supply [dict keys $periphery] {
        if {abs($supply - $vdd) < 1e-9} {
            return $supply
        }
    }
    return ""
}

# A time with an optional unit: 100u, 60n, 1m or 1 (seconds).
proc ::bugram::size::Seconds {option text} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munp]?)s?$} $text -> number unit]} {
        error "size: $option is '$text'; allowed: a time such as 100u, 60n or 1m"
    }
    set value [expr {$number * [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12} $unit]}]
    if {$value <= 0 || $value > 1e3} {
        error "size: $option is '$text'; allowed: a time above 0 up to 1000 s"
    }
    return $value
}

# WORST CORNER
# The worst of a figure over corners or samples: the least of one that must
# be large, the greatest of one that must be small.
proc ::bugram::size::worst {sense values} {
    if {![llength $values]} {
        error "size: no values to pick the worst of"
    }
    switch -- $sense {
        large {
            return [tcl::mathfunc::min {*}$values]
        }
        small {
            return [tcl::mathfunc::max {*}$values]
        }
    }
    error "size: unknown sense '$sense'; allowed: large, small"
}

# Expected largest of n standard normal draws, the shift of Vt that the worst
# of the bench's samples sees (2.16 for 40).
proc ::bugram::size::expected_worst {n} {
    set total 0.0
    set step 0.01
    for {set x -8.0} {$x < 8.0} {set x [expr {$x + $step}]} {
        set density [expr {exp(-0.5 * $x * $x) / sqrt(2 * acos(-1))}]
        set cumulative [expr {0.5 * (1 + [Erf [expr {$x / sqrt(2)}]])}]
        set total [expr {$total + $x * $n * $density * pow($cumulative, $n - 1) * $step}]
    }
    return $total
}

proc ::bugram::size::Erf {x} {
    # Abramowitz and Stegun 7.1.26, good to 1.5e-7
    set sign [expr {$x < 0 ? -1.0 : 1.0}]
    set x [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $x)}]
    set y [expr {1.0 - (((((1.061405429 * $t - 1.453152027) * $t) + 1.421413741) * $t - 0.284496736) * $t + 0.254829592) * $t * exp(-$x * $x)}]
    return [expr {$sign * $y}]
}

# Pelgrom sigma of Vt from the kit's mismatch parameter sw_mm_vth0 (V um).
proc ::bugram::size::sigma_vt {kit device w l} {
    variable state
    if {![info exists state(avt,$device)]} {
        set pdk [::bugram::options::pdk_root size]
        set file [file join $pdk sky130A libs.tech combined continuous models_global.spice]
        if {![file readable $file]} {
            error "size: no mismatch parameters $file"
        }
        set channel [open $file]
        set text [read $channel]
        close $channel
        set model [::bugram::kit::${kit}::model_name $device]
        if {![regexp -line "sw_mm_vth0_$model\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
            error "size: $file has no sw_mm_vth0 of $model"
        }
        set state(avt,$device) $value
    }
    return [expr {$state(avt,$device) / sqrt($w * $l)}]
}

# DEVICES
# Currents into the drain and source a device is connected to, from its
# table. The table's drain is whichever terminal lies higher for an n-type
# device (lower for p-type), and shift raises the gate drive (a lower |Vt|).
proc ::bugram::size::Device {table type w l g d s b {shift 0}} {
    set polarity [expr {$type eq "n" ? 1.0 : -1.0}]
    set g [expr {$polarity * $g}]
    set d [expr {$polarity * $d}]
    set s [expr {$polarity * $s}]
    set b [expr {$polarity * $b}]
    set swap [expr {$d < $s}]
    if {$swap} {
        lassign [list $d $s] s d
    }
    set vgs [expr {$g - $s + $shift}]
    set vds [expr {$d - $s}]
    set vbs [expr {$b - $s}]
    # every current is W times the density of its own width
    set drain [expr {$w * [Density $table $w $l id $vgs $vds $vbs]}]
    set source [expr {$w * [Density $table $w $l is $vgs $vds $vbs]}]
    set drain [expr {$polarity * $drain}]
    set source [expr {$polarity * $source}]
    if {$swap} {
        return [list $source $drain]
    }
    return [list $drain $source]
}

proc ::bugram::size::Density {table w l name vgs vds vbs} {
    return [expr {[::bugram::tables::value $table $w $l $name $vgs $vds $vbs] / $w}]
}

# A capacitance between terminals of a device as connected (fF): gg, dd and ss
# on their own, gd the gate's charge per drain volt, dg the drain's per gate
# volt, and so on. ds and sd come from the charge balance of the drain's or
# source's own AC run.
proc ::bugram::size::Cap {table type w l which g d s b} {
    set polarity [expr {$type eq "n" ? 1.0 : -1.0}]
    set g [expr {$polarity * $g}]
    set d [expr {$polarity * $d}]
    set s [expr {$polarity * $s}]
    set b [expr {$polarity * $b}]
    if {$d < $s} {
        lassign [list $d $s] s d
        set which [string map {d s s d} $which]
    }
    set bias [list [expr {$g - $s}] [expr {$d - $s}] [expr {$b - $s}]]
    switch -- $which {
        ds {
            set parts {css cgs csb}
        }
        sd {
            set parts {cdd cgd cdb}
        }
        default {
            return [::bugram::tables::value $table $w $l c$which {*}$bias]
        }
    }
    lassign [lmap name $parts {::bugram::tables::value $table $w $l $name {*}$bias}] self gate bulk
    return [expr {$self - $gate - $bulk}]
}

# CELL
# Everything below takes a cell dict: tables, sizes, vdd, vneg, c_metal,
# wiring, corner and the shifts of the expected worst sample.

# Capacitance of SN (fF) with MW's gate, WBL, MR's source (RWL) and drain (RBL) at the given levels.
proc ::bugram::size::Csn {cell sn wwl wbl rwl rbl} {
    dict with cell {}
    set mr_gate [Cap $mr_table n $mr_w $mr_l gg $sn $rbl $rwl 0]
    set mw_side [Cap $mw_table p $mw_w $mw_l dd $wwl $sn $wbl $vdd]
    return [expr {$mr_gate + $mw_side + [dict get $wiring c_wire] + $c_metal}]
}

# Current from MW into SN (A).
proc ::bugram::size::Imw {cell sn wwl wbl shift} {
    dict with cell {}
    lassign [Device $mw_table p $mw_w $mw_l $wwl $sn $wbl $vdd $shift] into_sn
    return [expr {-$into_sn}]
}

# CURVES
# C_SN in hold and MW's current into SN against the SN level, on a grid of
# 20 mV, kept while the interpreter runs. A point past the table's grid is
# left empty and refused only when a level needs it.
proc ::bugram::size::Curve {key before after} {
    variable state
    if {![info exists state(curve,$key)]} {
        set values {}
        for {set k 0} {$k <= 65} {incr k} {
            set sn [expr {$k * 0.02}]
            if {[catch {{*}$before $sn {*}$after} value]} {
                if {![string match "tables: *past the grid*" $value]} {
                    error $value $::errorInfo
                }
                set value [list "" [string range $value [string length "tables: "] end]]
            }
            lappend values $value
        }
        set state(curve,$key) $values
    }
    return $state(curve,$key)
}

proc ::bugram::size::At {curve sn {logarithmic 0}} {
    set position [expr {$sn / 0.02}]
    set index [expr {int(floor($position))}]
    if {$index < 0 || $index >= 65} {
        error "tables: SN [format %.4g $sn] V lies past the grid of the curves (0 V to 1.3 V)"
    }
    set fraction [expr {$position - $index}]
    set y0 [lindex $curve $index]
    set y1 [lindex $curve $index+1]
    foreach point [list $y0 $y1] {
        if {[llength $point] == 2} {
            error "tables: SN [format %.4g $sn] V needs a bias past the grid: [lindex $point 1]"
        }
    }
    if {$logarithmic && $y0 * $y1 > 0} {
        set sign [expr {$y0 > 0 ? 1.0 : -1.0}]
        return [expr {$sign * exp(log(abs($y0)) + $fraction * (log(abs($y1)) - log(abs($y0))))}]
    }
    return [expr {$y0 + $fraction * ($y1 - $y0)}]
}

# C_SN (fF) in hold or during a write, against the SN level
proc ::bugram::size::HoldCurve {cell wwl wbl} {
    dict with cell {}
    set mr [Curve [list $mr_table $mr_w $mr_l mr_hold $vdd] \
        [list Cap $mr_table n $mr_w $mr_l gg] [list $vdd $vdd 0]]
    set mw [Curve [list $mw_table $mw_w $mw_l mw_side $wwl $wbl $vdd] \
        [list Cap $mw_table p $mw_w $mw_l dd $wwl] [list $wbl $vdd]]
    set fixed [expr {[dict get $wiring c_wire] + $c_metal}]
    return [lmap a $mr b $mw {
        if {[llength $a] == 2} {
            set a
        } elseif {[llength $b] == 2} {
            set b
        } else {
            expr {$a + $b + $fixed}
        }
    }]
}

proc ::bugram::size::CurrentCurve {cell wwl wbl shift} {
    dict with cell {}
    return [Curve [list $mw_table $mw_w $mw_l mw_current $wwl $wbl $vdd $shift] \
        [list Imw $cell] [list $wwl $wbl $shift]]
}

# Time (s) for SN to move from one level to another, sum of C dV / I in
# steps, with I the current towards the end level. Returns inf where the
# current stops pushing that way, and with limit the level reached at that time.
proc ::bugram::size::Travel {cell from to wwl wbl shift {steps 40} {limit ""}} {
    set capacitance [HoldCurve $cell $wwl $wbl]
    set current [CurrentCurve $cell $wwl $wbl $shift]
    set direction [expr {$to > $from ? 1.0 : -1.0}]
    set width [expr {abs($to - $from) / $steps}]
    set total 0.0
    set previous ""
    for {set k 0} {$k <= $steps} {incr k} {
        set v [expr {$from + $direction * $k * $width}]
        set c [expr {[At $capacitance $v] * 1e-15}]
        set i [expr {$direction * [At $current $v 1]}]
        if {$i <= 0} {
            # the level settles between the last two steps, or stays where it starts
            if {$limit ne ""} {
                return [list $limit [expr {$k == 0 ? $from : $v - $direction * $width}]]
            }
            return inf
        }
        set value [expr {$c / $i}]
        if {$previous ne ""} {
            set segment [expr {0.5 * ($previous + $value) * $width}]
            if {$limit ne "" && $total + $segment >= $limit} {
                set fraction [expr {($limit - $total) / $segment}]
                return [list $limit [expr {$v - $direction * $width * (1 - $fraction)}]]
            }
            set total [expr {$total + $segment}]
        }
        set previous $value
    }
    if {$limit ne ""} {
        return [list $total $to]
    }
    return $total
}

# Level after a write pulse of length t from a level start towards data.
proc ::bugram::size::Written {cell data start t shift} {
    dict with cell {}
    set wbl [expr {$data ? $vdd : 0.0}]
    # the level never quite reaches WBL, 1 mV short is the end of the sweep
    set end [expr {$data ? $vdd - 0.001 : 0.001}]
    lassign [Travel $cell $start $end $vneg $wbl $shift 60 $t] time level
    return $level
}

# Step of SN while WWL rises from VNEG to VDD over the design's edge. SN
# takes MW's gate-to-SN charge, which holds the channel's share while MW
# conducts, and the wiring to WWL, while MW's current pulls it back towards
# WBL. MW's on-resistance times C_SN is far below a step, so each step is a
# backward Euler step with MW's current taken as linear in SN.
proc ::bugram::size::Release {cell data level} {
    dict with cell {}
    variable release_steps
    set wbl [expr {$data ? $vdd : 0.0}]
    set rise [expr {($vdd - $vneg) / $release_steps}]
    set interval [expr {$edge / $release_steps}]
    set delta 0.002
    set sn $level
    for {set k 0} {$k < $release_steps} {incr k} {
        set wwl [expr {$vneg + ($k + 0.5) * $rise}]
        set coupling [expr {([Cap $mw_table p $mw_w $mw_l dg $wwl $sn $wbl $vdd] + [dict get $wiring c_wwl]) * 1e-15}]
        set c [expr {[Csn $cell $sn $wwl $wbl $vdd $vdd] * 1e-15}]
        set current [Imw $cell $sn $wwl $wbl 0]
        # below 0.1 nA MW moves SN by less than 0.1 % of a step, so no slope is needed
        set slope 0.0
        if {abs($current) > 1e-10} {
            set slope [expr {([Imw $cell [expr {$sn + $delta}] $wwl $wbl 0] - $current) / $delta}]
        }
        set sn [expr {$sn + ($coupling * $rise + $current * $interval) / ($c - $slope * $interval)}]
    }
    return $sn
}

# Step of SN when WBL rises from VSS to VDD with MW off: MW's drain-source
# capacitance and the wiring to WBL.
proc ::bugram::size::WblStep {cell level} {
    dict with cell {}
    set steps 9
    set width [expr {$vdd / $steps}]
    set charge [expr {[dict get $wiring c_wbl] * $vdd}]
    for {set k 0} {$k < $steps} {incr k} {
        set wbl [expr {($k + 0.5) * $width}]
        set charge [expr {$charge + [Cap $mw_table p $mw_w $mw_l ds $vdd $level $wbl $vdd] * $width}]
    }
    return [expr {$charge / [Csn $cell $level $vdd $vdd $vdd $vdd]}]
}

# Level of a 1 once WBL has fallen back to VSS after its write, as it does
# at the end of every write cycle.
proc ::bugram::size::Parked {cell level} {
    return [expr {$level - [WblStep $cell $level]}]
}

# Levels after release of a 0 written over a 1 and a 1 written over a 0.
# The search asks for the same candidate twice, so the levels are kept while
# the interpreter runs, like the curves.
proc ::bugram::size::Levels {cell t_write} {
    variable state
    set key [list levels $t_write]
    foreach name {mw_table mr_table mw_w mw_l mr_w mr_l vneg c_metal vdd edge} {
        lappend key [dict get $cell $name]
    }
    if {![info exists state($key)]} {
        dict with cell {}
        set zero [Written $cell 0 $vdd $t_write 0]
        set one [Written $cell 1 0.0 $t_write 0]
        set state($key) [list [Release $cell 0 $zero] [Release $cell 1 $one]]
    }
    return $state($key)
}

# Retention (s): a 0 rising to V0_max with WBL at VDD and a 1 falling to
# V1_min with WBL at VSS, from the levels after release moved by the
# partner's rewrite to the opposite value and by WBL moving to the level
# that disturbs it (rising to VDD for a 0, falling to VSS for a 1); inf where
# the level settles inside its bound.
proc ::bugram::size::Retention {cell zero one v0_max v1_min shift} {
    dict with cell {}
    set partner [dict get $wiring c_partner]
    set zero [expr {$zero + $partner * $vdd / [Csn $cell $zero $vdd $vdd $vdd $vdd] + [WblStep $cell $zero]}]
    set one [Parked $cell $one]
    set one [expr {$one - $partner * $vdd / [Csn $cell $one $vdd 0.0 $vdd $vdd]}]
    if {$zero >= $v0_max} {
        set t0 0.0
    } else {
        set t0 [Travel $cell $zero $v0_max $vdd $vdd $shift]
    }
    if {$one <= $v1_min} {
        set t1 0.0
    } else {
        set t1 [Travel $cell $one $v1_min $vdd 0.0 $shift]
    }
    return [list $t0 $t1]
}

# t90 (s) of a 0 written over a 1 and a 1 over a 0: from the 50 % point of
# the WWL edge until SN has covered 90 % of its swing to the level after
# 200 ns. The gate is taken at VNEG from half an edge after that point.
proc ::bugram::size::T90 {cell zero one shift} {
    set edge [dict get $cell edge]
    set result {}
    foreach {data start} [list 0 $one 1 $zero] {
        set final [Written $cell $data $start 200e-9 $shift]
        set target [expr {$start + 0.9 * ($final - $start)}]
        set wbl [expr {$data ? [dict get $cell vdd] : 0.0}]
        lappend result [expr {[Travel $cell $start $target [dict get $cell vneg] $wbl $shift] + $edge / 2.0}]
    }
    return $result
}

# READ
# SN while RWL (read) or RBL (the reads of other rows) falls from VDD to low
# with the other line at VDD: SN follows through MR's capacitance to that
# line and the wiring to it.
proc ::bugram::size::Follow {cell level line low} {
    dict with cell {}
    set steps 9
    set width [expr {($vdd - $low) / $steps}]
    set sn $level
    for {set k 0} {$k < $steps} {incr k} {
        set moving [expr {$vdd - ($k + 0.5) * $width}]
        if {$line eq "rwl"} {
            set coupling [expr {[Cap $mr_table n $mr_w $mr_l gs $sn $vdd $moving 0] + [dict get $wiring c_rwl]}]
            set c [Csn $cell $sn $vdd 0.0 $moving $vdd]
        } else {
            set coupling [expr {[Cap $mr_table n $mr_w $mr_l gd $sn $moving $vdd 0] + [dict get $wiring c_rbl_sn]}]
            set c [Csn $cell $sn $vdd 0.0 $vdd $moving]
        }
        set sn [expr {$sn - $coupling / $c * $width}]
    }
    return $sn
}

# Level of SN after the selected RWL falls from VDD to VSS.
proc ::bugram::size::ReadLevel {cell level} {
    return [Follow $cell $level rwl 0.0]
}

# RBL after the sense time while the selected cell reads a gate level and the
# other rows hold fresh 1s with RWL at VDD. The selected gate starts at the
# read level and follows RBL. Returns RBL at t_sense, the time to the sense
# trip (inf when RBL stays above it through the read window), the clamp and
# the selected cell's current there. The clamp is RBL at the end of the read
# window, as the read bench measures it, or the settled level where RBL
# settles sooner.
proc ::bugram::size::Column {cell gate fresh t_sense shift} {
    dict with cell {}
    set others [expr {$rows - 1}]
    set per_cell [expr {[dict get $wiring c_rbl_cell] + [Cap $mr_table n $mr_w $mr_l dd $fresh 0.6 $vdd 0]}]
    set c_rbl [expr {($rows * $per_cell + $load) * 1e-15}]

    set width 0.01
    set time 0.0
    set rbl $vdd
    set at_sense ""
    set access inf
    set previous ""
    set clamp ""
    while {$rbl > $width} {
        set next [expr {$rbl - $width}]
        # the selected SN follows RBL down through MR's gate-drain capacitance
        set coupling [expr {[Cap $mr_table n $mr_w $mr_l gd $gate $rbl 0.0 0] + [dict get $wiring c_rbl_sn]}]
        set gate [expr {$gate - $coupling / [Csn $cell $gate $vdd 0.0 0.0 $rbl] * $width}]
        # the unselected 1s follow RBL as well, through the channel of MR once it conducts
        set coupling [expr {[Cap $mr_table n $mr_w $mr_l gd $fresh $rbl $vdd 0] + [dict get $wiring c_rbl_sn]}]
        set fresh [expr {$fresh - $coupling / [Csn $cell $fresh $vdd 0.0 $vdd $rbl] * $width}]
        lassign [Device $mr_table n $mr_w $mr_l $gate $next 0.0 0.0 $shift] selected
        lassign [Device $mr_table n $mr_w $mr_l $fresh $next $vdd 0.0] unselected
        set down [expr {$selected + $others * $unselected}]
        if {$down <= 0} {
            set clamp [Balance $cell $gate $fresh $others $shift]
            break
        }
        set step [expr {$c_rbl * $width / $down}]
        if {$at_sense eq "" && $time + $step >= $t_sense} {
            set at_sense [expr {$rbl - $width * ($t_sense - $time) / $step}]
        }
        if {$access eq "inf" && $next <= $trip && $time + $step * ($rbl - $trip) / $width <= $window} {
            set access [expr {$time + $step * ($rbl - $trip) / $width}]
        }
        if {$time + $step >= $window} {
            set clamp [expr {$rbl - $width * ($window - $time) / $step}]
            break
        }
        set time [expr {$time + $step}]
        set rbl $next
    }
    if {$clamp eq ""} {
        set clamp $rbl
    }
    if {$at_sense eq ""} {
        set at_sense $clamp
    }
    lassign [Device $mr_table n $mr_w $mr_l $gate $clamp 0.0 0.0 $shift] current
    return [list $at_sense $access $clamp $current]
}

# Separation (V) and the clamp: a weak 1 at V1_min and a high 0 at V0_max,
# each moved by its partner's step before the read.
proc ::bugram::size::Read {cell one_fresh v1_min v0_max t_sense shift_one shift_zero} {
    dict with cell {}
    set partner_one [expr {[dict get $wiring c_partner] * $vdd / [Csn $cell $v1_min $vdd 0.0 $vdd $vdd]}]
    set partner_zero [expr {[dict get $wiring c_partner] * $vdd / [Csn $cell $v0_max $vdd 0.0 $vdd $vdd]}]
    set gate_one [ReadLevel $cell [expr {$v1_min - $partner_one}]]
    set gate_zero [ReadLevel $cell [expr {$v0_max + $partner_zero}]]
    lassign [Column $cell $gate_one $one_fresh $t_sense $shift_one] rbl_one access clamp current
    lassign [Column $cell $gate_zero $one_fresh $t_sense $shift_zero] rbl_zero
    return [dict create sep [expr {$rbl_zero - $rbl_one}] access $access clamp $clamp iclamp $current \
        gate_one $gate_one gate_zero $gate_zero]
}

# HOLD
# SN of a cell in hold while other rows of its column read a 1 and RBL falls
# to the clamp.
proc ::bugram::size::Dip {cell level clamp} {
    return [Follow $cell $level rbl $clamp]
}

# RBL where a cell reading a gate level sinks what a number of cells with
# RWL at VDD source through their gates at another level.
proc ::bugram::size::Balance {cell gate source_gate sources shift} {
    dict with cell {}
    set high $vdd
    set low 0.0
    for {set k 0} {$k < 16} {incr k} {
        set middle [expr {0.5 * ($high + $low)}]
        lassign [Device $mr_table n $mr_w $mr_l $gate $middle 0.0 0.0 $shift] selected
        lassign [Device $mr_table n $mr_w $mr_l $source_gate $middle $vdd 0.0] unselected
        if {$selected + $sources * $unselected > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($high + $low)}]
}

# Margins (V) of a held 1 above V1_min and a held 0 below V0_max after a hold
# of t with WBL back at VSS, the partner rewritten to the opposite value, for the
# 0 WBL at VDD while another row is written a 1, and for the 1 another row of
# the column read as a fresh 1 among 0s, when the held 1 alone holds RBL up.
proc ::bugram::size::Hold {cell zero one v0_max v1_min t shift} {
    dict with cell {}
    set one [Parked $cell $one]
    lassign [Travel $cell $one 0.3 $vdd 0.0 $shift 40 $t] time held_one
    lassign [Travel $cell $zero $v0_max $vdd 0.0 $shift 40 $t] time held_zero
    set partner [dict get $wiring c_partner]
    set held_one [expr {$held_one - $partner * $vdd / [Csn $cell $held_one $vdd 0.0 $vdd $vdd]}]
    set held_zero [expr {$held_zero + $partner * $vdd / [Csn $cell $held_zero $vdd 0.0 $vdd $vdd] + [WblStep $cell $held_zero]}]
    set clamp [Balance $cell [ReadLevel $cell $one] $held_one 1 0.0]
    set lowest [Dip $cell $held_one $clamp]
    return [list [expr {$lowest - $v1_min}] [expr {$v0_max - $held_zero}]]
}

# SEARCH
proc ::bugram::size::vneg_values {} {
    variable vneg_first
    variable vneg_last
    variable vneg_step
    set values {}
    set count [expr {round(($vneg_first - $vneg_last) / $vneg_step) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        lappend values [format %g [format %.2f [expr {$vneg_first - $k * $vneg_step}]]]
    }
    return $values
}

# Area a bit (um2) from the tile's floorplan, the one the generator draws,
# or "" where the generator refuses the sizes.
proc ::bugram::size::area {kit mw mw_w mw_l mr mr_w mr_l} {
    set design [dict create kit $kit mw $mw mw_w $mw_w mw_l $mw_l mr $mr mr_w $mr_w mr_l $mr_l]
    if {[catch {::bugram::cells::gc2t_tile::floorplan $design} size]} {
        return ""
    }
    lassign $size width height
    return [expr {$width * $height / 4.0}]
}

proc ::bugram::size::Periphery {options corner name} {
    variable periphery
    return [dict get $periphery [Supply [dict get $options -vdd]] $corner $name]
}

proc ::bugram::size::Cell {options tables corner mw_w mw_l mr_w mr_l vneg c_metal} {
    variable wiring
    variable carried
    return [dict create \
        mw_table [dict get $tables $corner mw] mr_table [dict get $tables $corner mr] \
        mw_w $mw_w mw_l $mw_l mr_w $mr_w mr_l $mr_l vneg $vneg c_metal $c_metal \
        vdd [dict get $options -vdd] rows [dict get $options -rows] wiring $wiring \
        edge [expr {[dict get $carried wwl_edge_ns] * 1e-9}] window [expr {[dict get $carried t_window_ns] * 1e-9}] \
        load [Periphery $options $corner load] trip [Periphery $options $corner trip]]
}

# Figures of one candidate at one corner. With full 0, t90 is worked out
# only at the corner of its limit.
proc ::bugram::size::evaluate {options tables corner candidate {full 0}} {
    variable limits
    variable carried
    lassign $candidate mw_w mw_l mr_w mr_l vneg c_metal
    set cell [Cell $options $tables $corner $mw_w $mw_l $mr_w $mr_l $vneg $c_metal]
    set kit [dict get $options -kit]
    set z [expr {[dict get $options -z]}]
    set mw_shift [expr {$z * [sigma_vt $kit [dict get $options -mw] $mw_w $mw_l]}]
    set mr_shift [expr {$z * [sigma_vt $kit [dict get $options -mr] $mr_w $mr_l]}]
    set v1_min [dict get $options -v1min]
    set v0_max [dict get $options -v0max]
    set vdd [dict get $options -vdd]

    lassign [Levels $cell [expr {[dict get $carried t_write_ns] * 1e-9}]] zero one
    set figures [dict create zero_v $zero one_v $one stress_v [expr {$vdd - $vneg}]]
    foreach {name shift} [list nominal 0.0 worst $mw_shift] {
        lassign [Retention $cell $zero $one $v0_max $v1_min $shift] t0 t1
        dict set figures retention_us $name [expr {min($t0, $t1) * 1e6}]
    }
    if {$full || $corner eq [dict get $limits t90_corner]} {
        foreach {name shift} [list nominal 0.0 worst [expr {-$mw_shift}]] {
            dict set figures t90_ns $name [expr {[tcl::mathfunc::max {*}[T90 $cell $zero $one $shift]] * 1e9}]
        }
    }
    set t_sense [dict get $options -tsense]
    foreach {name shift_one shift_zero} [list nominal 0.0 0.0 worst [expr {-$mr_shift}] $mr_shift] {
        set read [Read $cell [Parked $cell $one] $v1_min $v0_max $t_sense $shift_one $shift_zero]
        dict set figures sep_mv $name [expr {[dict get $read sep] * 1e3}]
        dict set figures tacc_ns $name [expr {[dict get $read access] * 1e9}]
        dict set figures vclamp_mv $name [expr {[dict get $read clamp] * 1e3}]
        dict set figures iclamp_ua $name [expr {[dict get $read iclamp] * 1e6}]
    }
    foreach {name shift} [list nominal 0.0 worst $mw_shift] {
        lassign [Hold $cell $zero $one $v0_max $v1_min [dict get $options -tret] $shift] margin1 margin0
        dict set figures margin1_mv $name [expr {$margin1 * 1e3}]
        dict set figures margin0_mv $name [expr {$margin0 * 1e3}]
    }
    return $figures
}

# Which limits a corner's figures break, as a list of reasons. A figure of
# never (inf) breaks a bound above it and meets one below it.
proc ::bugram::size::Breaks {options corner figures} {
    variable limits
    variable carried
    set reasons {}
    set tret [dict get $options -tret]
    set ceiling [expr {[Periphery $options $corner trip] * 1e3 - [dict get $carried clamp_margin_mv]}]
    foreach kind {nominal worst} {
        set retention [dict get $figures retention_us $kind]
        if {$retention < $tret * 1e6} {
            lappend reasons "retention $kind [Format $retention] us at $corner"
        }
        set sep [dict get $figures sep_mv $kind]
        if {$sep < [dict get $limits sep_mv]} {
            lappend reasons "separation $kind [Format $sep] mV at $corner"
        }
        if {[dict exists $figures t90_ns] && $corner eq [dict get $limits t90_corner]} {
            set t90 [dict get $figures t90_ns nominal]
            if {$t90 > [dict get $limits t90_ns]} {
                lappend reasons "t90 [Format $t90] ns at $corner"
            }
        }
        if {$corner eq [dict get $limits tacc_corner]} {
            set access [dict get $figures tacc_ns $kind]
            if {$access > [dict get $limits tacc_ns]} {
                lappend reasons "access $kind [Format $access] ns at $corner"
            }
        }
        set clamp [dict get $figures vclamp_mv $kind]
        if {$clamp > $ceiling} {
            lappend reasons "clamp $kind [Format $clamp] mV at $corner, above [Format $ceiling] mV"
        }
    }
    variable project
    foreach {name bound} $project {
        set margin [dict get $figures $name nominal]
        if {$margin < $bound} {
            lappend reasons "$name nominal [Format $margin] mV at $corner"
        }
    }
    variable sampled
    foreach {name spec} $sampled {
        lassign $spec bound corners
        set margin [dict get $figures $name worst]
        if {$corner in $corners && $margin < $bound} {
            lappend reasons "$name worst [Format $margin] mV at $corner"
        }
    }
    if {[dict get $figures stress_v] > [dict get $limits stress_v]} {
        lappend reasons "stress [Format [dict get $figures stress_v]] V"
    }
    return [lsort -unique $reasons]
}

proc ::bugram::size::Format {value} {
    if {$value eq "inf" || $value > 1e12} {
        return never
    }
    return [format %.4g $value]
}

# Every drawable candidate in order of the objective. Area ranks by area and
# then by less metal. The candidates of one area are then tried from the
# strongest retention down, so the first to meet every limit is the pick.
proc ::bugram::size::search {options} {
    set saved $::bugram::tables::location
    try {
        return [Search $options]
    } finally {
        set ::bugram::tables::location $saved
    }
}

# Tables of MW and MR at every chosen corner, made where missing.
proc ::bugram::size::Tables {options} {
    set kit [dict get $options -kit]
    set tables {}
    set devices [list [dict get $options -mw] [dict get $options -mr]]
    set ::bugram::tables::location [dict get $options -tables]
    ::bugram::tables::make $kit [dict get $options -corners] $devices [dict get $options -jobs]
    foreach corner [dict get $options -corners] {
        dict set tables $corner mw [::bugram::tables::open_table $kit $corner [dict get $options -mw]]
        dict set tables $corner mr [::bugram::tables::open_table $kit $corner [dict get $options -mr]]
    }
    return $tables
}

# Figures of one given size at every corner, as search returns them for the
# size it picks.
proc ::bugram::size::predict {options candidate} {
    set saved $::bugram::tables::location
    try {
        dict set options -z [expected_worst [dict get $options -samples]]
        set tables [Tables $options]
        lassign $candidate mw_w mw_l mr_w mr_l
        set area [area [dict get $options -kit] [dict get $options -mw] $mw_w $mw_l [dict get $options -mr] $mr_w $mr_l]
        if {$area eq ""} {
            error "size: MW $mw_w/$mw_l and MR $mr_w/$mr_l um cannot be drawn"
        }
        set figures [Full $options $tables $candidate]
        return [dict create candidate $candidate area $area figures $figures score [Score $options $figures] \
            tried 1 unpredicted 0 metal "" z [dict get $options -z]]
    } finally {
        set ::bugram::tables::location $saved
    }
}

proc ::bugram::size::Search {options} {
    variable metal_ff
    set kit [dict get $options -kit]
    set chosen [dict get $options -corners]
    dict set options -z [expected_worst [dict get $options -samples]]
    set tables [Tables $options]

    # only sizes that every table holds: a size between grid points is never interpolated
    set first [lindex $chosen 0]
    set pairs {}
    foreach {mw_w mw_l} [::bugram::tables::held [dict get $tables $first mw]] {
        foreach {mr_w mr_l} [::bugram::tables::held [dict get $tables $first mr]] {
            set area [area $kit [dict get $options -mw] $mw_w $mw_l [dict get $options -mr] $mr_w $mr_l]
            if {$area ne ""} {
                lappend pairs [list $area $mw_w $mw_l $mr_w $mr_l]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    set objective [dict get $options -objective]
    set best ""
    set best_metal ""
    set longest 0
    set tried 0
    set unpredicted 0
    set off_grid ""
    set failures {}
    foreach pair $pairs {
        lassign $pair area mw_w mw_l mr_w mr_l
        if {$objective eq "area" && $best ne "" && $area > [dict get $best area] + 1e-9} {
            break
        }
        set reasons [Oversized $area]
        if {[llength $reasons]} {
            lappend failures [list [list $mw_w $mw_l $mr_w $mr_l any any] $reasons area]
            continue
        }
        foreach c_metal $metal_ff {
            if {$objective eq "area" && $c_metal > 0 && $best_metal ne ""} {
                continue
            }
            if {[Bound $options $tables [list $mw_w $mw_l $mr_w $mr_l [lindex [vneg_values] 0] $c_metal]]} {
                lappend failures [list [list $mw_w $mw_l $mr_w $mr_l any $c_metal] \
                    [list "retention below [Time [dict get $options -tret]]s whatever VNEG"] bound]
                continue
            }
            set ranked {}
            foreach vneg [vneg_values] {
                set candidate [list $mw_w $mw_l $mr_w $mr_l $vneg $c_metal]
                if {[catch {Quick $options $tables $candidate} quick]} {
                    if {[string match "tables: *past the grid*" $quick]} {
                        incr unpredicted
                        if {$off_grid eq ""} {
                            set off_grid [list $candidate $quick]
                        }
                        continue
                    }
                    error $quick $::errorInfo
                }
                lappend ranked [list [dict get $quick score] $candidate $quick]
            }
            foreach entry [Ranked $ranked] {
                lassign $entry score candidate quick
                incr tried
                set reasons [dict get $quick reasons]
                if {[llength $reasons]} {
                    if {[lsearch -not -glob $reasons "retention *"] < 0} {
                        set longest [expr {max($longest, $score)}]
                    }
                    lappend failures [list $candidate $reasons quick]
                    continue
                }
                if {[catch {Check $options $tables $candidate} reasons]} {
                    if {[string match "tables: *past the grid*" $reasons]} {
                        incr unpredicted
                        if {$off_grid eq ""} {
                            set off_grid [list $candidate $reasons]
                        }
                        continue
                    }
                    error $reasons $::errorInfo
                }
                if {[llength $reasons]} {
                    lappend failures [list $candidate $reasons check]
                    continue
                }
                set figures [Full $options $tables $candidate]
                set result [dict create candidate $candidate area $area figures $figures \
                    score [Score $options $figures]]
                if {$c_metal > 0} {
                    if {$best_metal eq "" || [Better $objective $result $best_metal]} {
                        set best_metal $result
                    }
                } elseif {$best eq "" || [Better $objective $result $best]} {
                    set best $result
                }
                if {$objective eq "area"} {
                    break
                }
            }
        }
    }
    if {$best eq ""} {
        error "size: [Closest $options $tables $failures $longest $unpredicted $off_grid]"
    }
    dict set best tried $tried
    dict set best unpredicted $unpredicted
    dict set best off_grid $off_grid
    dict set best metal $best_metal
    dict set best z [dict get $options -z]
    return $best
}

# Retention at every corner and, at the t90 corner, t90 and stress: the
# cheap part, which orders the candidates and drops most of them.
proc ::bugram::size::Quick {options tables candidate} {
    variable limits
    variable carried
    lassign $candidate mw_w mw_l mr_w mr_l vneg c_metal
    set kit [dict get $options -kit]
    set shift [expr {[dict get $options -z] * [sigma_vt $kit [dict get $options -mw] $mw_w $mw_l]}]
    set vdd [dict get $options -vdd]
    set reasons {}
    set worst {}
    set write 0.0
    if {$vdd - $vneg > [dict get $limits stress_v]} {
        lappend reasons "stress [Format [expr {$vdd - $vneg}]] V"
    }
    foreach corner [dict get $options -corners] {
        set cell [Cell $options $tables $corner $mw_w $mw_l $mr_w $mr_l $vneg $c_metal]
        lassign [Levels $cell [expr {[dict get $carried t_write_ns] * 1e-9}]] zero one
        lassign [Retention $cell $zero $one [dict get $options -v0max] [dict get $options -v1min] $shift] t0 t1
        set retention [expr {min($t0, $t1) * 1e6}]
        lappend worst $retention
        if {$retention < [dict get $options -tret] * 1e6} {
            lappend reasons "retention worst [Format $retention] us at $corner"
        }
        if {$corner eq [dict get $limits t90_corner]} {
            set t90 [expr {[tcl::mathfunc::max {*}[T90 $cell $zero $one 0.0]] * 1e9}]
            set write $t90
            if {$t90 > [dict get $limits t90_ns]} {
                lappend reasons "t90 [Format $t90] ns at $corner"
            }
        }
    }
    set least [worst large $worst]
    return [dict create score [expr {$least eq "inf" ? 1e30 : $least}] t90 $write reasons $reasons]
}

# Order in which the candidates of one size are tried, as entries {score
# candidate quick}. Retentions within a factor of retention_band of the
# longest lie inside size's own gap to the bench (1.15 to 1.28), so they count
# as equal and are tried from the fastest write at the t90 corner. The
# others follow from the longest retention down.
proc ::bugram::size::Ranked {entries} {
    variable retention_band
    if {![llength $entries]} {
        return {}
    }
    set longest [tcl::mathfunc::max {*}[lmap entry $entries {lindex $entry 0}]]
    set near {}
    set far {}
    foreach entry $entries {
        if {[lindex $entry 0] * $retention_band >= $longest} {
            lappend near [list [dict get [lindex $entry 2] t90] $entry]
        } else {
            lappend far $entry
        }
    }
    set ordered [lmap pair [lsort -real -index 0 $near] {lindex $pair 1}]
    return [concat $ordered [lsort -real -decreasing -index 0 $far]]
}

# Limits broken at the first corner that breaks one, trying the corners
# where a 2T cell is weakest first.
proc ::bugram::size::Check {options tables candidate} {
    foreach corner {fs sf ff ss tt} {
        if {$corner ni [dict get $options -corners]} {
            continue
        }
        set reasons [Breaks $options $corner [evaluate $options $tables $corner $candidate]]
        if {[llength $reasons]} {
            return $reasons
        }
    }
    return {}
}

# True when a 0 could not be held for -tret at some corner even from 0 V,
# which no VNEG can mend.
proc ::bugram::size::Bound {options tables candidate} {
    lassign $candidate mw_w mw_l mr_w mr_l vneg c_metal
    set kit [dict get $options -kit]
    set shift [expr {[dict get $options -z] * [sigma_vt $kit [dict get $options -mw] $mw_w $mw_l]}]
    set vdd [dict get $options -vdd]
    foreach corner {fs sf ff ss tt} {
        if {$corner ni [dict get $options -corners]} {
            continue
        }
        set cell [Cell $options $tables $corner $mw_w $mw_l $mr_w $mr_l $vneg $c_metal]
        if {[catch {Travel $cell 0.0 [dict get $options -v0max] $vdd $vdd $shift} longest]} {
            return 0
        }
        if {$longest < [dict get $options -tret]} {
            return 1
        }
    }
    return 0
}

proc ::bugram::size::Full {options tables candidate} {
    set figures {}
    foreach corner [dict get $options -corners] {
        dict set figures $corner [evaluate $options $tables $corner $candidate 1]
    }
    return $figures
}

# Worst corner of each figure, of the nominal prediction and of the expected
# worst sample, each as a corner and its value.
proc ::bugram::size::Corners {figures} {
    variable senses
    set result {}
    dict for {name sense} $senses {
        set entry {}
        foreach kind {nominal worst} {
            set values {}
            set where {}
            dict for {corner values_of} $figures {
                if {![dict exists $values_of $name]} {
                    continue
                }
                set value [dict get $values_of $name]
                if {[llength $value] == 4 && [dict exists $value $kind]} {
                    set value [dict get $value $kind]
                } elseif {$kind eq "worst"} {
                    continue
                }
                lappend values $value
                lappend where $corner
            }
            if {[llength $values]} {
                set pick [worst $sense $values]
                foreach value $values corner $where {
                    if {$value == $pick} {
                        lappend entry $corner [Format $pick]
                        break
                    }
                }
            }
        }
        if {[llength $entry]} {
            dict set result $name $entry
        }
    }
    return $result
}

# Worst-corner figures of a result: the expected worst sample over corners.
proc ::bugram::size::Score {options figures} {
    set score {}
    foreach {name sense} {retention_us large sep_mv large tacc_ns small t90_ns small} {
        set values {}
        dict for {corner values_of} $figures {
            if {[dict exists $values_of $name worst]} {
                lappend values [dict get $values_of $name worst]
            }
        }
        dict set score $name [worst $sense $values]
    }
    return $score
}

proc ::bugram::size::Better {objective result best} {
    set score [dict get $result score]
    set other [dict get $best score]
    switch -- $objective {
        area {
            if {abs([dict get $result area] - [dict get $best area]) > 1e-9} {
                return [expr {[dict get $result area] < [dict get $best area]}]
            }
            return [expr {[dict get $score retention_us] > [dict get $other retention_us]}]
        }
        retention {
            return [expr {[dict get $score retention_us] > [dict get $other retention_us]}]
        }
        access {
            return [expr {[dict get $score tacc_ns] < [dict get $other tacc_ns]}]
        }
    }
}

# The bitcell area goal, as a list of reasons like Breaks.
proc ::bugram::size::Oversized {area} {
    variable limits
    if {$area > [dict get $limits area_um2]} {
        return [list "area [Format $area] um2 a bit"]
    }
    return {}
}

# The failures of a search as one line: how many sizes break each kind of
# limit, then every limit that the closest candidate breaks at every corner.
# The closest got furthest through the search (past the quick retention and
# t90 checks), then needs no metal capacitor, which the generator cannot
# draw, then breaks the fewest limits, then comes first in the order.
proc ::bugram::size::Closest {options tables failures longest unpredicted off_grid} {
    set counts {}
    foreach failure $failures {
        foreach kind [lsort -unique [lmap reason [lindex $failure 1] {lindex $reason 0}]] {
            dict incr counts $kind
        }
    }
    set summary {}
    dict for {kind count} $counts {
        lappend summary "$kind in $count"
    }
    if {[llength $failures]} {
        set text "none of [llength $failures] drawable sizes meets the limits ([join $summary {, }] of them)"
    } else {
        set text "no drawable size could be predicted"
    }
    set closest ""
    set rank ""
    foreach failure $failures {
        lassign $failure candidate reasons stage
        set metal [lindex $candidate 5]
        set here [list [lsearch {check quick bound area} $stage] [expr {$metal ne "any" && $metal > 0}] [llength $reasons]]
        if {$rank eq "" || [Before $here $rank]} {
            set closest $failure
            set rank $here
        }
    }
    if {$closest ne ""} {
        lassign $closest candidate reasons stage
        if {$stage in {check quick}} {
            if {![catch {Breaking $options $tables $candidate} every]} {
                set reasons $every
            }
        }
        append text "; the closest, [Describe $candidate], breaks [join $reasons {, }]"
    }
    if {$unpredicted} {
        lassign $off_grid candidate message
        append text "; $unpredicted left the table grid, first [Describe $candidate]: [string range $message [string length "tables: "] end]"
    }
    if {$longest > 0} {
        append text "; allowed: -tret up to [format %.3g [expr {$longest / 1e3}]]m, the longest worst-corner retention of a size that meets the others"
    }
    return $text
}

# True when one list of whole numbers comes before another in their order.
proc ::bugram::size::Before {one other} {
    foreach a $one b $other {
        if {$a != $b} {
            return [expr {$a < $b}]
        }
    }
    return 0
}

# Every limit that a candidate breaks, at every corner.
proc ::bugram::size::Breaking {options tables candidate} {
    set reasons {}
    set figures [Full $options $tables $candidate]
    foreach corner [dict get $options -corners] {
        lappend reasons {*}[Breaks $options $corner [dict get $figures $corner]]
    }
    return [lsort -unique $reasons]
}

proc ::bugram::size::Describe {candidate} {
    lassign $candidate mw_w mw_l mr_w mr_l vneg c_metal
    set text "MW $mw_w/$mw_l um, MR $mr_w/$mr_l um"
    if {$vneg ne "any"} {
        append text ", VNEG $vneg V"
    }
    if {$c_metal ne "any"} {
        append text ", metal $c_metal fF"
    }
    return $text
}

# OUTPUT
proc ::bugram::size::command_line {options} {
    set words [list bugram size]
    foreach option {-topo -mw -mr -vdd -rows -tret -objective -corners -samples -v1min -v0max -tsense} {
        set value [dict get $options $option]
        if {$option in {-tret -tsense}} {
            set value [Time $value]
        }
        if {$option eq "-corners"} {
            set value [join $value ,]
        }
        lappend words $option $value
    }
    return $words
}

proc ::bugram::size::Time {seconds} {
    foreach {unit scale} {"" 1 m 1e-3 u 1e-6 n 1e-9} {
        set value [expr {$seconds / $scale}]
        if {$value >= 1 - 1e-9} {
            return "[format %g $value]$unit"
        }
    }
    return "[format %g [expr {$seconds / 1e-12}]]p"
}

proc ::bugram::size::report {options result} {
    variable carried
    lassign [dict get $result candidate] mw_w mw_l mr_w mr_l vneg c_metal
    set figures [dict get $result figures]
    set samples [dict get $options -samples]
    set lines {}
    lappend lines "[command_line $options]"
    lappend lines "MW [dict get $options -mw] $mw_w/$mw_l um, MR [dict get $options -mr] $mr_w/$mr_l um, metal on SN $c_metal fF, VNEG $vneg V"
    lappend lines "V1_min [dict get $options -v1min] V, V0_max [dict get $options -v0max] V, sense time [format %g [expr {[dict get $options -tsense] * 1e9}]] ns, area [format %.3f [dict get $result area]] um2 a bit"
    lappend lines "each entry: nominal / expected worst of $samples samples ([format %.2f [dict get $result z]] sigma of Vt)"
    set header [format "%-14s %-12s" figure limit]
    foreach corner [dict get $options -corners] {
        append header [format " %-19s" $corner]
    }
    lappend lines $header
    foreach {name limit} [list retention_us ">= [Format [expr {[dict get $options -tret] * 1e6}]]" \
            t90_ns "<= 20 at ss" sep_mv ">= 200" margin1_mv ">= 0" margin0_mv ">= 0" \
            tacc_ns "<= 40 at ss" vclamp_mv "<= trip-[dict get $carried clamp_margin_mv]" iclamp_ua "" stress_v "<= 1.95" \
            zero_v "" one_v ""] {
        set line [format "%-14s %-12s" $name $limit]
        foreach corner [dict get $options -corners] {
            set value [dict get $figures $corner $name]
            if {[llength $value] == 4 && [dict exists $value nominal]} {
                set text "[Format [dict get $value nominal]] / [Format [dict get $value worst]]"
            } else {
                set text [Format $value]
            }
            append line [format " %-19s" $text]
        }
        lappend lines $line
    }
    set line [format "%-14s %-12s" trip_mv ""]
    foreach corner [dict get $options -corners] {
        append line [format " %-19s" [Format [expr {[Periphery $options $corner trip] * 1e3}]]]
    }
    lappend lines $line
    set line "tried [dict get $result tried] candidates; [dict get $result unpredicted] left the table grid and were not predicted"
    if {[dict exists $result off_grid] && [dict get $result off_grid] ne ""} {
        lassign [dict get $result off_grid] candidate message
        append line ", first [Describe $candidate]: [string range $message [string length "tables: "] end]"
    }
    lappend lines $line
    set metal [dict get $result metal]
    if {$metal ne ""} {
        lassign [dict get $metal candidate] a b c d e f
        lappend lines "with a metal capacitor on SN, which the tile generator does not draw: MW $a/$b MR $c/$d VNEG $e, $f fF, [format %.3f [dict get $metal area]] um2 a bit"
    }
    return "[join $lines \n]\n"
}

proc ::bugram::size::write {file options result} {
    variable carried
    lassign [dict get $result candidate] mw_w mw_l mr_w mr_l vneg c_metal
    set values [list topo 2T kit [dict get $options -kit] \
        mw [dict get $options -mw] mw_w $mw_w mw_l $mw_l \
        mr [dict get $options -mr] mr_w $mr_w mr_l $mr_l \
        vdd [dict get $options -vdd] vneg $vneg]
    dict set values t_write_ns [dict get $carried t_write_ns]
    dict set values wwl_edge_ns [dict get $carried wwl_edge_ns]
    dict set values v1_min [dict get $options -v1min]
    dict set values v0_max [dict get $options -v0max]
    dict set values t_sense_ns [format %g [expr {[dict get $options -tsense] * 1e9}]]
    dict set values t_window_ns [dict get $carried t_window_ns]
    dict set values t_hold_us [format %g [expr {[dict get $options -tret] * 1e6}]]
    dict set values rows [dict get $options -rows]
    foreach key {pre_w pre_l sense_p_w sense_p_l sense_n_w sense_n_l r_rwl_ohm clamp_margin_mv} {
        dict set values $key [dict get $carried $key]
    }
    set predicted [dict create samples [dict get $options -samples] area_um2 [format %.4f [dict get $result area]]]
    dict for {corner figures} [dict get $result figures] {
        set entry {}
        dict for {name value} $figures {
            if {[llength $value] == 4 && [dict exists $value nominal]} {
                dict set entry $name [list [Format [dict get $value nominal]] [Format [dict get $value worst]]]
            } else {
                dict set entry $name [Format $value]
            }
        }
        dict set predicted $corner $entry
    }
    dict set predicted worst [Corners [dict get $result figures]]
    set text "# Written by [command_line $options]\ndesign gc2t {\n"
    dict for {key value} $values {
        append text [format "    %-11s %s\n" $key $value]
    }
    append text "    predicted {\n"
    dict for {key value} $predicted {
        append text [format "        %-8s {%s}\n" $key $value]
    }
    append text "    }\n}\n"
    ::bugram::tables::Write $file.tmp $text
    # the benches read the file, so one that the design loader refuses is not written
    if {[catch {::bugram::design::load gc2t $file.tmp} message]} {
        file delete $file.tmp
        error "size: [string map [list $file.tmp $file] $message]"
    }
    file rename -force $file.tmp $file
}
