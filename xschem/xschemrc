source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set bugram_xschem [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$bugram_xschem
lappend auto_path [file join [file dirname $bugram_xschem] tcl]
package require bugram
