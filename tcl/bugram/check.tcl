namespace eval ::bugram::check {}

proc ::bugram::check::run {args} {
    set block [::bugram::options::block check $args]
    ::bugram::options::parse check {} [lrange $args 1 end]
    ::bugram::options::pdk_root check
    return [::bugram::signoff run [file join signoff $block.toml] --only drc,lvs]
}

# Run signoff from the project root, pass its output through and return its status.
proc ::bugram::signoff {args} {
    set here [pwd]
    cd $::bugram::root
    set status [catch {exec signoff {*}$args >@stdout 2>@stderr} message options]
    cd $here
    if {!$status} {
        return 0
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        return [lindex [dict get $options -errorcode] 2]
    }
    error "signoff: $message"
}
