package require tcltest 2.5
namespace import -force ::tcltest::*

set cace_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $cace_root tcl]
package require bugram

set cace_scratch [file join $cace_root build tests cace]
file delete -force $cace_scratch
file mkdir $cace_scratch
set cace_case [file join $cace_root tests cases cace run]
set cace_small [::bugram::bench::Options {-corners tt -mc 2 -seed 11 -benches {write retention}}]

proc cace_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc cace_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc cace_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# A copy of the committed run folder, changed by edits {file search replace}
# or {file} to delete it.
proc cace_copy {name edits} {
    set folder [file join $::cace_scratch $name]
    file delete -force $folder
    file copy $::cace_case $folder
    foreach edit $edits {
        lassign $edit file search replace
        set path [file join $folder $file]
        if {[llength $edit] == 1} {
            file delete -force $path
            continue
        }
        set text [cace_read $path]
        if {[string first $search $text] < 0} {
            error "cace_copy: no '$search' in $path"
        }
        cace_write $path [string map [list $search $replace] $text]
    }
    return $folder
}

proc cace_call {} {
    set options [::bugram::bench::Options {-corners {tt ss ff sf fs} -mc 40 -seed 11}]
    return [list $options [::bugram::bench::command_line gc2t $options]]
}

# DATASHEET
test cace-datasheet-same {the same call writes the same text} -body {
    lassign [cace_call] options command
    expr {[::bugram::cace::text gc2t $options $command] eq [::bugram::cace::text gc2t $options $command]}
} -result 1

test cace-datasheet-committed {cace/gc2t.yaml is what the user's call writes} -body {
    lassign [cace_call] options command
    expr {[cace_read [file join $cace_root cace gc2t.yaml]] eq [::bugram::cace::text gc2t $options $command]}
} -result 1

test cace-datasheet-first-line {the first line names the call} -body {
    lassign [cace_call] options command
    lindex [split [::bugram::cace::text gc2t $options $command] \n] 0
} -result {# Written by bugram bench gc2t -corners {tt ss ff sf fs} -mc 40 -seed 11}

# The spec lines of one parameter
proc cace_spec {text name} {
    set lines {}
    set state outside
    foreach line [split $text \n] {
        switch -- $state {
            outside {
                if {$line eq "  $name:"} {
                    set state parameter
                }
            }
            parameter {
                if {$line eq "    spec:"} {
                    set state spec
                } elseif {![string match "    *" $line]} {
                    break
                }
            }
            spec {
                if {![string match "      *" $line]} {
                    break
                }
                lappend lines $line
            }
        }
    }
    return [join $lines \n]
}

test cace-datasheet-names {every kept figure of every bench at every corner, nominal and sampled} -body {
    lassign [cace_call] options command
    set text [::bugram::cace::text gc2t $options $command]
    set missing {}
    foreach corner {tt ss ff sf fs} {
        if {[string first "enumerate: \[$corner\]" $text] < 0} {
            lappend missing $corner
        }
        dict for {bench figures} $::bugram::bench::figures {
            foreach name [list ${bench}_$corner ${bench}_${corner}_mc] {
                set found [lmap line [split [cace_spec $text $name] \n] {lindex [string trim $line] 0}]
                if {$found ne [lmap figure $figures {string cat $figure :}]} {
                    lappend missing "$name: $found"
                }
            }
        }
    }
    list $missing [regexp {enumerate: \[tt, ss, ff, sf, fs\]} $text] [regexp {enumerate: \[11001, 11002, [0-9, ]*11040\]} $text]
} -result {{} 1 1}

test cace-datasheet-limits {limits stand where the rows of the specification put them} -body {
    lassign [cace_call] options command
    set text [::bugram::cace::text gc2t $options $command]
    list [regexp {t90_ns: \{minimum: \{value: any\}, maximum: \{value: 20\}\}} [cace_spec $text write_ss]] \
        [regexp {maximum: \{value: 20\}} [cace_spec $text write_sf]] \
        [regexp {maximum: \{value: 20\}} [cace_spec $text write_ss_mc]] \
        [regexp {vstress_v: \{[^\n]*maximum: \{value: 1\.95\}\}} [cace_spec $text write_fs]] \
        [regexp {value: 1\.95} [cace_spec $text write_fs_mc]] \
        [regexp {margin1_mv: \{minimum: \{value: 0\}} [cace_spec $text hold_fs_mc]] \
        [regexp {margin1_mv: \{minimum: \{value: 0\}} [cace_spec $text hold_tt_mc]] \
        [regexp {tret_us: \{minimum: \{value: 100\}} [cace_spec $text retention_sf_mc]] \
        [regexp {sep_mv: \{minimum: \{value: 200\}} [cace_spec $text read_ff]] \
        [regexp {errors: \{[^\n]*maximum: \{value: 0\}\}} [cace_spec $text read_ff_mc]] \
        [regexp {trip_v: \{minimum: \{value: any\}, maximum: \{value: any\}\}} [cace_spec $text sense_sf_mc]] \
        [regexp {# sense_window_sf: 3sigma of the samples} $text]
} -result {1 0 0 1 0 1 0 1 1 1 1 1}

test cace-datasheet-no-mc {without samples there are no sampled parameters} -body {
    set options [::bugram::bench::Options {-corners tt -mc 0 -benches write}]
    set text [::bugram::cace::text gc2t $options [::bugram::bench::command_line gc2t $options]]
    list [regexp -all {(?n)^  write_\S+:$} $text] [regexp {write_tt_mc} $text]
} -result {1 0}

# LIMITS OF ROWS
set cace_row_min {figure write.t90_ns min 3 name low}
set cace_row_min_higher {figure write.t90_ns min 3.5 name high}
set cace_row_max {figure write.t90_ns max 20 name loose}
set cace_row_max_lower {figure write.t90_ns max 19.9 name tight}

test cace-limits-min-order {the higher of two minimums holds, in either order} -body {
    list [dict get [lindex [::bugram::cace::limits [list $cace_row_min $cace_row_min_higher] write tt nominal] 0] t90_ns] \
        [dict get [lindex [::bugram::cace::limits [list $cace_row_min_higher $cace_row_min] write tt nominal] 0] t90_ns]
} -result {{3.5 any {low high}} {3.5 any {high low}}}

test cace-limits-max-order {the lower of two maximums holds, in either order} -body {
    list [lindex [dict get [lindex [::bugram::cace::limits [list $cace_row_max $cace_row_max_lower] write tt nominal] 0] t90_ns] 1] \
        [lindex [dict get [lindex [::bugram::cace::limits [list $cace_row_max_lower $cace_row_max] write tt nominal] 0] t90_ns] 1]
} -result {19.9 19.9}

test cace-limits-where {corners, samples, stretch and other benches decide where a row holds} -body {
    set rows {
        {figure write.t90_ns max 20 corners ss name write}
        {figure write.vstress_v max 1.95 samples 40 name sampled}
        {figure write.t90_ns max 1 stretch true name stretch}
        {figure hold.t90_ns max 2 name other}
        {figure write.v0_short_v max 2 name unkept}
    }
    lmap at {{tt nominal} {ss nominal} {ss mc}} {
        lindex [::bugram::cace::limits $rows write {*}$at] 0
    }
} -result {{t90_ns {any any {}} vstress_v {any any {}}} {t90_ns {any 20 write} vstress_v {any any {}}} {t90_ns {any any {}} vstress_v {any 1.95 sampled}}}

test cace-limits-notes {a statistic of the samples or other conditions give a note, not a limit} -body {
    set rows {
        {figure sense.trip_v min 0.5 max 0.8 samples 40 statistic 3sigma name window}
        {figure sense.trip_v min 0.1 at {{temp = 85}} name hot}
    }
    list [::bugram::cace::limits $rows sense tt mc] [lindex [::bugram::cace::limits $rows sense tt nominal] 1]
} -result {{{trip_v {any any {}}} {{window: 3sigma of the samples, which CACE does not compute}}} {{hot: at {temp = 85}, other conditions than these}}}

# SPECIFICATION ROWS
test cace-rows {rows of a file and the file it includes, comments and other tables left out} -body {
    set folder [file join $cace_scratch toml]
    cace_write [file join $folder limits.toml] "\[\[corner\]\]\nname = \"tt\"\n\[\[spec\]\]\nname = \"a\" # first\nfigure = \"write.t90_ns\"\nmax = 20\ncorners = \[\"ss\", \"ff\"\]\nabout = \"a # in a string\"\n"
    cace_write [file join $folder top.toml] "include = \"build/tests/cace/toml/limits.toml\"\n\[vars\]\ntile = \"x\"\n\[\[spec\]\]\nname = \"b\"\nfigure = \"hold.margin1_mv\"\nmin = -0.5\nstretch = true\nat = {temp = 85}\n"
    ::bugram::cace::rows [file join $folder top.toml]
} -result {{name a figure write.t90_ns max 20 corners {ss ff} about {a # in a string}} {name b figure hold.margin1_mv min -0.5 stretch true at {{temp = 85}}}}

test cace-rows-project {the project's rows give the limits of the brief} -body {
    set rows [::bugram::cace::rows [file join $cace_root signoff gc2t.toml]]
    lsort -unique [lmap row $rows {
        if {[dict exists $row stretch]} continue
        list [dict get $row figure] [expr {[dict exists $row min] ? "min [dict get $row min]" : "max [dict get $row max]"}]
    }]
} -result {{hold.margin0_mv {min 0}} {hold.margin1_mv {min 0}} {read.errors {max 0}} {read.sep_mv {min 200}} {retention.tret_us {min 100}} {sense.trip_v {min 0.491}} {sense.trip_v {min 0.499}} {sense.trip_v {min 0.517}} {sense.trip_v {min 0.51}} {sense.trip_v {min 0.649}} {write.t90_ns {max 20}} {write.vstress_v {max 1.95}}}

test cace-rows-garbled {a line in a row that is not a key and value is refused} -body {
    set file [cace_write [file join $cace_scratch toml garbled.toml] "\[\[spec\]\]\nfigure = \"write.t90_ns\"\nmax 20\n"]
    cace_error {::bugram::cace::rows $file}
} -match glob -result {cace: line 3 of */garbled.toml is not a key and value: max 20}

test cace-rows-value {a value that is not read here is refused} -body {
    set file [cace_write [file join $cace_scratch toml value.toml] "\[\[spec\]\]\nfigure = \"write.t90_ns\"\nmax = twenty\n"]
    cace_error {::bugram::cace::rows $file}
} -match glob -result {cace: line 3 of */value.toml has a value that is not read here: twenty}

test cace-rows-no-figure {a row without a figure is refused} -body {
    set file [cace_write [file join $cace_scratch toml nofigure.toml] "\[\[spec\]\]\nname = \"x\"\nmax = 2\n"]
    cace_error {::bugram::cace::rows $file}
} -match glob -result {cace: a \[\[spec\]\] row of */nofigure.toml names no figure}

test cace-rows-missing {a missing specification is refused} -body {
    cace_error {::bugram::cace::rows [file join $cace_scratch toml none.toml]}
} -match glob -result {cace: no specification */none.toml}

# SEEDS
test cace-seeds {nominal runs have seed 1, sample k the fallback's seed} -body {
    list [::bugram::cace::seeds $cace_small nominal] [::bugram::cace::seeds $cace_small mc]
} -result {{1 nominal} {11001 1 11002 2}}

# TEMPLATES
test cace-template {a template holds the deck with placeholders, escaped for xschem} -body {
    set text [::bugram::cace::template gc2t write]
    list [string match "v \{xschem version=*" $text] \
        [regexp {parameters_fet_CACE\\\{corner\\\}\.spice} $text] \
        [regexp {(?n)^\.param MC_MM_SWITCH=CACE\\\{mismatch\\\} MC_PR_SWITCH=0} $text] \
        [regexp {(?n)^\.option seed=CACE\\\{seed\\\} gmin=1e-15$} $text] \
        [regexp {(?n)^\.temp CACE\\\{temperature\\\}$} $text] \
        [regexp {(?n)^\.param vdd=CACE\\\{vdd\\\}$} $text] \
        [regexp {(?n)^echo CACE\\\{corner\\\} CACE\\\{seed\\\} > CACE\\\{filename\\\}_CACE\\\{N\\\}\.data\n\.endc$} $text] \
        [regexp {pwl\(\\\{0\\\} \\\{vdd\\\}} $text] [regexp {(?n)^\.end$} $text] \
        [regexp {value="(.*)"\}\n$} $text -> value] [regexp {(^|[^\\])[{}]} $value]
} -result {1 1 1 1 1 1 1 1 0 1 0}

# RESULTS
set cace_expected {
    {write.t90_ns tt nominal 4.424} {write.vstress_v tt nominal 1.7}
    {write.t90_ns tt 1 4.0154} {write.vstress_v tt 1 1.7}
    {write.t90_ns tt 2 3.0087} {write.vstress_v tt 2 1.70001}
    {retention.tret_us tt nominal 104110} {retention.lower_bound tt nominal 0}
    {retention.v0_release_v tt nominal 1.839197e-01} {retention.v1_release_v tt nominal 1.086329e+00}
    {retention.tret_us tt 1 104687} {retention.lower_bound tt 1 0}
    {retention.v0_release_v tt 1 1.813812e-01} {retention.v1_release_v tt 1 1.085894e+00}
    {retention.tret_us tt 2 104404} {retention.lower_bound tt 2 0}
    {retention.v0_release_v tt 2 1.837717e-01} {retention.v1_release_v tt 2 1.084631e+00}
}

test cace-results {every record of the committed run} -body {
    expr {[lsort [::bugram::cace::results gc2t $cace_small $cace_case]] eq [lsort $cace_expected]}
} -result 1

test cace-results-order {the reader gives samples by their seed, not by their folder} -body {
    set folder [cace_copy swapped {
        {parameters/write_tt_mc/run_0/write_0.data 11001 11002}
        {parameters/write_tt_mc/run_1/write_1.data 11002 11001}
    }]
    lsort [lsearch -all -inline -index 0 [::bugram::cace::results gc2t $cace_small $folder] write.t90_ns]
} -result {{write.t90_ns tt 1 3.0087} {write.t90_ns tt 2 4.0154} {write.t90_ns tt nominal 4.424}}

foreach {name edits options expected} {
    no_output     {{parameters/write_tt_mc/run_1/ngspice_stdout.out}}
        small {cace: no ngspice output */write_tt_mc/run_1/ngspice_stdout.out}
    no_data       {{parameters/retention_tt/run_0/retention_0.data}}
        small {cace: 0 result files (.data) in */retention_tt/run_0, not one}
    no_run        {{parameters/retention_tt_mc/run_1}}
        small {cace: parameter retention_tt_mc has 1 runs in */retention_tt_mc, not 2}
    no_parameter  {{parameters/write_tt}}
        small {cace: no results of parameter write_tt in *}
    garbled_value {{parameters/write_tt_mc/run_0/ngspice_stdout.out {t90_ns = 4.0154} {t90_ns = 4.0I54}}}
        small {cace: t90_ns is '4.0I54', not a number, in */write_tt_mc/run_0/ngspice_stdout.out}
    no_value      {{parameters/retention_tt/run_0/ngspice_stdout.out {tret_us = 104110} {tret_us =}}}
        small {cace: tret_us is '', not a number, in */retention_tt/run_0/ngspice_stdout.out}
    garbled_seed  {{parameters/write_tt_mc/run_0/write_0.data 11001 11O01}}
        small {cace: */write_0.data has seed 11O01, which no run of write_tt_mc has}
    nominal_seed  {{parameters/write_tt/run_0/write_0.data {tt 1} {tt 11001}}}
        small {cace: */write_0.data has seed 11001, which no run of write_tt has}
    short_data    {{parameters/write_tt_mc/run_0/write_0.data {tt 11001} tt}}
        small {cace: */write_0.data does not hold a corner and a seed}
    other_corner  {{parameters/write_tt_mc/run_0/write_0.data {tt 11001} {ss 11001}}}
        small {cace: */write_0.data is of corner ss, not tt}
    same_seed     {{parameters/write_tt_mc/run_1/write_1.data 11002 11001}}
        small {cace: parameter write_tt_mc has sample 1 twice, in */run_0 and */run_1}
    other_init    {{parameters/write_tt/run_0/.spiceinit num_threads=1 num_threads=4}}
        small {cace: */write_tt/run_0/.spiceinit is not the .spiceinit of the plain ngspice path}
    no_init       {{parameters/retention_tt_mc/run_1/.spiceinit}}
        small {cace: */retention_tt_mc/run_1/.spiceinit is not the .spiceinit of the plain ngspice path}
    more_samples  {}
        {-corners tt -mc 3 -seed 11 -benches {write retention}} {cace: parameter write_tt_mc has 2 runs in */write_tt_mc, not 3}
    other_seed    {}
        {-corners tt -mc 2 -seed 12 -benches {write retention}} {cace: */write_0.data has seed 11001, which no run of write_tt_mc has}
    more_benches  {}
        {-corners tt -mc 2 -seed 11 -benches {write retention hold}} {cace: no results of parameter hold_tt in *}
} {
    test cace-results-$name "a missing or garbled result is refused ($name)" -body {
        set folder [cace_copy $name $edits]
        set options [expr {$options eq "small" ? $cace_small : [::bugram::bench::Options $options]}]
        cace_error {::bugram::cace::results gc2t $options $folder}
    } -match glob -result $expected
}

# VERDICTS
test cace-verdicts-pass {a summary where every figure passes} -body {
    ::bugram::cace::verdicts [file join $cace_case summary.md] $cace_small
} -result {}

test cace-verdicts-fail {a figure beyond its limit is listed by its parameter} -body {
    set folder [cace_copy fail {{summary.md "          any |      4.424 |   Pass" "          any |      4.424 |   Fail"}}]
    ::bugram::cace::verdicts [file join $folder summary.md] $cace_small
} -result {{write_tt t90_ns}}

test cace-verdicts-error {a parameter that did not run is refused} -body {
    set folder [cace_copy error {{summary.md "      1.7 |   Pass" "      1.7 |   Error"}}]
    cace_error {::bugram::cace::verdicts [file join $folder summary.md] $cace_small}
} -match glob -result {cace: CACE gives write at tt, nominal devices the status Error*}

test cace-verdicts-garbled {a row of the wrong width is refused} -body {
    set folder [cace_copy columns {{summary.md "| ngspice              | t90_ns " "| t90_ns "}}]
    cace_error {::bugram::cace::verdicts [file join $folder summary.md] $cace_small}
} -match glob -result {cace: */summary.md has a row of 9 columns, not 10: *}

test cace-verdicts-missing {a missing summary is refused} -body {
    cace_error {::bugram::cace::verdicts [file join $cace_scratch none summary.md] $cace_small}
} -match glob -result {cace: no summary */none/summary.md}

test cace-verdicts-no-row {a figure without a row in the summary is refused} -body {
    set folder [cace_copy no_row {}]
    set file [file join $folder summary.md]
    cace_write $file [regsub {(?n)^\| retention at tt, nominal devices \| ngspice +\| lower_bound .*\n} [cace_read $file] ""]
    cace_error {::bugram::cace::verdicts $file $cace_small}
} -match glob -result {cace: */summary.md has no row of lower_bound in 'retention at tt, nominal devices'}

test cace-verdicts-unknown-row {a row of a figure that the call does not keep is refused} -body {
    set folder [cace_copy unknown_row {{summary.md "| retention at tt, nominal devices | ngspice              | lower_bound " "| retention at tt, nominal devices | ngspice              | lower_bound_v "}}]
    cace_error {::bugram::cace::verdicts [file join $folder summary.md] $cace_small}
} -match glob -result {cace: */summary.md has a row of lower_bound_v in 'retention at tt, nominal devices', which the call does not run}

test cace-verdicts-other-call {a summary of another call is refused} -body {
    set options [::bugram::bench::Options {-corners tt -mc 2 -seed 11 -benches write}]
    cace_error {::bugram::cace::verdicts [file join $cace_case summary.md] $options}
} -match glob -result {cace: */summary.md has a row of tret_us in 'retention at tt, nominal devices', which the call does not run}

test cace-verdicts-short {a summary without a parameter of the call is refused} -body {
    set options [::bugram::bench::Options {-corners tt -mc 2 -seed 11 -benches {write retention hold}}]
    cace_error {::bugram::cace::verdicts [file join $cace_case summary.md] $options}
} -match glob -result {cace: */summary.md has no row of margin1_mv in 'hold at tt, nominal devices'}

test cace-verdicts-twice {a figure with two rows is refused} -body {
    set folder [cace_copy twice {{summary.md "| write at tt, nominal devices | ngspice              | vstress_v " "| write at tt, nominal devices | ngspice              | t90_ns "}}]
    cace_error {::bugram::cace::verdicts [file join $folder summary.md] $cace_small}
} -match glob -result {cace: */summary.md has two rows of t90_ns in 'write at tt, nominal devices'}

# LIMITS OF A CALL
test cace-table {the limits, notes and stretch rows of each parameter of a call} -body {
    set table [::bugram::cace::table gc2t $cace_small]
    list [dict keys $table] [dict get $table write_tt limits] [dict get $table retention_tt limits] \
        [dict get $table retention_tt_mc limits] [dict get $table retention_tt stretch] [dict get $table retention_tt_mc stretch]
} -result {{write_tt write_tt_mc retention_tt retention_tt_mc} {t90_ns {any any {}} vstress_v {any 1.95 stress}} {tret_us {100 any retention_nominal} lower_bound {any any {}} v0_release_v {any any {}} v1_release_v {any any {}}} {tret_us {100 any retention} lower_bound {any any {}} v0_release_v {any any {}} v1_release_v {any any {}}} {retention_tt_1ms retention_85c} {}}

foreach {name line expected} {
    min_word      {min = "ten"}     {min 'ten', not a number}
    max_nan       {max = nan}       {max 'nan', not a number}
    max_inf       {max = inf}       {max 'inf', not a number}
    samples_word  {samples = "40x"} {samples '40x', not a whole number}
    stretch_word  {stretch = "yes"} {stretch 'yes', not true or false}
} {
    test cace-rows-limit-$name "a garbled limit is refused ($line)" -body {
        set file [cace_write [file join $cace_scratch toml $name.toml] "\[\[spec\]\]\nname = \"hold_1\"\nfigure = \"hold.margin1_mv\"\n$line\n"]
        cace_error {::bugram::cace::rows $file}
    } -match glob -result "cace: row hold_1 of */$name.toml has $expected"
}

# THE CACE PATH'S VERDICTS
# The committed run with vstress_v of the nominal write at tt raised to
# 1.96 V, above the 1.95 V of the row stress, and the summary's verdict of it.
proc cace_path {name status} {
    set folder [cace_copy $name [list \
        {parameters/write_tt/run_0/ngspice_stdout.out {vstress_v = 1.7} {vstress_v = 1.96}} \
        [list summary.md "|         1.95 |        1.7 |   Pass" "|         1.95 |       1.96 |   $status"]]]
    set failed [::bugram::cace::verdicts [file join $folder summary.md] $::cace_small]
    set records [::bugram::bench::Sorted [::bugram::cace::results gc2t $::cace_small $folder] $::cace_small]
    return [::bugram::bench::verdicts [::bugram::cace::table gc2t $::cace_small] $records cace $failed]
}

set cace_left {{bench: retention_tt_1ms: a stretch row, which gates nothing, left to signoff} {bench: retention_85c: a stretch row, which gates nothing, left to signoff}}

test cace-path-beyond {the CACE path prints a figure beyond its limit as the plain path does} -body {
    cace_path beyond Fail
} -result [list {bench: write.vstress_v at tt nominal is 1.96, above its maximum 1.95 (stress)} {*}$cace_left]

test cace-path-differ {a summary that passes a figure judged beyond its limit is named} -body {
    cace_path differ Pass
} -result [list {bench: write.vstress_v at tt nominal is 1.96, above its maximum 1.95 (stress)} {*}$cace_left \
    {bench: CACE's verdicts differ from the limits judged here, failed by the limits here alone: vstress_v in write_tt}]

# RUN
test cace-run-no-venv {a missing CACE venv is refused before anything runs} -setup {
    set cace_venv $::bugram::cace::venv
    set ::bugram::cace::venv [file join $cace_scratch novenv]
} -body {
    cace_error {::bugram::cace::run gc2t $cace_small}
} -cleanup {
    set ::bugram::cace::venv $cace_venv
} -match glob -result {cace: no CACE at */novenv/bin/cace; make cace installs it}

cleanupTests
