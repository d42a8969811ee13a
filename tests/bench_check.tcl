# Nominal retention at tt from both paths of bench against the sign-off run
# of the same deck, which must have run first. A gap beyond 0.5 % fails.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram

namespace eval ::benchcheck {
    variable tolerance 0.005
}

# A figure of the sign-off run from its spec/values.csv (row,where,value,...)
proc ::benchcheck::signoff_value {file row where} {
    if {![file readable $file]} {
        error "no sign-off figures in $file; run signoff first"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line $lines {
        lassign [split $line ,] name at value
        if {$name eq $row && $at eq $where} {
            if {![string is double -strict $value] || ![expr {abs($value) < Inf}]} {
                error "$file: $row at $where is '$value', not a number"
            }
            return $value
        }
    }
    error "$file has no $row at $where"
}

proc ::benchcheck::bench_value {records figure} {
    foreach record $records {
        lassign $record name corner sample value
        if {$name eq $figure && $corner eq "tt" && $sample eq "nominal"} {
            return $value
        }
    }
    error "no $figure at tt in the records"
}

proc ::benchcheck::agrees {value reference} {
    variable tolerance
    if {$reference == 0} {
        return [expr {$value == 0}]
    }
    return [expr {abs(double($value) / $reference - 1) <= $tolerance}]
}

# CACE on a datasheet of these options only. The committed datasheet of the
# user's call is put back afterwards.
proc ::benchcheck::cace_once {block options} {
    set file [file join $::bugram::root cace $block.yaml]
    set channel [open $file]
    set committed [read $channel]
    close $channel
    try {
        ::bugram::cace::datasheet $block $options [::bugram::bench::command_line $block $options]
        return [::bugram::cace::run $block $options]
    } finally {
        ::bugram::tables::Write $file $committed
    }
}

proc ::benchcheck::main {root} {
    set values [file join $root build signoff gc2t spec values.csv]
    if {[catch {signoff_value $values retention_nominal tt} reference]} {
        puts stderr "bench_check: $reference"
        return 1
    }
    set status 0
    set options [::bugram::bench::Options {-corners tt -mc 0 -benches retention -jobs 1}]
    foreach {path script} {
        ngspice {::bugram::bench::ngspice gc2t $options}
        CACE    {cace_once gc2t $options}
    } {
        if {[catch {bench_value [eval $script] retention.tret_us} value]} {
            puts stderr "bench_check: $path: $value"
            set status 1
            continue
        }
        set verdict [expr {[agrees $value $reference] ? "agrees" : "differs"}]
        puts [format "bench_check: retention.tret_us at tt, nominal: %s %g us, signoff %g us, ratio %.4f, %s" \
            $path $value $reference [expr {double($value) / $reference}] $verdict]
        if {$verdict ne "agrees"} {
            set status 1
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::benchcheck::main $root]
}
