# Predictions of size for the committed gc2t sizes (MW and MR 0.42/0.25 um,
# VNEG -0.8 V) against bench results of the same sizes. compare must flag no
# retention line; the size faults make it flag one.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram

# The retention lines that compare flagged, each once
proc ::size_fault_flagged {text} {
    return [lsort -unique [lsearch -all -inline -regexp [split $text \n] {^retention_us\s.*\sflagged$}]]
}

if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

set case [file join $root tests cases compare fault]
set out [file join $root build compare fault]
file delete -force $out
file mkdir $out

if {[catch {
    set channel [open [file join $case case.tcl]]
    set fixed [read $channel]
    close $channel
    set options [::bugram::size::Options [dict get $fixed call]]
    set result [::bugram::size::predict $options [dict get $fixed size]]
    ::bugram::size::write [file join $out gc2t.tcl] $options $result
    ::bugram::compare::report gc2t [file join $out gc2t.tcl] [file join $case bench.csv]
} text]} {
    puts stderr "size_fault: $text"
    exit 1
}
puts -nonewline $text

set flagged [size_fault_flagged $text]
if {[llength $flagged]} {
    puts "size_fault: compare flags retention:"
    foreach line $flagged {
        puts "    $line"
    }
    exit 1
}
puts "size_fault: compare flags no retention line"
