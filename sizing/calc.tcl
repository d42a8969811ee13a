source [file join [file dirname [file normalize [info script]]] figures.tcl]

set usage "usage: tclsh calc.tcl same|retention|t90|step|separation DIR ?role=RUN ...?"
if {[llength $argv] < 2} {
    fail $usage
}
set argv [lassign $argv mode dir]
set dir [file normalize $dir]
set build [file dirname [file dirname $dir]]
set runs {}
foreach word $argv {
    if {![regexp {^([a-z0-9_]+)=(\S+)$} $word -> role run]} {
        fail $usage
    }
    dict set runs $role [file join $build $run]
}

proc run {role} {
    if {![dict exists $::runs $role]} {
        fail "$::mode needs $role=RUN"
    }
    return [dict get $::runs $role]
}

# Interpolation is linear in V and, where both neighbours share a sign, in
# log |I|, because the currents change by decades over the sweep.
proc interpolate {file xs ys x {logarithmic 0}} {
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] - 1e-12 || $x > [lindex $xs $last] + 1e-12} {
        fail "$file: level $x V lies outside the table ([lindex $xs 0] V to [lindex $xs $last] V)"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    set fraction [expr {($x - $x0) / ($x1 - $x0)}]
    if {$logarithmic && $y0 * $y1 > 0} {
        set sign [expr {$y0 > 0 ? 1.0 : -1.0}]
        return [expr {$sign * exp(log(abs($y0)) + $fraction * (log(abs($y1)) - log(abs($y0))))}]
    }
    return [expr {$y0 + $fraction * ($y1 - $y0)}]
}

# Time for SN to move from one level to another, sum of C dV / I, with I the
# current that drives SN towards the end level. Returns inf where I stops.
proc charge_time {cfile cv cs ifile iv is from to} {
    set steps 400
    set direction [expr {$to > $from ? 1.0 : -1.0}]
    set width [expr {abs($to - $from) / $steps}]
    set total 0.0
    set previous ""
    for {set k 0} {$k <= $steps} {incr k} {
        set v [expr {$from + $direction * $k * $width}]
        set c [expr {[interpolate $cfile $cv $cs $v] * 1e-15}]
        set i [expr {$direction * [interpolate $ifile $iv $is $v 1]}]
        if {$i <= 0} {
            return inf
        }
        set value [expr {$c / $i}]
        if {$previous ne ""} {
            set total [expr {$total + 0.5 * ($previous + $value) * $width}]
        }
        set previous $value
    }
    return $total
}

proc capacitance {run} {
    set file [file join $run table.txt]
    set table [read_table $file]
    return [list $file [column $table v] [column $table c_sn]]
}

proc microseconds {seconds} {
    if {$seconds eq "inf"} {
        return inf
    }
    return [format %.4g [expr {$seconds * 1e6}]]
}

proc wire_param {name} {
    set file [file join $::build wire.spice]
    if {![file readable $file]} {
        fail "$file: no such file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param $name=(\\S+)$" $text -> value] || ![string is double -strict $value]} {
        fail "$file: no .param $name"
    }
    return $value
}

set figures {}
switch -- $mode {
    same {
        set first [read_figures [run first]]
        set second [read_figures [run second]]
        set largest 0.0
        dict for {name value} $first {
            if {![dict exists $second $name]} {
                fail "[run second]: no figure $name"
            }
            set other [dict get $second $name]
            set difference [expr {abs($value - $other) / max(abs($value), abs($other), 1e-30)}]
            if {$difference > 1e-5} {
                fail "$name is $value in [run first] and $other in [run second]"
            }
            set largest [expr {max($largest, $difference)}]
        }
        dict set figures figures_compared [dict size $first]
        dict set figures largest_relative_difference [format %.3g $largest]
    }
    retention {
        set design [design_values]
        set v0_max [dict get $design v0_max]
        set v1_min [dict get $design v1_min]
        lassign [capacitance [run csn]] cfile cv cs
        set zero [figure [run write0] vrel_v]
        set one [figure [run write1] vrel_v]

        # a 0 rises from its level after release to V0_max with WBL at VDD,
        # a 1 falls from its level after release to V1_min with WBL at VSS
        foreach {data from to} [list 0 $zero $v0_max 1 $one $v1_min] {
            set file [file join [run [expr {$data ? "one" : "zero"}]] table.txt]
            set table [read_table $file]
            set t [charge_time $cfile $cv $cs $file [column $table v-sweep] [column $table isn] $from $to]
            dict set figures tret_${data}_us [microseconds $t]

            set file [file join [run [expr {$data ? "one_mc" : "zero_mc"}]] table.txt]
            set table [read_table $file]
            set worst inf
            set reaching 0
            foreach name [lrange [lindex $table 0] 1 end] {
                set t [charge_time $cfile $cv $cs $file [column $table v-sweep] [column $table $name] $from $to]
                if {$t ne "inf"} {
                    incr reaching
                    if {$worst eq "inf" || $t < $worst} {
                        set worst $t
                    }
                }
            }
            dict set figures tret_${data}_us_worst [microseconds $worst]
            dict set figures samples_${data}_reaching_bound $reaching
        }
    }
    t90 {
        lassign [capacitance [run csn]] cfile cv cs
        set start [figure [run write] vstart_v]
        set final [figure [run write] vfinal_v]
        set file [file join [run ion] table.txt]
        set table [read_table $file]
        set is {}
        foreach i [column $table iout] {
            lappend is [expr {-$i}]
        }
        set v90 [expr {$final + 0.1 * ($start - $final)}]
        set t [charge_time $cfile $cv $cs $file [column $table v-sweep] $is $start $v90]
        if {$t eq "inf"} {
            fail "$file: MW stops conducting between $start V and $v90 V"
        }
        dict set figures t90_ns [format %.4g [expr {$t * 1e9}]]
        dict set figures t90_ns_transient [figure [run write] t90_ns]
    }
    step {
        set design [design_values]
        set swing [expr {[dict get $design vdd] - [dict get $design vneg]}]
        set c_wwl [expr {[wire_param c_wwl] * 1e15}]
        foreach {level data} {100 0 1150 1} {
            set cgd [figure [run cgd] cgd_mw_ff_at_${level}mv]
            set csn [figure [run csn] c_sn_ff_at_${level}mv]
            dict set figures step_${data}_v [format %.4g [expr {($cgd + $c_wwl) * $swing / $csn}]]
            dict set figures step_${data}_v_transient [figure [run write$data] step_v]
        }
    }
    separation {
        set one [read_figures [run one]]
        set zero [read_figures [run zero]]
        foreach {time name} {sense sep_mv 5ns sep_mv_at_5ns 15ns sep_mv_at_15ns 20ns sep_mv_at_20ns} {
            if {[dict exists $one rbl_v_at_$time]} {
                set high [dict get $one rbl_v_at_$time]
                set low [dict get $zero rbl_v_at_$time]
            } elseif {[dict exists $one rbl_v_at_${time}_max]} {
                set high [dict get $one rbl_v_at_${time}_max]
                set low [dict get $zero rbl_v_at_${time}_min]
            } else {
                continue
            }
            dict set figures $name [format %.1f [expr {($low - $high) * 1e3}]]
        }
        if {[dict exists $one rbl_v_at_end]} {
            dict set figures vclamp_mv [format %.1f [expr {[dict get $one rbl_v_at_end] * 1e3}]]
            dict set figures iclamp_ua [dict get $one icell_ua_at_end]
        }
    }
    default {
        fail $usage
    }
}

file mkdir $dir
write_figures $dir $figures
