namespace eval ::bugram::bench {}

proc ::bugram::bench::run {args} {
    error "bench: not built yet; see signoff/pending"
}
