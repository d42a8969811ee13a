set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram
source [file join $root tests slice.tcl]

set slices [file join $root tests cases tables sky130 fs]
set scratch [file join $root build tests size found]
file delete -force $scratch
file mkdir $scratch

proc lines_of {file} {
    set channel [open $file]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc write_lines {file lines} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
}

proc hand_result {} {
    return [dict create candidate {0.42 0.25 0.42 0.25 -0.80 0} area 3.8951 tried 1 unpredicted 0 metal {} z 2.16 \
        figures {fs {zero_v 0.1568 one_v 1.031 stress_v 1.7 retention_us {nominal 42800 worst 16000}}}]
}

# CASES
# Each returns what went wrong, or "" when the product code does what it should.
# They were found failing and mended; size.test runs them.

proc one_geometry {} {
    set file [file join $::scratch one_geometry.tsv]
    ::slice::cut [file join $::slices pfet_01v8_hvt.tsv] $file 0.42 0.25 {0 0.1} {0.45 0.6 0.75} {0 0.1}
    if {[catch {::bugram::tables::load_file miss/one_geometry $file} message]} {
        return "a table of one W and one L is refused, though W and L are never interpolated ($message)"
    }
    return ""
}

proc location_ignored {} {
    set lines [lines_of [file join $::slices pfet_01v8_hvt.tsv]]
    foreach folder {first second} {
        write_lines [file join $::scratch $folder sky130 fs pfet_01v8_hvt.tsv] $lines
    }
    set ::bugram::tables::location [file join $::scratch first]
    ::bugram::tables::open_table sky130 fs pfet_01v8_hvt
    set ::bugram::tables::location [file join $::scratch second]
    set handle [::bugram::tables::open_table sky130 fs pfet_01v8_hvt]
    set file $::bugram::tables::loaded($handle)
    set ::bugram::tables::location ""
    array unset ::bugram::tables::loaded sky130/fs/*
    if {[file tail [file dirname [file dirname [file dirname $file]]]] ne "second"} {
        return "open_table with the location moved to another folder returns the table already read from $file"
    }
    return ""
}

proc search_location {} {
    set folder [file join $::scratch empty]
    file mkdir $folder
    catch {::bugram::size::run -tables $folder -corners fs}
    set left $::bugram::tables::location
    set ::bugram::tables::location ""
    if {$left ne ""} {
        return "bugram size leaves ::bugram::tables::location at its -tables folder $left"
    }
    return ""
}

proc worst_sense {} {
    if {![catch {::bugram::size::worst big {1 2}} value]} {
        return "worst takes the unknown sense 'big' and returns $value"
    }
    return ""
}

proc tret_inf {} {
    if {![catch {::bugram::size::Options {-tret 1e400}} options]} {
        return "-tret 1e400 is taken as [dict get $options -tret] s"
    }
    return ""
}

proc tsense_write {} {
    if {[catch {::bugram::size::Options {-tsense 200n -corners fs}} options]} {
        return ""
    }
    set file [file join $::scratch tsense.tcl]
    ::bugram::size::write $file $options [hand_result]
    if {[catch {::bugram::design::load gc2t $file} message]} {
        return "-tsense 200n is taken, and the design written with it is refused ($message)"
    }
    return ""
}

proc corners_repeat {} {
    if {![catch {::bugram::size::Options {-corners {fs fs}}}]} {
        return "-corners {fs fs} is taken with fs twice"
    }
    return ""
}

proc command_line {} {
    set options [::bugram::size::Options {-corners {ss fs}}]
    set line [::bugram::size::command_line $options]
    if {[catch {::bugram::size::Options [lrange [split $line " "] 2 end]} message]} {
        return "the written command line '$line' does not parse back ($message)"
    }
    return ""
}

# The values cache is keyed on the size and the time in whole seconds.
proc stale_cache {} {
    set lines [lines_of [file join $::slices pfet_01v8_hvt.tsv]]
    set fields [split [lindex $lines 19] \t]
    lset fields 5 [string map {e x} [lindex $fields 5]]
    set garbled [lreplace $lines 19 19 [join $fields \t]]
    set file [file join $::scratch stale.tsv]
    for {set try 0} {$try < 3} {incr try} {
        write_lines $file $lines
        set before [file mtime $file]
        ::bugram::tables::load_file miss/stale_good $file
        write_lines $file $garbled
        if {[file mtime $file] == $before} {
            break
        }
    }
    if {[file mtime $file] != $before} {
        error "the two writes never fell within one second"
    }
    if {![catch {::bugram::tables::load_file miss/stale_bad $file}]} {
        return "a letter written into line 20 within the same second as the valid table loads from the values cache"
    }
    return ""
}

# Only the first and last row of a geometry are checked against the grid.
proc row_off_grid {} {
    set lines [lines_of [file join $::slices pfet_01v8_hvt.tsv]]
    set swapped [lreplace $lines 8 9 [lindex $lines 9] [lindex $lines 8]]
    set file [file join $::scratch swapped.tsv]
    write_lines $file $swapped
    if {![catch {::bugram::tables::load_file miss/swapped $file}]} {
        set value [::bugram::tables::value miss/swapped 0.42 0.25 id 0.1 0.45 0]
        return "lines 9 and 10 swapped load, and id at VGS 0.1 V VDS 0.45 V reads $value, the row of VGS 0 VDS 0.6 V"
    }
    return ""
}

proc nokit_message {} {
    set misses {}
    foreach script {{::bugram::tables::devices nokit pfet_01v8_hvt} {::bugram::tables::open_table nokit fs pfet_01v8_hvt}} {
        if {![catch $script message]} {
            lappend misses "[lindex $script 0] takes nokit"
        } elseif {![string match "tables: *nokit*allowed: sky130" $message]} {
            lappend misses "[namespace tail [lindex $script 0]] nokit fails with '$message', naming no allowed kit"
        }
    }
    return [join $misses "; "]
}
