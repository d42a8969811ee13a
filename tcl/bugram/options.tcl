namespace eval ::bugram::options {}

# Parse args against a dict of option -> default; a block name may come first.
proc ::bugram::options::parse {command spec arguments} {
    set values $spec
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![dict size $spec]} {
            error "$command: unknown option '$option'; $command takes none"
        }
        if {![dict exists $spec $option]} {
            error "$command: unknown option '$option'; allowed: [join [dict keys $spec] {, }]"
        }
        if {![llength $arguments]} {
            error "$command: option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set values $option $value
    }
    return $values
}

proc ::bugram::options::block {command arguments} {
    set block [lindex $arguments 0]
    if {$block eq "" || [string match -* $block]} {
        error "$command: name a block; allowed: [join $::bugram::blocks {, }]"
    }
    if {$block ni $::bugram::blocks} {
        error "$command: unknown block '$block'; allowed: [join $::bugram::blocks {, }]"
    }
    return $block
}

proc ::bugram::options::pdk_root {command} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "$command: PDK_ROOT is not set; set it to the folder that holds sky130A"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        error "$command: PDK_ROOT $::env(PDK_ROOT) holds no sky130A"
    }
    return $::env(PDK_ROOT)
}
