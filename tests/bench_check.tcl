# Nominal retention at tt from both paths of bench against the sign-off run
# of the same deck, which must have run first. A gap beyond 0.5 % fails.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram

set tolerance 0.005
set values [file join $root build signoff gc2t spec values.csv]

proc signoff_value {file row where} {
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line $lines {
        lassign [split $line ,] name at value
        if {$name eq $row && $at eq $where} {
            if {![string is double -strict $value]} {
                error "$file: $row at $where is '$value'"
            }
            return $value
        }
    }
    error "$file has no $row at $where"
}

proc bench_value {records figure} {
    foreach record $records {
        lassign $record name corner sample value
        if {$name eq $figure && $corner eq "tt" && $sample eq "nominal"} {
            return $value
        }
    }
    error "no $figure at tt in the records"
}

set status 0
if {[catch {signoff_value $values retention_nominal tt} reference]} {
    puts stderr "bench_check: $reference"
    exit 1
}
set options [::bugram::bench::Options {-corners tt -mc 0 -benches retention -jobs 1}]
foreach {path script} {
    ngspice {::bugram::bench::ngspice gc2t $options}
    CACE    {::bugram::cace::run gc2t $options}
} {
    if {[catch {bench_value [eval $script] retention.tret_us} value]} {
        puts stderr "bench_check: $path: $value"
        set status 1
        continue
    }
    set ratio [expr {$value / $reference}]
    set verdict [expr {abs($ratio - 1) <= $tolerance ? "agrees" : "differs"}]
    puts [format "bench_check: retention.tret_us at tt, nominal: %s %g us, signoff %g us, ratio %.4f, %s" $path $value $reference $ratio $verdict]
    if {$verdict ne "agrees"} {
        set status 1
    }
}
exit $status
