namespace eval ::bugram::runs {
    variable spiceinit "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
}

proc ::bugram::runs::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# One folder per run, with its own .spiceinit so that no HOME or project
# setting reaches ngspice.
proc ::bugram::runs::folder {dir deck text} {
    variable spiceinit
    file delete -force $dir
    file mkdir $dir
    ::bugram::tables::Write [file join $dir .spiceinit] $spiceinit
    ::bugram::tables::Write [file join $dir $deck] $text
    return $dir
}

# POOL
# Runs `ngspice -b DECK` in each folder, at most jobs at once, and calls
# finished with the folder, the exit status and the seconds it took, in the
# order the runs end.
proc ::bugram::runs::pool {folders deck jobs finished} {
    if {$jobs <= 0} {
        set jobs [cores]
    }
    set queue $folders
    set running {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue dir]
            Start $dir $deck
            dict set running $dir [clock milliseconds]
        }
        after 100
        dict for {dir started} $running {
            set file [file join $dir status]
            if {[file isdirectory $dir] && ![file exists $file]} {
                continue
            }
            dict unset running $dir
            # a folder removed under a running job ends that job as failed
            set status removed
            if {[file exists $file]} {
                set status [string trim [::bugram::tables::Read $file]]
            }
            {*}$finished $dir $status [expr {([clock milliseconds] - $started) / 1000.0}]
        }
    }
}

proc ::bugram::runs::Start {dir deck} {
    file delete -force [file join $dir status]
    exec sh -c {cd "$1" && { ngspice -b "$2" >out.log 2>&1; echo $? >status.tmp; mv status.tmp status; }} sh $dir $deck &
}

# FIGURES
# The named figures of a run's output, from its lines `name = number`. Each
# must be printed, as a finite number, and with one value however often it
# is printed.
proc ::bugram::runs::figures {file names} {
    set printed {}
    foreach line [split [::bugram::tables::Read $file] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} {
            dict lappend printed $name $value
        }
    }
    set values {}
    foreach name $names {
        if {![dict exists $printed $name]} {
            error "no $name in $file"
        }
        set distinct [lsort -unique [dict get $printed $name]]
        if {[llength $distinct] > 1} {
            error "$name is printed as [join $distinct { and }] in $file"
        }
        set value [lindex $distinct 0]
        if {![::bugram::compare::is_number $value]} {
            error "$name is '$value', not a number, in $file"
        }
        dict set values $name $value
    }
    return $values
}
