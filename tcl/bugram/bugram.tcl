package require Tcl 8.6
package provide bugram 0.1

namespace eval ::bugram {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $library]]
    variable blocks {gc2t}
    variable commands {layout check pex size bench compare views}
}

foreach file {kit/sky130.tcl geometry.tcl design.tcl magic.tcl options.tcl
              cells/gc2t.tcl cells/gc2t_tile.tcl cells/gc2t_array.tcl
              edges.tcl layout.tcl check.tcl pex.tcl tables.tcl size.tcl runs.tcl
              bench.tcl cace.tcl compare.tcl views.tcl} {
    source [file join $::bugram::library $file]
}
unset file

proc ::bugram::kits {} {
    set kits {}
    foreach ns [namespace children ::bugram::kit] {
        lappend kits [namespace tail $ns]
    }
    return [lsort $kits]
}

namespace eval ::bugram {
    namespace ensemble create -command ::bugram -map {
        layout ::bugram::layout::run
        check  ::bugram::check::run
        pex    ::bugram::pex::run
        size   ::bugram::size::run
        bench  ::bugram::bench::run
        compare ::bugram::compare::run
        views  ::bugram::views::run
    } -unknown ::bugram::Unknown
}

proc ::bugram::Unknown {ensemble command args} {
    variable commands
    error "unknown command '$command'; allowed: [join $commands {, }]"
}
