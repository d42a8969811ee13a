namespace eval ::bugram::cace {
    variable venv [file join $::bugram::root build cace-venv]
    variable datasheet_format 5.2

    # CACE 2.13 netlists every template with xschem, one run at a time here,
    # because xschem runs started together can pick the same folder in /tmp
    # and crash.
    variable parallel_parameters 1

    # CACE takes the figures for its limits from the lines `name = number`
    # that ngspice prints, through this script. The records come from the
    # same lines through ::bugram::runs::figures, as on the plain path.
    variable script {import os
import re

line_of_figure = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def postprocess(results, conditions):
    figures = {}
    with open(os.path.join(conditions["simpath"], "ngspice_stdout.out")) as log:
        for line in log:
            match = line_of_figure.match(line)
            if not match:
                continue
            try:
                figures[match.group(1)] = [float(match.group(2))]
            except ValueError:
                pass
    return figures
}

    variable progress
}

# PARAMETERS
# One CACE parameter a bench, corner and kind of run: nominal devices, or
# the mismatch samples (mc), so that each limit holds exactly where its row
# of the specification puts it.
proc ::bugram::cace::parameters {options} {
    set list {}
    foreach bench [dict get $options -benches] {
        foreach corner [dict get $options -corners] {
            lappend list [list ${bench}_$corner $bench $corner nominal]
            if {[dict get $options -mc] > 0} {
                lappend list [list ${bench}_${corner}_mc $bench $corner mc]
            }
        }
    }
    return $list
}

# Seed of every run of a kind, and the sample that it stands for.
proc ::bugram::cace::seeds {options kind} {
    if {$kind eq "nominal"} {
        return {1 nominal}
    }
    set pairs {}
    for {set k 1} {$k <= [dict get $options -mc]} {incr k} {
        set seed [::bugram::bench::seed_of [dict get $options -seed] $k]
        if {[dict exists $pairs $seed]} {
            error "cace: samples [dict get $pairs $seed] and $k share seed $seed"
        }
        dict set pairs $seed $k
    }
    return $pairs
}

# LIMITS
# The [[spec]] rows of a configuration and the file it includes, each a
# dict of its keys. Only the TOML that these rows use is read.
proc ::bugram::cace::rows {file} {
    if {![file readable $file]} {
        error "cace: no specification $file"
    }
    set rows {}
    set row ""
    set section ""
    set number 0
    foreach line [split [::bugram::tables::Read $file] \n] {
        incr number
        set line [string trim [Uncomment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?\s*([A-Za-z_.]+)\s*\]\]?$} $line -> name]} {
            if {$section eq "spec"} {
                lappend rows $row
            }
            set section [expr {[string match {\[\[*} $line] ? $name : "table $name"}]
            set row {}
            continue
        }
        if {$section ne "spec" && !($section eq "" && [string match include* $line])} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "cace: line $number of $file is not a key and value: $line"
        }
        set value [Value $value "line $number of $file"]
        if {$section eq ""} {
            set rows [concat [rows [file join $::bugram::root $value]] $rows]
            continue
        }
        dict set row $key $value
    }
    if {$section eq "spec"} {
        lappend rows $row
    }
    foreach row $rows {
        if {![dict exists $row figure]} {
            error "cace: a \[\[spec\]\] row of $file names no figure"
        }
        foreach key {min max} {
            if {[dict exists $row $key] && ![::bugram::compare::is_number [dict get $row $key]]} {
                error "cace: row [Label $row] of $file has $key '[dict get $row $key]', not a number"
            }
        }
        if {[dict exists $row samples] && ![string is integer -strict [dict get $row samples]]} {
            error "cace: row [Label $row] of $file has samples '[dict get $row samples]', not a whole number"
        }
        if {[dict exists $row stretch] && [dict get $row stretch] ni {true false}} {
            error "cace: row [Label $row] of $file has stretch '[dict get $row stretch]', not true or false"
        }
    }
    return $rows
}

proc ::bugram::cace::Uncomment {line} {
    set quoted 0
    set escaped 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set char [string index $line $i]
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $char eq "\\"} {
            set escaped 1
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char eq "#"} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

# A string, number, boolean, one-line array of those, or an inline table,
# which is kept as its text.
proc ::bugram::cace::Value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> string]} {
        return [subst -nocommands -novariables $string]
    }
    if {$text in {true false}} {
        return $text
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        set list {}
        foreach item [split $items ,] {
            if {[string trim $item] eq ""} {
                continue
            }
            if {[regexp {^\s*[\[\{]} $item]} {
                error "cace: $where holds a nested array or table"
            }
            lappend list [Value $item $where]
        }
        return $list
    }
    if {[regexp {^\{.*\}$} $text]} {
        return $text
    }
    error "cace: $where has a value that is not read here: $text"
}

# Limits of each kept figure in one parameter: a dict of figure to
# {minimum maximum rows}, where a missing limit is "any". Stretch rows gate
# nothing. Rows at other conditions or on a statistic of the samples are
# returned apart as notes, because CACE 2.13 computes only the least,
# greatest, median and mean of a figure.
proc ::bugram::cace::limits {rows bench corner kind} {
    set limits {}
    foreach name [dict get $::bugram::bench::figures $bench] {
        dict set limits $name {any any {}}
    }
    set notes {}
    foreach row $rows {
        if {![Holds $row $bench $corner $kind] || [Stretch $row]} {
            continue
        }
        regexp {^[^.]+\.(.+)$} [dict get $row figure] -> name
        set label [Label $row]
        if {[dict exists $row statistic]} {
            lappend notes "$label: [dict get $row statistic] of the samples, which CACE does not compute"
            continue
        }
        if {[dict exists $row at]} {
            lappend notes "$label: at [dict get $row at], other conditions than these"
            continue
        }
        lassign [dict get $limits $name] least most labels
        if {[dict exists $row min]} {
            set value [dict get $row min]
            if {$least eq "any" || $value > $least} {
                set least $value
            }
        }
        if {[dict exists $row max]} {
            set value [dict get $row max]
            if {$most eq "any" || $value < $most} {
                set most $value
            }
        }
        if {[dict exists $row min] || [dict exists $row max]} {
            lappend labels $label
        }
        dict set limits $name [list $least $most $labels]
    }
    return [list $limits $notes]
}

# Names of the stretch rows that hold in one parameter
proc ::bugram::cace::stretch {rows bench corner kind} {
    set labels {}
    foreach row $rows {
        if {[Holds $row $bench $corner $kind] && [Stretch $row]} {
            lappend labels [Label $row]
        }
    }
    return $labels
}

# A row holds in a parameter when it names a kept figure of the bench, the
# corner is among its corners, and it asks for samples if the parameter runs
# them and for none if not.
proc ::bugram::cace::Holds {row bench corner kind} {
    if {![regexp {^([^.]+)\.(.+)$} [dict get $row figure] -> row_bench name]
            || $row_bench ne $bench || $name ni [dict get $::bugram::bench::figures $bench]} {
        return 0
    }
    set corners $::bugram::bench::corners
    if {[dict exists $row corners]} {
        set corners [dict get $row corners]
    }
    set sampled [expr {[dict exists $row samples] && [dict get $row samples] > 0}]
    return [expr {$corner in $corners && $sampled == ($kind eq "mc")}]
}

proc ::bugram::cace::Stretch {row} {
    return [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
}

proc ::bugram::cace::Label {row} {
    return [expr {[dict exists $row name] ? [dict get $row name] : [dict get $row figure]}]
}

# Limits, notes and stretch rows of every parameter of a call, by its name.
# The datasheet is written from this table and bench judges the records of
# either path by it.
proc ::bugram::cace::table {block options} {
    set rows [rows [file join $::bugram::root signoff $block.toml]]
    set table {}
    foreach parameter [parameters $options] {
        lassign $parameter name bench corner kind
        lassign [limits $rows $bench $corner $kind] limits notes
        dict set table $name [dict create bench $bench corner $corner kind $kind \
            limits $limits notes $notes stretch [stretch $rows $bench $corner $kind]]
    }
    return $table
}

# What a parameter runs, and the name CACE shows for it in its summary
proc ::bugram::cace::runs_of {options kind} {
    if {$kind eq "nominal"} {
        return "nominal devices"
    }
    set seeds [dict keys [seeds $options $kind]]
    return "[dict get $options -mc] mismatch samples, seeds [lindex $seeds 0] to [lindex $seeds end]"
}

proc ::bugram::cace::display {options bench corner kind} {
    return "$bench at $corner, [runs_of $options $kind]"
}

# DATASHEET
proc ::bugram::cace::datasheet {block options command} {
    set file [file join $::bugram::root cace $block.yaml]
    file mkdir [file dirname $file]
    ::bugram::tables::Write $file.tmp [text $block $options $command]
    file rename -force $file.tmp $file
    return $file
}

# Paths are relative to the project, so that the file is the same in every
# checkout.
proc ::bugram::cace::text {block options command} {
    variable datasheet_format
    set vdd [dict get [::bugram::design::load $block] vdd]
    set build build/cace/$block
    set corners [dict get $options -corners]
    set mc [dict get $options -mc]

    set yaml "# Written by $command\n"
    append yaml "name: $block\n"
    append yaml "description: [Quote "Bench figures of $block from the xschem benches in benches/ on the extracted [join $::bugram::bench::extracted { and }]"]\n"
    append yaml "PDK: sky130A\n"
    append yaml "cace_format: $datasheet_format\n\n"

    append yaml "paths:\n"
    append yaml "  root: ..\n"
    append yaml "  schematic: xschem\n"
    foreach {name folder} {netlist netlist templates templates scripts scripts runs runs} {
        append yaml "  $name: $build/$folder\n"
    }
    append yaml \n

    append yaml "default_conditions:\n"
    append yaml "  corner:\n"
    append yaml "    display: Corner\n"
    append yaml "    description: [Quote "process corner of the combined sky130A models"]\n"
    append yaml "    enumerate: \[[join $corners {, }]\]\n"
    append yaml "  vdd:\n"
    append yaml "    display: Supply\n"
    append yaml "    unit: V\n"
    append yaml "    typical: $vdd\n"
    append yaml "  temperature:\n"
    append yaml "    display: Temperature\n"
    append yaml "    unit: C\n"
    append yaml "    typical: $::bugram::bench::temperature\n"
    append yaml "  mismatch:\n"
    append yaml "    display: Mismatch\n"
    append yaml "    description: [Quote "MC_MM_SWITCH of the models, 1 in the $mc mismatch samples of each corner"]\n"
    append yaml "    typical: 0\n"
    append yaml "  seed:\n"
    append yaml "    display: Seed\n"
    append yaml "    description: [Quote "ngspice seed, 1 with nominal devices"]\n"
    append yaml "    typical: 1\n\n"

    append yaml "parameters:\n"
    dict for {name parameter} [table $block $options] {
        dict with parameter {}
        set what [runs_of $options $kind]
        append yaml "  $name:\n"
        foreach note $notes {
            append yaml "    # $note\n"
        }
        append yaml "    display: [Quote [display $options $bench $corner $kind]]\n"
        append yaml "    description: [Quote "bench benches/$bench.sch at $corner with $what"]\n"
        append yaml "    spec:\n"
        dict for {figure limit} $limits {
            lassign $limit least most labels
            append yaml "      $figure: {minimum: {value: $least}, maximum: {value: $most}}"
            if {[llength $labels]} {
                append yaml "  # [join $labels {, }]"
            }
            append yaml \n
        }
        append yaml "    conditions:\n"
        append yaml "      corner:\n"
        append yaml "        enumerate: \[$corner\]\n"
        if {$kind eq "mc"} {
            append yaml "      mismatch:\n"
            append yaml "        typical: 1\n"
            append yaml "      seed:\n"
            append yaml "        enumerate: \[[join [dict keys [seeds $options $kind]] {, }]\]\n"
        }
        append yaml "    tool:\n"
        append yaml "      ngspice:\n"
        append yaml "        template: $bench.sch\n"
        append yaml "        format: ascii\n"
        append yaml "        suffix: .data\n"
        append yaml "        variables: \[null, null\]\n"
        append yaml "        script: figures.py\n"
        append yaml "        script_variables: \[[join [dict keys $limits] {, }]\]\n"
        append yaml "        spiceinit_path: $build/init/.spiceinit\n"
    }
    return $yaml
}

proc ::bugram::cace::Quote {text} {
    return '[string map {' ''} $text]'
}

# TEMPLATES
# CACE 2.13 substitutes only xschem templates (a .spice template stops it
# with an error), and netlisting the benches of benches/ through CACE would
# bring in the schematic tile and array, not the extracted ones. So each
# template is a schematic that holds the whole deck of
# ::bugram::bench::deck in one code block, with CACE placeholders where the
# deck takes its corner, mismatch switch, seed, supply and temperature.
proc ::bugram::cace::template {block bench} {
    set deck [::bugram::bench::deck $block $bench CACE{corner} 1 CACE{seed}]
    set lines [lrange [split [string trimright $deck] \n] 1 end]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "cace: the deck of $bench does not end with .end"
    }
    set lines [lrange $lines 0 end-1]
    set design [::bugram::design::load $block]
    foreach {pattern placeholder} [list \
            {^\.param MC_MM_SWITCH=1 } ".param MC_MM_SWITCH=CACE{mismatch} " \
            "^\\.temp $::bugram::bench::temperature\$" ".temp CACE{temperature}" \
            "^\\.param vdd=[string map {. \\.} [dict get $design vdd]]\$" ".param vdd=CACE{vdd}"] {
        set found [lsearch -all -regexp $lines $pattern]
        if {[llength $found] != 1} {
            error "cace: the deck of $bench has [llength $found] lines that match $pattern, not one"
        }
        set index [lindex $found 0]
        lset lines $index [regsub $pattern [lindex $lines $index] $placeholder]
    }

    # CACE needs a result file from every run. Here it holds the corner and
    # seed, written at the end of the last control block, and tells the
    # reader which sample the run was. The folder goes into a comment only
    # so that CACE hands it to the figures script.
    set end [lindex [lsearch -all -regexp -nocase $lines {^\.endc\s*$}] end]
    if {$end eq ""} {
        error "cace: the deck of $bench has no .endc"
    }
    set lines [linsert $lines $end "echo CACE{corner} CACE{seed} > CACE{filename}_CACE{N}.data"]
    set lines [linsert $lines 0 \
        "* bench $bench of $block at CACE{corner}, CACE{vdd} V, CACE{temperature} C, mismatch CACE{mismatch}, seed CACE{seed}" \
        "* run in CACE{simpath}"]

    set value [string map {\\ \\\\ \" \\\"} [join $lines \n]]
    set value [string map {\\ \\\\ \{ \\\{ \} \\\}} $value]
    set text "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "C {devices/code.sym} 0 0 0 0 {name=deck only_toplevel=false value=\"$value\n\"}\n"
    return $text
}

# Templates, script, .spiceinit and an xschem home of this run, under
# build/cace/BLOCK.
proc ::bugram::cace::Prepare {block options top} {
    variable script
    foreach folder {templates scripts init runs} {
        file delete -force [file join $top $folder]
        file mkdir [file join $top $folder]
    }
    file mkdir [file join $top home .xschem]
    foreach bench [dict get $options -benches] {
        ::bugram::tables::Write [file join $top templates $bench.sch] [template $block $bench]
    }
    ::bugram::tables::Write [file join $top scripts figures.py] $script
    ::bugram::tables::Write [file join $top init .spiceinit] $::bugram::runs::spiceinit
}

# RUN
# The records of a CACE run. CACE's Fail set, {parameter figure} for each
# figure that it finds beyond a limit, goes into the variable named failed.
proc ::bugram::cace::run {block options {failed ""}} {
    variable venv
    variable parallel_parameters
    set cace [file join $venv bin cace]
    if {![file executable $cace]} {
        error "cace: no CACE at $cace; make cace installs it"
    }
    set datasheet [file join $::bugram::root cace $block.yaml]
    if {![file readable $datasheet]} {
        error "cace: no datasheet $datasheet"
    }
    set top [file join $::bugram::root build cace $block]
    if {[catch {Prepare $block $options $top} message]} {
        error [expr {[string match cace:* $message] ? $message : "cace: $message"}]
    }

    set jobs [dict get $options -jobs]
    if {$jobs <= 0} {
        set jobs [::bugram::runs::cores]
    }
    # xschem in batch needs a .xschem folder in HOME.
    set command [list env HOME=[file join $top home] COLUMNS=160 \
        $cace $datasheet -j $jobs -s schematic --parallel-parameters $parallel_parameters \
        --no-progress-bar --no-plot]
    set log [file join $top cace.log]
    set status [Watch $command $log [file join $top runs] $options]
    set folders [glob -nocomplain -type d -directory [file join $top runs] RUN_*]
    if {$status ni {0 2}} {
        error "cace: CACE exit status $status: [Last $folders $log]"
    }
    if {[llength $folders] != 1} {
        error "cace: CACE left [llength $folders] run folders in [file join $top runs], not one: [Last $folders $log]"
    }
    set folder [lindex $folders 0]
    set missed [verdicts [file join $folder summary.md] $options]
    set records [results $block $options $folder]
    if {$failed ne ""} {
        upvar 1 $failed fails
        set fails $missed
    }
    return $records
}

# The figures that miss a limit in CACE's summary, as {parameter figure}.
# CACE's exit status is that of the last parameter in its loop, so a
# parameter that failed to run can hide behind one that missed a limit, and
# every row's status is read here. Every kept figure of every parameter of
# the call must have exactly one row.
proc ::bugram::cace::verdicts {file options} {
    if {![file readable $file]} {
        error "cace: no summary $file"
    }
    set expected {}
    foreach parameter [parameters $options] {
        lassign $parameter name bench corner kind
        foreach figure [dict get $::bugram::bench::figures $bench] {
            dict set expected [list [display $options $bench $corner $kind] $figure] $name
        }
    }
    set seen {}
    set missed {}
    foreach line [split [::bugram::tables::Read $file] \n] {
        if {![string match |* [string trim $line]]} {
            continue
        }
        set fields [lmap field [lrange [split [string trim $line] |] 1 end-1] {string trim $field}]
        if {[llength $fields] != 10} {
            error "cace: $file has a row of [llength $fields] columns, not 10: $line"
        }
        set status [lindex [lindex $fields 9] 0]
        if {$status eq "Status" || [string match :-* [lindex $fields 0]]} {
            continue
        }
        set key [list [lindex $fields 0] [lindex $fields 2]]
        if {![dict exists $expected $key]} {
            error "cace: $file has a row of [lindex $key 1] in '[lindex $key 0]', which the call does not run"
        }
        if {[dict exists $seen $key]} {
            error "cace: $file has two rows of [lindex $key 1] in '[lindex $key 0]'"
        }
        dict set seen $key ""
        switch -- $status {
            Pass {}
            Fail {
                lappend missed [list [dict get $expected $key] [lindex $key 1]]
            }
            default {
                error "cace: CACE gives [lindex $fields 0] the status [lindex $fields 9]"
            }
        }
    }
    foreach key [dict keys $expected] {
        if {![dict exists $seen $key]} {
            error "cace: $file has no row of [lindex $key 1] in '[lindex $key 0]'"
        }
    }
    return $missed
}

# Runs CACE with its output in log, prints a line for each run that ends,
# and returns CACE's exit status.
proc ::bugram::cace::Watch {command log runs options} {
    variable progress
    set total 0
    foreach parameter [parameters $options] {
        incr total [dict size [seeds $options [lindex $parameter 3]]]
    }
    set progress [dict create done 0 total $total seen {} options $options]
    if {[catch {open |[list {*}$command 2>@1] r} channel]} {
        error "cace: CACE did not start: $channel"
    }
    fconfigure $channel -blocking 0
    set out [open $log w]
    while {1} {
        puts -nonewline $out [read $channel]
        if {[eof $channel]} {
            break
        }
        Progress $runs
        after 250
    }
    close $out
    Progress $runs
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cace: CACE ended abnormally: $message"
        }
        return [lindex $code 2]
    }
    return 0
}

proc ::bugram::cace::Progress {runs} {
    variable progress
    set options [dict get $progress options]
    foreach file [lsort [glob -nocomplain -directory $runs RUN_*/parameters/*/run_*/ngspice_stdout.out]] {
        if {[dict exists $progress seen $file]} {
            continue
        }
        dict set progress seen $file ""
        dict incr progress done
        set count "\[[dict get $progress done]/[dict get $progress total]\]"
        set name [file tail [file dirname [file dirname $file]]]
        if {[catch {Sample [file dirname $file] $name $options} run]} {
            puts "$count $name [file tail [file dirname $file]]: ended, $run"
        } else {
            lassign $run bench corner sample values
            set where [expr {$sample eq "nominal" ? "$bench $corner" : "$bench $corner sample $sample"}]
            set first [lindex [dict get $::bugram::bench::figures $bench] 0]
            puts "$count $where: $first [dict get $values $first]"
        }
        flush stdout
    }
}

# RESULTS
# Every record {bench.figure corner sample value} of a CACE run folder
# (RUN_...), checked against the parameters and seeds that the options
# give, or an error that starts with `cace: `.
proc ::bugram::cace::results {block options folder} {
    set records {}
    foreach parameter [parameters $options] {
        lassign $parameter name bench corner kind
        set dir [file join $folder parameters $name]
        if {![file isdirectory $dir]} {
            error "cace: no results of parameter $name in $folder"
        }
        set runs [lsort [glob -nocomplain -type d -directory $dir run_*]]
        set expected [dict size [seeds $options $kind]]
        if {[llength $runs] != $expected} {
            error "cace: parameter $name has [llength $runs] runs in $dir, not $expected"
        }
        set samples {}
        foreach run $runs {
            lassign [Sample $run $name $options] -> -> sample values
            if {[dict exists $samples $sample]} {
                error "cace: parameter $name has sample $sample twice, in [dict get $samples $sample] and $run"
            }
            dict set samples $sample $run
            dict for {figure value} $values {
                lappend records [list $bench.$figure $corner $sample $value]
            }
        }
    }
    set expected 0
    foreach bench [dict get $options -benches] {
        incr expected [expr {[llength [dict get $::bugram::bench::figures $bench]]
            * [llength [dict get $options -corners]] * ([dict get $options -mc] + 1)}]
    }
    if {[llength $records] != $expected} {
        error "cace: [llength $records] figures in $folder, not $expected"
    }
    return $records
}

# One run folder of parameter name: {bench corner sample {figure value ...}}.
proc ::bugram::cace::Sample {dir name options} {
    set parameter [lsearch -inline -index 0 -exact [parameters $options] $name]
    if {$parameter eq ""} {
        error "cace: $dir belongs to no parameter of the call"
    }
    lassign $parameter -> bench corner kind
    set data [glob -nocomplain -type f -directory $dir *.data]
    if {[llength $data] != 1} {
        error "cace: [llength $data] result files (.data) in $dir, not one"
    }
    set words [regexp -all -inline {\S+} [::bugram::tables::Read [lindex $data 0]]]
    if {[llength $words] != 2} {
        error "cace: [lindex $data 0] does not hold a corner and a seed"
    }
    lassign $words at seed
    if {$at ne $corner} {
        error "cace: [lindex $data 0] is of corner $at, not $corner"
    }
    set pairs [seeds $options $kind]
    if {![dict exists $pairs $seed]} {
        error "cace: [lindex $data 0] has seed $seed, which no run of $name has"
    }
    # CACE copies the PDK's spiceinit into a run folder unless the datasheet
    # names another, and ngspice reads the one in its folder first.
    set init [file join $dir .spiceinit]
    if {![file readable $init] || [::bugram::tables::Read $init] ne $::bugram::runs::spiceinit} {
        error "cace: $init is not the .spiceinit of the plain ngspice path"
    }
    set log [file join $dir ngspice_stdout.out]
    if {![file readable $log]} {
        error "cace: no ngspice output $log"
    }
    if {[catch {::bugram::runs::figures $log [dict get $::bugram::bench::figures $bench]} values]} {
        error "cace: $values"
    }
    return [list $bench $corner [dict get $pairs $seed] $values]
}

# The last error CACE logged in its run folder, or else the last line of
# its output.
proc ::bugram::cace::Last {folders log} {
    foreach file [concat [lmap folder $folders {file join $folder error.log}] [list $log]] {
        if {![file readable $file]} {
            continue
        }
        set lines [lsearch -all -inline -not -regexp [split [::bugram::tables::Read $file] \n] {^\s*$}]
        if {[llength $lines]} {
            return [string trim [lindex $lines end]]
        }
    }
    return "no output"
}
