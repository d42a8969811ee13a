namespace eval ::bugram::compare {
    variable corners {tt ss ff sf fs}
    variable header "figure,corner,sample,value"

    # Prediction, bench figure and sense (large: a larger value is better)
    variable figures {
        zero_v       {retention.v0_release_v small}
        one_v        {retention.v1_release_v large}
        stress_v     {write.vstress_v        small}
        retention_us {retention.tret_us      large}
        t90_ns       {write.t90_ns           small}
        sep_mv       {read.sep_mv            large}
        tacc_ns      {read.access_ns         small}
        vclamp_mv    {read.vclamp_mv         small}
        iclamp_ua    {read.iclamp_ua         large}
        margin1_mv   {hold.margin1_mv        large}
        margin0_mv   {hold.margin0_mv        large}
    }

    # A gap beyond this factor either way is flagged
    variable factor 1.5
}

# OPTIONS
proc ::bugram::compare::run {args} {
    set block [::bugram::options::block compare $args]
    set options [::bugram::options::parse compare {-design "" -results ""} [lrange $args 1 end]]
    set design [dict get $options -design]
    if {$design eq ""} {
        set design [file join $::bugram::root designs $block.tcl]
    }
    set results [dict get $options -results]
    if {$results eq ""} {
        set results [file join $::bugram::root reports $block bench.csv]
    }
    puts -nonewline [report $block $design $results]
    return 0
}

# RATIO
# Predicted over simulated, where never stands for an infinite figure. Both
# zero or both never agree. A zero simulation gives an infinite ratio, and
# opposite signs a negative one, and both are flagged.
proc ::bugram::compare::ratio {predicted simulated} {
    set predicted [Number $predicted]
    set simulated [Number $simulated]
    if {($predicted == 0 && $simulated == 0) || ($predicted == Inf && $simulated == Inf)} {
        return 1.0
    }
    if {$simulated == 0} {
        return [expr {$predicted > 0 ? Inf : -Inf}]
    }
    return [expr {$predicted / $simulated}]
}

proc ::bugram::compare::flagged {ratio} {
    variable factor
    if {![string is double -strict $ratio]} {
        return 1
    }
    # a negative, infinite or NaN ratio falls outside the band
    return [expr {!($ratio >= 1.0 / $factor && $ratio <= $factor)}]
}

# WORST PICK
# The worst record {figure corner sample value}: the least value of a figure
# that must be large, the greatest of one that must be small. The first of
# equal values is kept. This pick is kept apart from size's own, so that a
# fault in size shows up here as a gap.
proc ::bugram::compare::pick {sense records} {
    if {$sense ni {large small}} {
        error "compare: unknown sense '$sense'; allowed: large, small"
    }
    if {![llength $records]} {
        error "compare: no records to pick the worst of"
    }
    foreach record $records {
        if {[llength $record] != 4 || ![is_value [lindex $record 3]]} {
            error "compare: record '$record' is not {figure corner sample value}"
        }
    }
    set worst [lindex $records 0]
    foreach record [lrange $records 1 end] {
        set value [Number [lindex $record 3]]
        set best [Number [lindex $worst 3]]
        if {($sense eq "large" && $value < $best) || ($sense eq "small" && $value > $best)} {
            set worst $record
        }
    }
    return $worst
}

# RESULTS
# Plain finite decimals only: string is double also takes NaN, Inf and hexadecimal.
proc ::bugram::compare::is_number {value} {
    if {![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) < Inf}]
}

# size writes never for an infinite figure or one above 1e12
proc ::bugram::compare::is_value {value} {
    return [expr {$value eq "never" || [is_number $value]}]
}

proc ::bugram::compare::Number {value} {
    if {$value eq "never"} {
        return Inf
    }
    return [expr {double($value)}]
}

# The bench call from the first line and every record {figure corner sample value}.
proc ::bugram::compare::read_results {file} {
    variable corners
    variable header
    if {![file isfile $file] || ![file readable $file]} {
        error "compare: no results file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text \n] \n]
    set first [lindex $lines 0]
    if {![string match "# Written by bugram bench*" $first]} {
        error "compare: results file $file: line 1 is '$first', not '# Written by bugram bench ...'"
    }
    if {[lindex $lines 1] ne $header} {
        error "compare: results file $file: line 2 is '[lindex $lines 1]', not the header '$header'"
    }

    set records {}
    set seen [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        set where "compare: results file $file: line $number '$line'"
        if {[llength $fields] != 4} {
            error "$where has [llength $fields] fields, not 4"
        }
        lassign $fields figure corner sample value
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*(\.[A-Za-z0-9_]+)*$} $figure]} {
            error "$where: figure '$figure' is not a name"
        }
        if {$corner ni $corners} {
            error "$where: unknown corner '$corner'; allowed: [join $corners {, }]"
        }
        if {$sample ne "nominal" && ![regexp {^[1-9][0-9]*$} $sample]} {
            error "$where: sample '$sample' is neither nominal nor a whole number from 1"
        }
        if {![is_value $value]} {
            error "$where: value '$value' is neither a finite number nor never"
        }
        if {[dict exists $seen $figure,$corner,$sample]} {
            error "$where repeats line [dict get $seen $figure,$corner,$sample]"
        }
        dict set seen $figure,$corner,$sample $number
        lappend records [list $figure $corner $sample $value]
    }
    regexp {^# Written by\s+(.*\S)} $first -> call
    return [dict create call $call records $records]
}

# PREDICTIONS
# The prediction of a figure at a corner as {nominal} or {nominal expected_worst}.
proc ::bugram::compare::Predicted {source predicted name corner} {
    set value [dict get $predicted $corner $name]
    set checks [lmap number $value {is_value $number}]
    if {[llength $value] ni {1 2} || 0 in $checks} {
        error "compare: $source predicts $name at $corner as '$value', not one or two values, each a number or never"
    }
    return $value
}

# The worst entry of a figure: {corner nominal} or {corner nominal corner expected_worst}.
proc ::bugram::compare::Worst {source predicted name size} {
    variable corners
    if {![dict exists $predicted worst]} {
        error "compare: $source has no worst entry in predicted; write it again with bugram size -write"
    }
    set entry [dict get $predicted worst]
    if {[catch {dict size $entry}] || ![dict exists $entry $name]} {
        error "compare: $source has no worst $name in predicted, and the results simulate it"
    }
    set value [dict get $entry $name]
    set shape [expr {$size == 2 ? "CORNER NOMINAL CORNER WORST" : "CORNER NOMINAL"}]
    set good [expr {[llength $value] == 2 * $size}]
    foreach {corner number} $value {
        if {$corner ni $corners || ![is_value $number]} {
            set good 0
        }
    }
    if {!$good} {
        error "compare: $source has worst $name '$value', not $shape"
    }
    return $value
}

# TABLE
# Four significant digits, written out from 1e-3 to 1e7
proc ::bugram::compare::Show {value} {
    if {$value eq "never"} {
        return never
    }
    set text [format %#.4g $value]
    if {[string match *e* $text] && abs($value) >= 1e-3 && abs($value) < 1e7} {
        return [format %.0f [format %.4g $value]]
    }
    return [string trimright $text .]
}

proc ::bugram::compare::Line {name bench kind predicted simulated ratio mark} {
    return [string trimright [format "%-13s %-23s %-13s %-15s %-28s %-8s %s" \
        $name $bench $kind $predicted $simulated $ratio $mark]]
}

# Every mapped figure that the records hold, by corner, worst corner and
# worst sample, then the corners and figures that only one side has, the
# count of flagged lines and those lines again.
proc ::bugram::compare::table {design records {source "the design"} {results "the results file"}} {
    variable figures
    variable corners
    variable factor
    if {![dict exists $design predicted]} {
        error "compare: $source holds no predicted figures; write it with bugram size -write"
    }
    set predicted [dict get $design predicted]
    foreach corner $corners {
        if {[dict exists $predicted $corner] && [catch {dict size [dict get $predicted $corner]}]} {
            error "compare: $source predicts '[dict get $predicted $corner]' at $corner, not a list of figures and values"
        }
    }

    # rows of {figure bench kind predicted simulated ratio}
    set rows {}
    set found 0
    set one_sided {}
    dict for {name mapping} $figures {
        lassign $mapping bench sense
        set nominal {}
        set samples {}
        foreach record $records {
            lassign $record figure corner sample
            if {$figure ne $bench} {
                continue
            }
            if {$sample eq "nominal"} {
                lappend nominal $record
            } else {
                lappend samples $record
            }
        }
        if {![llength $nominal] && ![llength $samples]} {
            continue
        }
        set found 1
        foreach record $samples {
            set corner [lindex $record 1]
            if {[lsearch -index 1 -exact $nominal $corner] < 0} {
                error "compare: $results holds samples of $bench at $corner but no nominal run"
            }
        }

        # corners on both sides, and those on one only
        set compared {}
        set unsimulated 0
        foreach corner $corners {
            set ran [expr {[lsearch -index 1 -exact $nominal $corner] >= 0}]
            if {$ran && [dict exists $predicted $corner $name]} {
                lappend compared $corner
            } elseif {$ran && [dict exists $predicted $corner]} {
                dict lappend one_sided "unpredicted $corner" $name
            } elseif {$ran} {
                dict lappend one_sided "absent $corner" $name
            } elseif {[dict exists $predicted $corner $name]} {
                dict lappend one_sided "unsimulated $corner" $name
                set unsimulated 1
            }
        }

        # nominal at each corner
        set size 0
        foreach corner $compared {
            set value [Predicted $source $predicted $name $corner]
            if {$size && [llength $value] != $size} {
                error "compare: $source predicts $name as a pair at some corners and as a number at others"
            }
            set size [llength $value]
            set simulated [lindex [lsearch -inline -index 1 -exact $nominal $corner] 3]
            lappend rows [list $name $bench $corner [Show [lindex $value 0]] [Show $simulated] \
                [ratio [lindex $value 0] $simulated]]
        }

        # size's worst corner stands for the corners it predicts, so it is set
        # beside the simulated worst only where the bench ran all of them, and
        # the simulated worst is picked over those corners alone
        if {$unsimulated || ![llength $compared]} {
            continue
        }
        set nominal [lmap record $nominal {
            expr {[lindex $record 1] in $compared ? $record : [continue]}
        }]
        set samples [lmap record $samples {
            expr {[lindex $record 1] in $compared ? $record : [continue]}
        }]

        # worst corner
        set worst [Worst $source $predicted $name $size]
        lassign $worst corner value
        lassign [pick $sense $nominal] - at - simulated
        lappend rows [list $name $bench "worst corner" "[Show $value] at $corner" \
            "[Show $simulated] at $at" [ratio $value $simulated]]

        # worst sample
        if {$size == 2 && [llength $samples]} {
            lassign [lrange $worst 2 3] corner value
            lassign [pick $sense $samples] - at sample simulated
            set count [llength [lsearch -all -index 1 -exact $samples $at]]
            lappend rows [list $name $bench "worst sample" "[Show $value] at $corner" \
                "[Show $simulated] at $at sample $sample of $count" [ratio $value $simulated]]
        }
    }
    if {!$found} {
        set names [lmap {name mapping} $figures {lindex $mapping 0}]
        error "compare: $results holds none of the figures compared: [join $names {, }]"
    }

    set lines [list [Line figure "bench figure" line predicted simulated ratio ""]]
    set marked {}
    foreach row $rows {
        set ratio [lindex $row 5]
        set mark [expr {[flagged $ratio] ? "flagged" : ""}]
        set line [Line {*}[lrange $row 0 4] [format %.3g $ratio] $mark]
        lappend lines $line
        if {$mark ne ""} {
            lappend marked $line
        }
    }

    # one side only
    set listed {}
    foreach corner $corners {
        foreach {kind wording} {
            absent      "simulated at %s, a corner not predicted: %s"
            unpredicted "simulated at %s but not predicted there: %s"
            unsimulated "predicted at %s but not simulated, so no worst lines: %s"
        } {
            if {[dict exists $one_sided "$kind $corner"]} {
                lappend listed [format $wording $corner [join [dict get $one_sided "$kind $corner"] {, }]]
            }
        }
    }
    if {[llength $listed]} {
        lappend lines "" {*}$listed
    }
    lappend lines "" "[llength $marked] of [llength $rows] lines flagged beyond a factor of $factor"
    lappend lines {*}$marked
    return "[join $lines \n]\n"
}

# Both files with the calls that wrote them, then the table. A design sized
# for other rows than the read column's is refused.
proc ::bugram::compare::report {block design_file results_file} {
    if {[catch {::bugram::design::load $block $design_file} design]} {
        error "compare: [string map {\n " "} $design]"
    }
    ::bugram::bench::column compare $design "design file [Relative $design_file]"
    set channel [open $design_file]
    set first [gets $channel]
    close $channel
    set call "no call in its first line"
    regexp {^#\s*(?:Written by\s+)?(.*\S)} $first -> call

    set results [read_results $results_file]
    set text [table $design [dict get $results records] "design file [Relative $design_file]" "results file [Relative $results_file]"]
    set header "$block: predicted in [Relative $design_file] ($call), simulated in [Relative $results_file] ([dict get $results call])"
    return "$header\n\n$text"
}

proc ::bugram::compare::Relative {file} {
    set root [file normalize $::bugram::root]
    set path [file normalize $file]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $file
}
