namespace eval ::bugram::bench {
    variable defaults {-corners {tt ss ff sf fs} -mc 40 -seed 11 -jobs 0 -path auto -benches {retention write hold read sense}}
    variable corners {tt ss ff sf fs}
    variable paths {auto cace ngspice}
    variable temperature 27

    # Figures kept from each bench: those of the specification rows and those
    # that compare sets beside a prediction.
    variable figures {
        retention {tret_us lower_bound v0_release_v v1_release_v}
        write     {t90_ns vstress_v}
        hold      {margin1_mv margin0_mv}
        read      {sep_mv errors access_ns vclamp_mv iclamp_ua}
        sense     {trip_v}
    }

    # Cells that the decks take from the extracted layout
    variable extracted {gc2t_tile gc2t_array}

    # The read column of benches/read.sch stacks four gc2t_array, 16 rows
    variable column_rows 16

    variable progress
}

# OPTIONS
# bench exits by its runs. Figures beyond their limits are printed for
# signoff to judge, and compare's flags and errors leave the status alone.
proc ::bugram::bench::run {args} {
    set block [::bugram::options::block bench $args]
    set options [Options [lrange $args 1 end]]
    column bench [::bugram::design::load $block] "design file designs/$block.tcl"
    ::bugram::options::pdk_root bench
    set table [::bugram::cace::table $block $options]
    set command [command_line $block $options]
    set started [clock seconds]

    Prepare $block
    ::bugram::cace::datasheet $block $options $command

    set path [dict get $options -path]
    set why ""
    set records ""
    set failed ""
    if {$path in {auto cace}} {
        puts "bench: running CACE on cace/$block.yaml"
        flush stdout
        if {[catch {Sorted [::bugram::cace::run $block $options failed] $options} result]} {
            if {$path eq "cace"} {
                error "bench: CACE failed: $result"
            }
            set why $result
            puts "bench: CACE failed, so the decks run through plain ngspice: $why"
        } else {
            set records $result
            set ran cace
        }
    }
    if {$records eq ""} {
        set records [ngspice $block $options]
        set ran ngspice
    }

    set seconds [expr {[clock seconds] - $started}]
    report $block $options $command $ran $why $records $seconds
    puts "bench: path $ran, [llength $records] figures in $seconds s, written to reports/$block/bench.csv and bench.md"
    foreach line [verdicts $table $records $ran $failed] {
        puts $line
    }
    flush stdout

    if {[catch {::bugram::compare::run $block} message]} {
        puts "bench: $message"
        flush stdout
    }
    return 0
}

proc ::bugram::bench::Options {arguments} {
    variable defaults
    variable corners
    variable paths
    variable figures
    set options [::bugram::options::parse bench $defaults $arguments]
    set chosen [split [string map {, " "} [dict get $options -corners]]]
    set chosen [lsearch -all -inline -not -exact $chosen ""]
    if {![llength $chosen]} {
        error "bench: -corners is empty; allowed: [join $corners {, }]"
    }
    foreach corner $chosen {
        if {$corner ni $corners} {
            error "bench: unknown corner '$corner'; allowed: [join $corners {, }]"
        }
    }
    if {[llength $chosen] != [llength [lsort -unique $chosen]]} {
        error "bench: -corners repeats a corner in '[dict get $options -corners]'"
    }
    dict set options -corners $chosen
    foreach {option least most} {-mc 0 1000 -seed 0 999999 -jobs 0 256} {
        set value [dict get $options $option]
        if {![string is integer -strict $value] || $value < $least || $value > $most} {
            error "bench: $option is '$value'; allowed: a whole number from $least to $most"
        }
    }
    if {[dict get $options -path] ni $paths} {
        error "bench: unknown -path '[dict get $options -path]'; allowed: [join $paths {, }]"
    }
    set benches [dict get $options -benches]
    if {![llength $benches]} {
        error "bench: -benches is empty; allowed: [join [dict keys $figures] {, }]"
    }
    foreach bench $benches {
        if {![dict exists $figures $bench]} {
            error "bench: unknown bench '$bench'; allowed: [join [dict keys $figures] {, }]"
        }
    }
    return $options
}

proc ::bugram::bench::command_line {block options} {
    variable defaults
    set words [list bugram bench $block -corners [dict get $options -corners] -mc [dict get $options -mc] -seed [dict get $options -seed]]
    foreach option {-path -benches} {
        if {[dict get $options $option] ne [dict get $defaults $option]} {
            lappend words $option [dict get $options $option]
        }
    }
    return $words
}

# A design sized for another column height than the read bench's is refused,
# because its read figures would be benched on a column it was not sized for.
proc ::bugram::bench::column {command design source} {
    variable column_rows
    set rows [dict get $design rows]
    if {$rows != $column_rows} {
        error "$command: $source is sized for $rows rows; allowed: $column_rows, the rows of the read column in benches/read.sch"
    }
}

# Seed of mismatch sample k: every sample of a call has its own, and none
# is a seed of the sign-off run's samples.
proc ::bugram::bench::seed_of {seed sample} {
    return [expr {1000 * $seed + $sample}]
}

proc ::bugram::bench::samples {options} {
    set list nominal
    for {set k 1} {$k <= [dict get $options -mc]} {incr k} {
        lappend list $k
    }
    return $list
}

# BUILD
# Layout, netlists and bench decks come from source, and the tile and array
# from signoff's extraction (make extracted).
proc ::bugram::bench::Prepare {block} {
    variable extracted
    set here [pwd]
    cd $::bugram::root
    try {
        if {[catch {exec make --no-print-directory netlist benches extracted >@stdout 2>@stderr} message]} {
            error "bench: building the layout, netlists, benches and extracted cells failed: [lindex [split $message \n] 0]"
        }
        foreach cell $extracted {
            if {![file exists [file join build extracted $cell.spice]]} {
                error "bench: no extracted netlist build/extracted/$cell.spice after make extracted"
            }
        }
    } finally {
        cd $here
    }
}

# DECKS
# A bench's netlist with the model library of its corner, the mismatch
# switch and seed, the extracted cells in place of their schematics, and its
# title line first. Corner and seed go in as given, so that CACE's
# placeholders can stand for them.
proc ::bugram::bench::deck {block bench corner sample seed} {
    variable temperature
    variable extracted
    set design [::bugram::design::load $block]
    set vdd [dict get $design vdd]
    set source [file join $::bugram::root build benches $bench.spice]
    if {![file readable $source]} {
        error "bench: no deck $source; run make benches"
    }
    set switch [expr {$sample eq "nominal" ? 0 : 1}]
    set kind [expr {$sample eq "nominal" ? "nominal devices" : "mismatch sample $sample"}]
    set text "* bench $bench of $block at $corner, $vdd V, $temperature C, $kind\n"
    append text ".param MC_MM_SWITCH=$switch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    append text [Models $corner]
    append text ".option seed=$seed gmin=1e-15\n"
    append text ".temp $temperature\n"
    append text ".param vdd=$vdd\n"
    foreach cell $extracted {
        set file [file join $::bugram::root build extracted $cell.spice]
        if {![file readable $file]} {
            error "bench: no extracted netlist $file; run bugram pex $block"
        }
        append text [string trimright [::bugram::tables::Read $file]] \n
    }
    append text [Flatten [Strip [::bugram::tables::Read $source] $extracted] $extracted]
    return $text
}

proc ::bugram::bench::Models {corner} {
    set pdk [::bugram::options::pdk_root bench]
    set combined [file join $pdk sky130A libs.tech combined]
    set text ""
    foreach name [list parameters_fet_$corner parameters_res_nom parameters_cap_nom models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append text ".include [file join $combined continuous $name.spice]\n"
    }
    foreach name [list $corner.spice $corner/specialized_cells.spice] {
        append text ".include [file join $combined corners $name]\n"
    }
    foreach name {res_typical__cap_typical res_typical__cap_typical__lin} {
        append text ".include [file join $combined rescap $name.spice]\n"
    }
    return $text
}

# The schematic subcircuits of the extracted cells, and the title line,
# leave the bench's netlist.
proc ::bugram::bench::Strip {text cells} {
    set lines [lrange [split $text \n] 1 end]
    set kept {}
    set skipping 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name in $cells} {
            set skipping 1
            continue
        }
        if {$skipping} {
            if {[regexp -nocase {^\.ends} $line]} {
                set skipping 0
            }
            continue
        }
        lappend kept $line
    }
    if {$skipping} {
        error "bench: a subcircuit of [join $cells {, }] has no .ends"
    }
    return "[join $kept \n]\n"
}

# Magic names a net of an extracted cell by its path inside the cell with
# underscores, so a probe such as xdut.x00.sn becomes xdut.x00_sn.
proc ::bugram::bench::Flatten {text cells} {
    set instances {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(x\S+)\s.*\s(\S+)\s*$} $line -> instance cell] && $cell in $cells} {
            lappend instances $instance
        }
    }
    set map {}
    foreach instance [lsort -unique $instances] {
        foreach path [regexp -all -inline "(?i)\\m$instance\\.\[A-Za-z0-9_.\]*\[A-Za-z0-9_\]" $text] {
            set rest [string range $path [string length $instance.] end]
            dict set map $path $instance.[string map {. _} $rest]
        }
    }
    return [string map $map $text]
}

# PLAIN NGSPICE
proc ::bugram::bench::ngspice {block options} {
    variable progress
    variable figures
    set top [file join $::bugram::root build bench $block]
    file delete -force $top
    set dirs {}
    set jobs_of {}
    foreach bench [dict get $options -benches] {
        foreach corner [dict get $options -corners] {
            foreach sample [samples $options] {
                set seed [expr {$sample eq "nominal" ? 1 : [seed_of [dict get $options -seed] $sample]}]
                set name [expr {$sample eq "nominal" ? $corner : "${corner}_sample_$sample"}]
                set dir [::bugram::runs::folder [file join $top $bench $name] run.sp [deck $block $bench $corner $sample $seed]]
                lappend dirs $dir
                dict set jobs_of $dir [list $bench $corner $sample]
            }
        }
    }
    set progress [dict create done 0 total [llength $dirs] records {} failures {}]
    ::bugram::runs::pool $dirs run.sp [dict get $options -jobs] [list ::bugram::bench::Finished $jobs_of]
    set failures [dict get $progress failures]
    if {[llength $failures]} {
        error "bench: [llength $failures] of [dict get $progress total] runs gave no figures; first: [lindex $failures 0]"
    }
    return [Sorted [dict get $progress records] $options]
}

proc ::bugram::bench::Finished {jobs_of dir status seconds} {
    variable progress
    variable figures
    lassign [dict get $jobs_of $dir] bench corner sample
    dict incr progress done
    set where [expr {$sample eq "nominal" ? "$bench $corner" : "$bench $corner sample $sample"}]
    set count "\[[dict get $progress done]/[dict get $progress total]\]"
    if {[catch {Kept $bench $dir $status} values]} {
        dict lappend progress failures "$where: $values"
        puts "$count $where: failed, $values"
    } else {
        foreach {name value} $values {
            dict lappend progress records [list $bench.$name $corner $sample $value]
        }
        set first [lindex [dict get $figures $bench] 0]
        puts "$count $where: $first [dict get $values $first] ([format %.1f $seconds] s)"
    }
    flush stdout
}

# The kept figures of one run, or an error naming what is missing.
proc ::bugram::bench::Kept {bench dir status} {
    variable figures
    set log [file join $dir out.log]
    if {$status ne "0"} {
        error "ngspice exit $status, see $log"
    }
    return [::bugram::runs::figures $log [dict get $figures $bench]]
}

# Records in the order of the call: bench, figure, corner, then samples.
proc ::bugram::bench::Sorted {records options} {
    variable figures
    set order {}
    foreach bench [dict get $options -benches] {
        foreach name [dict get $figures $bench] {
            foreach corner [dict get $options -corners] {
                foreach sample [samples $options] {
                    dict set order [list $bench.$name $corner $sample] ""
                }
            }
        }
    }
    foreach record $records {
        lassign $record figure corner sample value
        set key [list $figure $corner $sample]
        if {![dict exists $order $key]} {
            error "bench: unexpected figure $figure at $corner, sample $sample"
        }
        dict set order $key $value
    }
    set sorted {}
    dict for {key value} $order {
        if {$value eq ""} {
            error "bench: no value of [lindex $key 0] at [lindex $key 1], sample [lindex $key 2]"
        }
        lappend sorted [list {*}$key $value]
    }
    return $sorted
}

# LIMITS
# Every record of either path against the limits of its parameter in the
# datasheet, as {figure corner sample value side limit rows parameter} for
# each one beyond a limit.
proc ::bugram::bench::judge {table records} {
    set parameter_of {}
    dict for {name parameter} $table {
        dict set parameter_of [list [dict get $parameter bench] [dict get $parameter corner] [dict get $parameter kind]] $name
    }
    set beyond {}
    foreach record $records {
        lassign $record figure corner sample value
        set where "$figure at $corner, sample $sample"
        if {![regexp {^([^.]+)\.(.+)$} $figure -> bench name]} {
            error "bench: no bench in the figure of $where"
        }
        set kind [expr {$sample eq "nominal" ? "nominal" : "mc"}]
        set key [list $bench $corner $kind]
        if {![dict exists $parameter_of $key]} {
            error "bench: the datasheet has no limits of $where"
        }
        set parameter [dict get $parameter_of $key]
        set limits [dict get $table $parameter limits]
        if {![dict exists $limits $name]} {
            error "bench: the datasheet has no limits of $where"
        }
        if {![::bugram::compare::is_number $value]} {
            error "bench: $where is '$value', not a number"
        }
        lassign [dict get $limits $name] least most rows
        if {$least ne "any" && $value < $least} {
            lappend beyond [list $figure $corner $sample $value minimum $least $rows $parameter]
        } elseif {$most ne "any" && $value > $most} {
            lappend beyond [list $figure $corner $sample $value maximum $most $rows $parameter]
        }
    }
    return $beyond
}

# The lines bench prints after its runs: one a figure beyond its limit, one
# a row that the datasheet leaves to signoff, and on the CACE path one when
# CACE's Fail set differs from the records judged here.
proc ::bugram::bench::verdicts {table records ran failed} {
    set lines {}
    set judged {}
    foreach miss [judge $table $records] {
        lassign $miss figure corner sample value side limit rows parameter
        set at [expr {$sample eq "nominal" ? "$corner nominal" : "$corner sample $sample"}]
        set beyond [expr {$side eq "minimum" ? "below" : "above"}]
        lappend lines "bench: $figure at $at is $value, $beyond its $side $limit ([join $rows {, }])"
        dict set judged [list $parameter [lindex [split $figure .] end]] ""
    }

    set left {}
    dict for {name parameter} $table {
        foreach note [dict get $parameter notes] {
            dict set left $note ""
        }
        foreach label [dict get $parameter stretch] {
            dict set left "$label: a stretch row, which gates nothing" ""
        }
    }
    foreach note [dict keys $left] {
        lappend lines "bench: $note, left to signoff"
    }

    if {$ran eq "cace"} {
        set cace {}
        foreach miss $failed {
            dict set cace $miss ""
        }
        set parts {}
        foreach {name one other} [list "CACE alone" $cace $judged "the limits here alone" $judged $cace] {
            set only [lmap miss [dict keys $one] {
                if {[dict exists $other $miss]} continue
                lassign $miss parameter figure
                string cat "$figure in $parameter"
            }]
            if {[llength $only]} {
                lappend parts "failed by $name: [join [lsort $only] {, }]"
            }
        }
        if {[llength $parts]} {
            lappend lines "bench: CACE's verdicts differ from the limits judged here, [join $parts {; }]"
        }
    }
    return $lines
}

# REPORTS
proc ::bugram::bench::commit {} {
    set here [pwd]
    cd $::bugram::root
    try {
        if {[catch {exec git rev-parse --short HEAD} hash]} {
            return "no commit (not a git checkout)"
        }
        if {![catch {exec git status --porcelain --untracked-files=no} changes] && $changes ne ""} {
            return "$hash with uncommitted changes"
        }
        return $hash
    } finally {
        cd $here
    }
}

proc ::bugram::bench::report {block options command ran why records seconds} {
    variable figures
    set folder [file join $::bugram::root reports $block]
    file mkdir $folder
    set commit [commit]
    set via [expr {$ran eq "cace" ? "CACE" : "ngspice"}]

    set csv "# Written by $command through $via at commit $commit\nfigure,corner,sample,value\n"
    foreach record $records {
        append csv [join $record ,] \n
    }
    ::bugram::tables::Write [file join $folder bench.csv].tmp $csv
    file rename -force [file join $folder bench.csv].tmp [file join $folder bench.csv]

    set md "Written by `$command` (tcl/bugram/bench.tcl) at commit $commit.\n\n"
    append md "# $block bench results\n\n"
    if {$ran eq "cace"} {
        append md "The benches ran through CACE from cace/$block.yaml"
    } else {
        append md "The benches ran through plain ngspice control scripts"
        if {$why ne ""} {
            append md " because CACE failed ($why)"
        }
    }
    append md ", [llength [samples $options]] runs a bench at each corner (nominal devices and [dict get $options -mc] mismatch samples from seed [dict get $options -seed]), in $seconds s with up to [Jobs $options] runs at once on a machine of [::bugram::runs::cores] cores. "
    append md "The kept figures of every run are in bench.csv.\n\n"
    append md "| figure | [join [dict get $options -corners] { | }] | samples |\n"
    append md "|---[string repeat {|---} [llength [dict get $options -corners]]]|---|\n"
    set values {}
    foreach record $records {
        lassign $record figure corner sample value
        dict lappend values $figure [list $corner $sample $value]
    }
    dict for {figure entries} $values {
        set row "| $figure"
        set least ""
        set most ""
        foreach corner [dict get $options -corners] {
            foreach entry $entries {
                lassign $entry at sample value
                if {$at eq $corner && $sample eq "nominal"} {
                    append row " | [Format $value]"
                }
            }
        }
        set low ""
        set high ""
        foreach entry $entries {
            lassign $entry at sample value
            if {$sample eq "nominal"} {
                continue
            }
            if {$low eq "" || $value < [lindex $low 2]} {
                set low $entry
            }
            if {$high eq "" || $value > [lindex $high 2]} {
                set high $entry
            }
        }
        if {$low eq ""} {
            append row " | |"
        } else {
            append row " | [Format [lindex $low 2]] to [Format [lindex $high 2]] |"
        }
        append md $row \n
    }
    append md "\nThe corner columns hold the nominal runs, and the last column the least and greatest value over every mismatch sample of every corner.\n"
    ::bugram::tables::Write [file join $folder bench.md] $md
}

proc ::bugram::bench::Jobs {options} {
    set jobs [dict get $options -jobs]
    return [expr {$jobs > 0 ? $jobs : [::bugram::runs::cores]}]
}

proc ::bugram::bench::Format {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.4g $value]
}
