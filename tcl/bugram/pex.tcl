namespace eval ::bugram::pex {}

proc ::bugram::pex::run {args} {
    set block [::bugram::options::block pex $args]
    ::bugram::options::parse pex {} [lrange $args 1 end]
    ::bugram::options::pdk_root pex
    return [::bugram::signoff extract [file join signoff $block.toml]]
}
