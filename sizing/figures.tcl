set ::script [file tail $::argv0]
set ::sizing [file dirname [file normalize [info script]]]

proc fail {message} {
    puts stderr "$::script: $message"
    exit 1
}

proc design_values {} {
    lappend ::auto_path [file join [file dirname $::sizing] tcl]
    if {[catch {package require bugram} message]} {
        fail "cannot load bugram: $message"
    }
    if {[catch {::bugram::design::load gc2t} design]} {
        fail $design
    }
    return $design
}

proc is_figure {value} {
    return [expr {[string is double -strict $value] || $value eq "inf"}]
}

# Figures of a run are "name = value" lines in DIR/figures.txt.
proc read_figures {dir} {
    set file [file join $dir figures.txt]
    if {![file readable $file]} {
        fail "$file: no such file"
    }
    set channel [open $file]
    set figures {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*) = (\S+)$} $line -> name value] || ![is_figure $value]} {
            close $channel
            fail "$file:$number: not a figure: $line"
        }
        dict set figures $name $value
    }
    close $channel
    return $figures
}

proc figure {dir name} {
    set figures [read_figures $dir]
    if {![dict exists $figures $name]} {
        fail "[file join $dir figures.txt]: no figure $name"
    }
    return [dict get $figures $name]
}

proc write_figures {dir figures} {
    if {![dict size $figures]} {
        fail "$dir: no figures"
    }
    set label [string map {/ .} [file join [file tail [file dirname $dir]] [file tail $dir]]]
    set channel [open [file join $dir figures.txt.new] w]
    dict for {name value} $figures {
        puts $channel "$name = $value"
        puts "$label.$name = $value"
    }
    close $channel
    file rename -force [file join $dir figures.txt.new] [file join $dir figures.txt]
}

# A table is whitespace-separated numbers under one header line of names.
proc read_table {file} {
    if {![file readable $file]} {
        fail "$file: no such file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set rows {}
    set header {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {![llength $header]} {
            set header $words
            continue
        }
        if {[llength $words] != [llength $header]} {
            fail "$file:$number: [llength $words] columns under a header of [llength $header]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                fail "$file:$number: not a number: $word"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        fail "$file: fewer than two rows"
    }
    return [list $header $rows]
}

proc column {table name} {
    lassign $table header rows
    set index [lsearch -exact $header $name]
    if {$index < 0} {
        fail "no column $name in a table with [join $header {, }]"
    }
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}
