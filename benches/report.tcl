package require Tcl 8.6
package require json

# File reading and the number test are shared with the crosscheck of the sizing decks.
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing crosscheck.tcl]

namespace eval ::report {
    variable root $::crosscheck::root
    variable run [file join $root build signoff gc2t]
    variable out [file join $root reports gc2t signoff.md]
    variable order {tt ss ff sf fs}
    variable hot 85                 ;# temperature of the retention_85c runs
    variable retention {tret_us tret0_us tret1_us lower_bound v0_release_v v0_after_partner_v}
    variable write {t90_ns t90_0_ns t90_1_ns v0_short_v v1_short_v vstress_v}
    variable hold {v0_release_v v1_release_v v0_col0_v v0_col2_v v1_col1_v v1_col3_v v0_max_v v1_min_v
        rbl_read1_v rbl_read0_v reads_seen margin1_mv margin0_mv steps}
    variable hold_read {errors v1_held_v v0_held_v rbl0_sense_v rbl1_sense_v rbl2_sense_v rbl3_sense_v
        dout0_sense_v dout1_sense_v dout2_sense_v dout3_sense_v}
    variable read {sep_mv vclamp_mv rwl0_read_mv rbl0_zeros_low_v iclamp_ua sn1_read_v errors}

    # Read figures shown with the sample that sets them
    variable picks {sep_mv least vclamp_mv highest rwl0_read_mv highest rbl0_zeros_low_v least}

    variable counts {reads_seen steps errors}

    # The read bench prints its DOUT levels at the sense time and again at
    # the end of the read window, under the same names.
    variable repeated {dout1_ones_v dout0_ones_v dout1_zeros_v dout0_zeros_v}
}

# Temperature and sample count of a section's runs, in one sentence.
proc ::report::samples_sentence {temperature counts} {
    set sentence "The nominal runs and the mismatch samples are at $temperature C."
    if {[llength $counts] == 1} {
        append sentence " Each corner has $counts samples."
    } else {
        append sentence " The corners have [lindex $counts 0] to [lindex $counts end] samples."
    }
    return $sentence
}

proc ::report::relative {file} {
    return [::crosscheck::relative $file]
}

# NUMBERS

# Four significant digits. Values from 1e4 to 1e7 are written out in full
# rather than as 1.614e+04, since retention in us lands there.
proc ::report::show {value} {
    set text [format %#.4g $value]
    if {[string match *e* $text] && abs($value) >= 1e-3 && abs($value) < 1e7} {
        return [format %.0f [format %.4g $value]]
    }
    return [string trimright $text .]
}

proc ::report::show_figure {name value} {
    variable counts
    if {$name in $counts} {
        return [format %.0f $value]
    }
    return [show $value]
}

# RUN.LOG

# Every line "name = value" of a log as name -> {value line}. A meas line
# may follow its value with "at= TIME" or the like, which is dropped. Only
# the names in repeated may be printed again with another value, and their
# first value is kept.
proc ::report::log_figures {file {repeated {}}} {
    set text [::crosscheck::read_text $file]
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$} $line -> name rest]} {
            continue
        }
        if {![regexp -nocase {^(\S+)(\s+[a-z]+=.*)?$} $rest -> value] || ![::crosscheck::is_number $value]} {
            error "[relative $file]:$number: $name is '$rest', not a number"
        }
        if {[dict exists $figures $name] && $name in $repeated} {
            continue
        }
        if {[dict exists $figures $name] && [lindex [dict get $figures $name] 0] != $value} {
            error "[relative $file]:$number: $name is printed again, as $value after [lindex [dict get $figures $name] 0]"
        }
        dict set figures $name [list $value $number]
    }
    return $figures
}

# ngspice's "Doing analysis at TEMP = 27.000000" lines, which must agree.
proc ::report::log_temperature {file} {
    set found [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} [::crosscheck::read_text $file]]
    set values [lsort -unique -real [lmap {- value} $found {set value}]]
    if {![llength $values]} {
        error "[relative $file]: no line 'Doing analysis at TEMP'"
    }
    if {[llength $values] > 1} {
        error "[relative $file]: analyses at TEMP [join $values { and }]"
    }
    return [format %g [lindex $values 0]]
}

# The named figures of one run folder, with the folder's temperature under
# "temp", and those of optional that the log prints.
proc ::report::run_figures {folder names {optional {}} {repeated {}}} {
    variable counts
    if {![file isdirectory $folder]} {
        error "[relative $folder]: no such run folder"
    }
    set log [file join $folder run.log]
    set figures [log_figures $log $repeated]
    set result [dict create temp [log_temperature $log]]
    foreach name [concat $names $optional] {
        if {[dict exists $figures $name]} {
            dict set result $name [lindex [dict get $figures $name] 0]
        } elseif {$name in $names} {
            error "[relative $log]: no figure $name"
        }
    }
    if {[dict exists $result lower_bound] && [dict get $result lower_bound] ni {0 1}} {
        error "[relative $log]:[lindex [dict get $figures lower_bound] 1]: lower_bound is [dict get $result lower_bound], neither 0 nor 1"
    }
    foreach name $counts {
        if {[dict exists $result $name]} {
            set value [dict get $result $name]
            if {$value < 0 || $value != floor($value)} {
                error "[relative $log]:[lindex [dict get $figures $name] 1]: $name is $value, not a count"
            }
        }
    }
    return $result
}

# RUN FOLDERS

# The runs of one bench as corner -> {nominal FOLDER samples {N FOLDER ...}
# hot FOLDER}. Folders of any other name fail, so that no run goes unreported.
proc ::report::runs {spec bench corners kinds} {
    variable hot
    set folder [file join $spec $bench]
    set runs [dict create]
    foreach path [lsort [glob -nocomplain -types d -directory $folder *]] {
        set name [file tail $path]
        set found 0
        foreach corner $corners {
            if {$name eq $corner && "nominal" in $kinds} {
                dict set runs $corner nominal $path
            } elseif {[regexp "^${corner}_sample_(\[0-9\]+)\$" $name -> sample]
                    && ("samples" in $kinds || "some samples" in $kinds)} {
                dict set runs $corner samples [scan $sample %d] $path
            } elseif {$name eq "${corner}_temp_$hot" && "hot" in $kinds} {
                dict set runs $corner hot $path
            } else {
                continue
            }
            set found 1
            break
        }
        if {!$found} {
            error "[relative $path]: not a run this report shows"
        }
    }
    foreach corner $corners {
        if {![dict exists $runs $corner]} {
            error "[relative $folder]: no run at $corner"
        }
        foreach kind $kinds {
            if {$kind eq "some samples"} {
                continue
            }
            if {![dict exists $runs $corner $kind]} {
                set missing [dict get [list nominal {} samples _sample_1 hot _temp_$hot] $kind]
                error "[relative [file join $folder $corner$missing]]: no such run folder"
            }
        }
    }
    return $runs
}

# REPORT.JSON

proc ::report::field {file data args} {
    foreach key $args {
        if {[catch {dict exists $data $key} found] || !$found} {
            error "[relative $file]: no [join $args .]"
        }
        set data [dict get $data $key]
    }
    return $data
}

proc ::report::read_json {file} {
    set text [::crosscheck::read_text $file]

    # json::json2dict ignores text after the first value, and json::validate
    # checks only the tokens, so both run and exactly one value must come out.
    if {![json::validate $text] || [catch {json::many-json2dict $text} values] || [llength $values] != 1} {
        error "[relative $file]: not valid JSON"
    }
    set data [lindex $values 0]
    if {[catch {dict size $data}]} {
        error "[relative $file]: not a JSON object"
    }
    return $data
}

# The corners of the run in the order tt, ss, ff, sf, fs, from the spec
# check's corners item.
proc ::report::corners {file items} {
    variable order
    foreach item $items {
        if {[field $file $item name] ne "corners"} {
            continue
        }
        set text [field $file $item text]
        if {[field $file $item status] ne "pass"} {
            error "[relative $file]: the corners item failed, '$text'"
        }
        set corners [split $text ,]
        set corners [lmap corner $corners {string trim $corner}]
        foreach corner $corners {
            if {![regexp {^\w+$} $corner]} {
                error "[relative $file]: the corners item reads '$text', not a list of corners"
            }
        }
        set known [lmap corner $order {expr {$corner in $corners ? $corner : [continue]}}]
        return [concat $known [lmap corner $corners {expr {$corner in $order ? [continue] : $corner}}]]
    }
    error "[relative $file]: no corners item in checks.spec"
}

# SPEC TABLE

# Rows of spec/table.md, each a list of its eight cells.
proc ::report::table_rows {file} {
    set lines [split [string trim [::crosscheck::read_text $file]] \n]
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if {[lindex $lines 0] ne $header} {
        error "[relative $file]:1: header is not '$header'"
    }
    if {![regexp {^(\|---)+\|$} [lindex $lines 1]]} {
        error "[relative $file]:2: no line of --- under the header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [split [string map {\\| \x01} $line] |]
        if {[llength $cells] != 10 || [lindex $cells 0] ne "" || [lindex $cells end] ne ""} {
            error "[relative $file]:$number: not a row of eight cells"
        }
        lappend rows [lmap cell [lrange $cells 1 end-1] {string map {\x01 |} [string trim $cell]}]
    }
    return $rows
}

# The rows as judged: {name limit worst where status reason}. table.md gives
# no row names, so they come from report.json, binding rows from the spec
# items and stretch rows from the notes, both in the order of the table.
# Each worst of the table must match the figure of its row in report.json.
proc ::report::spec {folder data} {
    set file [file join $folder report.json]
    set spec [field $file $data checks spec]
    set binding {}
    foreach item [field $file $spec items] {
        set name [field $file $item name]
        if {$name ne "corners" && [string first / $name] < 0} {
            lappend binding $name [field $file $item text]
        }
    }
    set stretch {}
    foreach note [field $file $spec notes] {
        if {[regexp {^stretch row (\S+), [^:]*: (.*)$} $note -> name text]} {
            lappend stretch $name $text
        }
    }
    set figures [field $file $data figures]

    set table [file join $folder spec table.md]
    set rows {}
    foreach cells [table_rows $table] {
        lassign $cells - limit worst unit where - - status
        if {[string match {* (stretch)} $status]} {
            set stretch [lassign $stretch name text]
        } else {
            set binding [lassign $binding name text]
        }
        if {$name eq ""} {
            error "[relative $table]: more rows than report.json names"
        }
        set value ""
        foreach key [list spec.$name spec.$name.schematic] {
            if {[dict exists $figures $key]} {
                set value [dict get $figures $key]
            }
        }
        if {$worst eq "" && $value eq "" && [string match {not measured*} $status]} {
            lappend rows [list $name [string trim "$limit $unit"] none none $status $text]
            continue
        }
        if {![::crosscheck::is_number $value] || [format %.5g $value] ne $worst} {
            error "[relative $table]: row $name has worst '$worst' but report.json gives '$value'"
        }
        lappend rows [list $name [string trim "$limit $unit"] [string trim "[show $value] $unit"] $where $status ""]
    }
    if {[llength $binding] || [llength $stretch]} {
        error "[relative $table]: no row for [lindex [concat $binding $stretch] 0] of report.json"
    }
    return $rows
}

# GIT

# The report itself is left out of the status, because writing it again
# would otherwise mark the tree as changed.
proc ::report::commit {out} {
    variable root
    set exclude {}
    set path [relative $out]
    if {[file pathtype $path] eq "relative"} {
        set exclude [list ":(exclude)$path"]
    }
    if {[catch {
        set head [exec -ignorestderr git -C $root rev-parse --short HEAD]
        set changes [exec -ignorestderr git -C $root status --porcelain --untracked-files=no -- . {*}$exclude]
    } message]} {
        error "git: [lindex [split $message \n] 0]"
    }
    if {[string trim $changes] ne ""} {
        return "$head with uncommitted changes"
    }
    return $head
}

# MARKDOWN

proc ::report::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        foreach cell $row {
            if {$cell eq ""} {
                error "an empty cell in the row '[join $row { | }]'"
            }
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# {value corner} of the least (or greatest) figure over the corners, the
# first corner winning a tie.
proc ::report::extreme {which figures corners name} {
    set best {}
    foreach corner $corners {
        set value [dict get $figures $corner $name]
        if {![llength $best]
            || ($which eq "least" && $value < [lindex $best 0])
            || ($which eq "greatest" && $value > [lindex $best 0])} {
            set best [list $value $corner]
        }
    }
    return $best
}

proc ::report::bound {text flag} {
    return [expr {$flag ? "$text (lower bound)" : $text}]
}

# RETENTION

# The nominal run, the sample with the least tret_us (the lowest sample
# number on a tie) and the 85 C run of every corner.
proc ::report::retention {spec corners} {
    variable retention
    variable hot
    set runs [runs $spec retention $corners {nominal samples hot}]
    set result [dict create]
    set temperature ""
    foreach corner $corners {
        set folder [dict get $runs $corner nominal]
        set nominal [run_figures $folder $retention]
        set deck [file join $folder run.sp]
        set span [::crosscheck::param [dict create folder $folder \
            params [::crosscheck::params $deck [::crosscheck::read_text $deck]]] span]
        dict set nominal span_us [expr {$span * 1e6}]
        set temps [list [dict get $nominal temp] [relative [file join $folder run.log]]]

        set least {}
        set low ""
        set high ""
        set samples [dict get $runs $corner samples]
        foreach sample [lsort -integer [dict keys $samples]] {
            set figures [run_figures [dict get $samples $sample] {tret_us lower_bound v0_after_partner_v}]
            lappend temps [dict get $figures temp] [relative [file join [dict get $samples $sample] run.log]]
            set start [dict get $figures v0_after_partner_v]
            if {$low eq "" || $start < $low} {
                set low $start
            }
            if {$high eq "" || $start > $high} {
                set high $start
            }
            if {![llength $least] || [dict get $figures tret_us] < [lindex $least 0]} {
                set least [list [dict get $figures tret_us] $sample [dict get $figures lower_bound]]
            }
        }

        foreach {temp log} $temps {
            if {$temperature eq ""} {
                set temperature $temp
            } elseif {$temp != $temperature} {
                error "$log: analysis at TEMP $temp, the other runs at $temperature"
            }
        }
        set folder [dict get $runs $corner hot]
        set heated [run_figures $folder {tret_us lower_bound}]
        if {[dict get $heated temp] != $hot} {
            error "[relative [file join $folder run.log]]: analysis at TEMP [dict get $heated temp], not $hot"
        }
        dict set result $corner [dict create nominal $nominal least $least count [dict size $samples] \
            low $low high $high hot $heated]
    }
    return [list $temperature $result]
}

proc ::report::retention_section {spec corners} {
    variable hot
    lassign [retention $spec $corners] temperature result
    set rows {}
    set bounded 0
    set counts {}
    foreach corner $corners {
        set nominal [dict get $result $corner nominal]
        set span [dict get $nominal span_us]
        set row [list $corner [bound [show [dict get $nominal tret_us]] [dict get $nominal lower_bound]]]
        foreach name {tret0_us tret1_us} {
            set value [dict get $nominal $name]
            set flag [expr {abs($value - $span) <= 1e-6 * $span}]
            lappend row [bound [show $value] $flag]
        }
        lappend row [show [dict get $nominal v0_release_v]] [show [dict get $nominal v0_after_partner_v]]
        lassign [dict get $result $corner least] value sample flag
        lappend row [expr {$flag ? "[show $value] (sample $sample, lower bound)" : "[show $value] (sample $sample)"}]
        lappend row "[show [dict get $result $corner low]] to [show [dict get $result $corner high]]"
        set heated [dict get $result $corner hot]
        lappend row [bound [show [dict get $heated tret_us]] [dict get $heated lower_bound]]
        if {[string match {*(lower bound)*} $row]} {
            set bounded 1
        }
        lappend counts [dict get $result $corner count]
        lappend rows $row
    }
    set counts [lsort -integer -unique $counts]

    set lines [list "## Retention" "" [table [list Corner "tret_us at $temperature C" tret0_us tret1_us \
        v0_release_v v0_after_partner_v "least tret_us of the samples" "v0_after_partner_v of the samples" \
        "tret_us at $hot C"] $rows] ""]
    lappend lines [samples_sentence $temperature $counts]
    if {$bounded} {
        lappend lines "" "A time marked (lower bound) is the span that the bench simulated, because the level did not leave its bound within it."
    }

    set least_nominal [extreme least [dict map {corner info} $result {dict get $info nominal}] $corners tret_us]
    set least_hot [extreme least [dict map {corner info} $result {dict get $info hot}] $corners tret_us]
    set least_sample {}
    foreach corner $corners {
        lassign [dict get $result $corner least] value sample
        if {![llength $least_sample] || $value < [lindex $least_sample 0]} {
            set least_sample [list $value "$corner sample $sample"]
        }
    }
    lappend lines "" "The least nominal tret_us is [show [lindex $least_nominal 0]] us at [lindex $least_nominal 1],\
the least of the samples is [show [lindex $least_sample 0]] us at [lindex $least_sample 1],\
and the least at $hot C is [show [lindex $least_hot 0]] us at [lindex $least_hot 1]."
    return [join $lines \n]
}

# WRITE AND HOLD

# The hold bench must print no figure that its tables leave out, so that a
# new figure of the bench cannot go unreported.
proc ::report::nominal_figures {spec bench corners names} {
    set kinds nominal
    if {$bench eq "hold"} {
        lappend kinds "some samples"
    }
    set runs [runs $spec $bench $corners $kinds]
    set result [dict create]
    foreach corner $corners {
        set folder [dict get $runs $corner nominal]
        dict set result $corner [run_figures $folder $names]
        if {$bench eq "hold"} {
            set log [file join $folder run.log]
            set printed [log_figures $log]
            dict for {name found} $printed {
                if {$name ni $names} {
                    error "[relative $log]:[lindex $found 1]: figure $name has no column in the hold tables"
                }
            }
            lassign [dict get $printed errors] count line
            if {$count > 4} {
                error "[relative $log]:$line: errors is $count, more than the four columns of row 0"
            }
        }
    }
    return $result
}

proc ::report::write_section {spec corners} {
    variable write
    set figures [nominal_figures $spec write $corners $write]
    set rows [lmap corner $corners {
        list $corner {*}[lmap name $write {show [dict get $figures $corner $name]}]
    }]
    lassign [extreme greatest $figures $corners t90_ns] t90 t90_corner
    lassign [extreme greatest $figures $corners vstress_v] stress stress_corner
    return [join [list "## Write" "" [table [list Corner {*}$write] $rows] "" \
        "The greatest t90_ns is [show $t90] ns at $t90_corner, and the greatest vstress_v is [show $stress] V at $stress_corner."] \n]
}

# margin1_mv of every hold sample at one corner, by sample number.
proc ::report::hold_samples {spec corner} {
    set samples [dict create]
    foreach path [glob -nocomplain -types d -directory [file join $spec hold] ${corner}_sample_*] {
        regexp {_sample_([0-9]+)$} $path -> sample
        set figures [run_figures $path margin1_mv]
        dict set samples [scan $sample %d] [dict get $figures margin1_mv]
    }
    return $samples
}

proc ::report::hold_section {spec corners} {
    variable hold
    variable hold_read
    set figures [nominal_figures $spec hold $corners [concat $hold $hold_read]]
    set rows [lmap corner $corners {
        list $corner {*}[lmap name $hold {show_figure $name [dict get $figures $corner $name]}]
    }]
    lassign [extreme least $figures $corners margin1_mv] one one_corner
    lassign [extreme least $figures $corners margin0_mv] zero zero_corner
    set lines [list "## Hold" "" [table [list Corner {*}$hold] $rows] "" \
        "The least margin1_mv is [show $one] mV at $one_corner, and the least margin0_mv is [show $zero] mV at $zero_corner."]

    # Samples of margin1_mv, at the corners that have them
    set rows {}
    foreach corner $corners {
        set samples [hold_samples $spec $corner]
        if {![dict size $samples]} {
            continue
        }
        set least {}
        set below 0
        foreach sample [lsort -integer [dict keys $samples]] {
            set value [dict get $samples $sample]
            if {![llength $least] || $value < [lindex $least 0]} {
                set least [list $value $sample]
            }
            if {$value < 0} {
                incr below
            }
        }
        lappend rows [list $corner [dict size $samples] [with_sample {*}$least] $below]
    }
    if {[llength $rows]} {
        lappend lines "" "### margin1_mv of the samples" "" \
            [table {Corner samples "least margin1_mv" "samples below 0"} $rows]
    }

    # Read of row 0
    set rows [lmap corner $corners {
        list $corner {*}[lmap name $hold_read {show_figure $name [dict get $figures $corner $name]}]
    }]
    set failed {}
    foreach corner $corners {
        set count [format %.0f [dict get $figures $corner errors]]
        if {$count == 1} {
            lappend failed "1 column at $corner"
        } elseif {$count > 1} {
            lappend failed "$count columns at $corner"
        }
    }
    if {![llength $failed]} {
        set sentence "After the hold, row 0 reads without errors at every corner."
    } else {
        if {[llength $failed] > 1} {
            set failed [list "[join [lrange $failed 0 end-1] {, }] and [lindex $failed end]"]
        }
        set sentence "After the hold, DOUT of row 0 lies on the wrong side of VDD/2 at the sense time in [lindex $failed 0]."
    }
    lappend lines "" "### Read of row 0 after the hold" "" [table [list Corner {*}$hold_read] $rows] "" $sentence
    return [join $lines \n]
}

# READ

# The nominal run and the samples of every corner. Over the samples: every
# figure of picks with its sample (the lowest sample number on a tie), the
# ranges of iclamp_ua and sn1_read_v, the sum of errors and the slowest
# access_ns. The bench prints no access_ns when DOUT of a weak 1 never rose,
# and such a sample is the slowest. It must then also count errors, since
# that DOUT stayed low at both checks.
proc ::report::read_runs {spec corners} {
    variable read
    variable repeated
    variable picks
    set runs [runs $spec read $corners {nominal samples}]
    set result [dict create]
    set temperature ""
    foreach corner $corners {
        set folder [dict get $runs $corner nominal]
        set nominal [run_figures $folder {sep_mv errors} {} $repeated]
        set temps [list [dict get $nominal temp] [relative [file join $folder run.log]]]

        set best [dict create]
        set slowest {}
        set iclamp {}
        set sn1 {}
        set errors 0
        set samples [dict get $runs $corner samples]
        foreach sample [lsort -integer [dict keys $samples]] {
            set folder [dict get $samples $sample]
            set figures [run_figures $folder $read access_ns $repeated]
            lappend temps [dict get $figures temp] [relative [file join $folder run.log]]
            foreach {name which} $picks {
                set value [dict get $figures $name]
                if {![dict exists $best $name] || [beats $which $value [lindex [dict get $best $name] 0]]} {
                    dict set best $name [list $value $sample]
                }
            }
            lappend iclamp [dict get $figures iclamp_ua]
            lappend sn1 [dict get $figures sn1_read_v]
            incr errors [expr {int([dict get $figures errors])}]

            if {![dict exists $figures access_ns]} {
                if {[dict get $figures errors] == 0} {
                    error "[relative [file join $folder run.log]]: no figure access_ns, and no errors"
                }
                if {[lindex $slowest 0] ne "never"} {
                    set slowest [list never $sample]
                }
                continue
            }
            set value [dict get $figures access_ns]
            if {![llength $slowest] || ([lindex $slowest 0] ne "never" && $value > [lindex $slowest 0])} {
                set slowest [list $value $sample]
            }
        }

        foreach {temp log} $temps {
            if {$temperature eq ""} {
                set temperature $temp
            } elseif {$temp != $temperature} {
                error "$log: analysis at TEMP $temp, the other runs at $temperature"
            }
        }
        set iclamp [lsort -real $iclamp]
        set sn1 [lsort -real $sn1]
        dict set result $corner [dict create nominal $nominal count [dict size $samples] best $best \
            slowest $slowest errors $errors \
            iclamp [list [lindex $iclamp 0] [lindex $iclamp end]] sn1 [list [lindex $sn1 0] [lindex $sn1 end]]]
    }
    return [list $temperature $result]
}

proc ::report::beats {which value best} {
    return [expr {$which eq "least" ? $value < $best : $value > $best}]
}

proc ::report::with_sample {value sample} {
    return "[show $value] (sample $sample)"
}

proc ::report::read_section {spec corners} {
    variable picks
    lassign [read_runs $spec $corners] temperature result
    set rows {}
    set counts {}
    set never 0
    set best [dict create]
    set slowest {}
    set errors 0
    foreach corner $corners {
        set info [dict get $result $corner]
        set nominal [dict get $info nominal]
        set row [list $corner [show [dict get $nominal sep_mv]] [show_figure errors [dict get $nominal errors]]]
        foreach {name which} $picks {
            lassign [dict get $info best $name] value sample
            lappend row [with_sample $value $sample]
            if {![dict exists $best $name] || [beats $which $value [lindex [dict get $best $name] 0]]} {
                dict set best $name [list $value "$corner sample $sample"]
            }
        }
        lassign [dict get $info slowest] access access_sample
        if {$access eq "never"} {
            set access_text "never (sample $access_sample)"
            set never 1
        } else {
            set access_text [with_sample $access $access_sample]
        }
        lappend row "[show [lindex [dict get $info iclamp] 0]] to [show [lindex [dict get $info iclamp] 1]]" \
            "[show [lindex [dict get $info sn1] 0]] to [show [lindex [dict get $info sn1] 1]]" \
            [dict get $info errors] $access_text
        lappend rows $row
        lappend counts [dict get $info count]

        if {![llength $slowest] || ([lindex $slowest 0] ne "never"
                && ($access eq "never" || $access > [lindex $slowest 0]))} {
            set slowest [list $access "$corner sample $access_sample"]
        }
        incr errors [dict get $info errors]
    }
    set counts [lsort -integer -unique $counts]

    set header [list Corner sep_mv errors]
    foreach {name which} $picks {
        lappend header "$which $name of the samples"
    }
    lappend header "iclamp_ua of the samples" "sn1_read_v of the samples" "errors of the samples" \
        "slowest access_ns of the samples"
    set lines [list "## Read" "" [table $header $rows] ""]
    lappend lines [samples_sentence $temperature $counts]
    if {$never} {
        lappend lines "" "A sample marked never has a weak 1 whose DOUT stayed below VDD/2 for the whole read window, so the bench printed no access time for it."
    }
    if {[lindex $slowest 0] eq "never"} {
        set access "DOUT of a weak 1 never rose at [lindex $slowest 1]"
    } else {
        set access "the slowest access_ns is [show [lindex $slowest 0]] ns at [lindex $slowest 1]"
    }
    set picked [dict map {name pick} $best {
        lassign $pick value where
        string cat [show $value] " " [expr {[string match *_mv $name] ? "mV" : "V"}] " at " $where
    }]
    lappend lines "" "The least sep_mv of the samples is [dict get $picked sep_mv],\
the highest vclamp_mv is [dict get $picked vclamp_mv], $access,\
and the samples count $errors errors in all.\
The highest rwl0_read_mv of the samples is [dict get $picked rwl0_read_mv],\
and the least rbl0_zeros_low_v is [dict get $picked rbl0_zeros_low_v]."
    return [join $lines \n]
}

# REPORT

proc ::report::report {folder out} {
    set folder [file normalize $folder]
    if {![file isdirectory $folder]} {
        error "[relative $folder]: no such run folder"
    }
    set file [file join $folder report.json]
    set data [read_json $file]
    if {[field $file $data name] ne "gc2t"} {
        error "[relative $file]: a run of [field $file $data name], not gc2t"
    }
    set version [field $file $data version]
    set verdict [field $file $data verdict]
    set corners [corners $file [field $file $data checks spec items]]
    set spec [file join $folder spec]

    set rows [spec $folder $data]
    set specification [list "## Specification" "" [table {Row Limit Worst Where Status} \
        [lmap row $rows {lrange $row 0 4}]]]
    foreach row $rows {
        lassign $row name - - - status reason
        if {$reason ne ""} {
            lappend specification "" "$name was $status: $reason."
        }
    }
    set retention [retention_section $spec $corners]
    set write [write_section $spec $corners]
    set hold [hold_section $spec $corners]
    set read [read_section $spec $corners]

    set text [join [list \
        "Generated by `tclsh benches/report.tcl` (`make report`) from the signoff run of gc2t. Do not edit it by hand." \
        "" "# gc2t bench figures" "" \
        "The figures come from `signoff run signoff/gc2t.toml` with signoff $version, whose verdict was $verdict.\
The working tree was at commit [commit $out] when this report was written." \
        "" [join $specification \n] "" $retention "" $write "" $hold "" $read] \n]\n

    file mkdir [file dirname $out]
    ::crosscheck::write_text $out.new $text
    file rename -force $out.new $out
}

proc ::report::main {arguments} {
    variable run
    variable out
    set usage "usage: report.tcl ?RUN_FOLDER? ?-out FILE?"
    set folder $run
    set file $out
    set given 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-out"} {
            if {![llength $arguments]} {
                error $usage
            }
            set arguments [lassign $arguments file]
        } elseif {!$given && [string index $word 0] ne "-"} {
            set folder $word
            set given 1
        } else {
            error $usage
        }
    }
    report $folder [file normalize $file]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::report::main $::argv} message]} {
        puts stderr "report: [lindex [split $message \n] 0]"
        exit 1
    }
}
