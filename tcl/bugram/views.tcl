namespace eval ::bugram::views {}

proc ::bugram::views::run {args} {
    error "views: not built yet; see signoff/pending"
}
