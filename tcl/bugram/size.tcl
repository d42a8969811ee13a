namespace eval ::bugram::size {}

proc ::bugram::size::run {args} {
    error "size: not built yet; see signoff/pending"
}
