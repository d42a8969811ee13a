package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing partner.tcl]

set cases [file join $root tests cases]
set tile [file join $cases coupling_tile.spice]

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {![string is double -strict $b] || abs($a - $b) > 1e-9 * max(1.0, abs($a))} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Operating-point figures in aF, the same at both levels and every corner.
proc csn_figures {} {
    set figures {}
    foreach level {1 0} {
        foreach {name value} {
            level_v 0.9 ac_af 812
            mr_cgg 130 mr_cgs 10 mr_cgd -20 mr_cgb -120 mr_cgso 90 mr_cgdo 90 mr_cgbo 0
            mw_capbd 250 mw_capbs 200 mw_cgdo 30 mw_cgso 31
        } {
            dict set figures csn$level.$name $value
        }
    }
    return $figures
}

proc storage_all {netlist figures} {
    set storage {}
    foreach corner $::coupling::corners {
        foreach level {1 0} {
            dict set storage $corner $level [::coupling::storage $netlist $figures fixture $level]
        }
    }
    return $storage
}

proc fresh_all {} {
    set fresh {}
    foreach corner $::coupling::corners {
        dict set fresh $corner {1 1.1 0 0.2}
    }
    return $fresh
}

# Runs the script as make does and returns its exit code and its error output.
proc run_script {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root sizing coupling.tcl] {*}$args} message options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $message]
    }
    return [list 0 $message]
}

set scratch [file join $root build tests coupling]
file delete -force $scratch
file mkdir $scratch

set netlist [::coupling::parse $tile]
set design {vdd 0.9 vneg -0.8}

# PARSER
test coupling-number {SPICE values with and without a scale letter} -body {
    lmap text {68.24a 6.824e-17 0.1f 1meg 2.5 1e-15F} {::coupling::number $text}
} -match near -result {6.824e-17 6.824e-17 1e-16 1e6 2.5 1e-30}

test coupling-wiring {capacitors on x00_sn by net, the RC piece merged and the self capacitor dropped} -body {
    set wiring [::coupling::wiring $netlist x00_sn]
    lmap net {x10_sn WWL0 VSS RWL0} {dict get $wiring $net}
} -match near -result {70e-18 40e-18 100e-18 10e-18}

test coupling-wiring-nets {the nets with a capacitor to x00_sn} -body {
    lsort [dict keys [::coupling::wiring $netlist x00_sn]]
} -result {RWL0 VSS WWL0 x10_sn}

test coupling-sum {sum of the extracted capacitors on x00_sn} -body {
    ::coupling::sum [::coupling::wiring $netlist x00_sn]
} -match near -result [expr {(50 + 20 + 40 + 100 + 10) * 1e-18}]

test coupling-devices {MR and MW of x00 from their terminals} -body {
    lmap device [::coupling::cell_devices $netlist x00_sn] {dict get $device name}
} -result {X1 X4}

test coupling-probe {ngspice names of the devices inside the tile instance} -body {
    lmap device [::coupling::cell_devices $netlist x00_sn] {::coupling::probe $device}
} -result {m.xt.x1.msky130_fd_pr__nfet_01v8_lvt m.xt.x4.msky130_fd_pr__pfet_01v8_hvt}

# STORAGE NODE AND STEPS
test coupling-storage {C_SN is wiring, the whole MR gate, MW junction and overlap} -body {
    set info [::coupling::storage $netlist [csn_figures] fixture 1]
    list [dict get $info wiring] [dict get $info gate] [dict get $info total]
} -match near -result [list 220.0 [expr {130 + 90 + 90}] [expr {220 + 310 + 250 + 30}]]

test coupling-storage-device {device couplings go to the net on the other terminal} -body {
    set device [dict get [::coupling::storage $netlist [csn_figures] fixture 1] device]
    lmap net {RWL0 RBL0 VSS VDD WWL0} {dict get $device $net}
} -match near -result [list [expr {90 - 10}] [expr {90 + 20}] [expr {0 + 120}] 250 30]

test coupling-step {partner row: 70 aF with a 0.9 V swing on 810 aF} -body {
    ::coupling::step 70.0 [::coupling::swing $design {1 1.1 0 0.2} x10_sn] 810.0
} -match near -result [expr {70.0 * (1.1 - 0.2) / 810.0 * 1000.0}]

test coupling-table-partner {the partner row of the table for a stored 1} -body {
    set text [::coupling::table $netlist $design [storage_all $netlist [csn_figures]] [fresh_all] fixture]
    set rows [lsearch -all -inline [split $text \n] "| x10_sn |*"]
    lindex $rows 0
} -result [format "| x10_sn | partner rewritten | 70.0 | 0.0 | 0.900 | %s |" \
    [join [lrepeat 5 [format %.1f [expr {70.0 * 0.9 / 810.0 * 1000.0}]]] { | }]]

test coupling-table-wwl {the own WWL row adds MW's overlap to the wiring} -body {
    set text [::coupling::table $netlist $design [storage_all $netlist [csn_figures]] [fresh_all] fixture]
    lindex [split [lindex [lsearch -all -inline [split $text \n] "| WWL0 |*"] 0] |] 6
} -result " [format %.1f [expr {(40.0 + 30.0) * 1.7 / 810.0 * 1000.0}]] "

test coupling-table-first-line {the table says what generated it} -body {
    set text [::coupling::table $netlist $design [storage_all $netlist [csn_figures]] [fresh_all] fixture]
    lindex [split $text \n] 0
} -match glob -result {Generated by sizing/coupling.tcl from fixture *}

# PARTNER REPORT
proc partner_results {step step0} {
    set results {}
    foreach corner $::coupling::corners {
        dict set results $corner [dict create partner.fresh1_v 1.1 partner.fresh0_v 0.2 \
            partner.sn1_v 1.1 partner.sn0_v 0.2 partner.rewritten0_v 0.2 partner.rewritten1_v 1.1 \
            partner.start_mv 0.1 partner.start0_mv 0.1 partner.edge_mv $step partner.edge0_mv $step0 \
            partner.step_mv $step partner.step0_mv $step0]
    }
    return $results
}

test coupling-partner-ratio {transient step over the table's 70 aF x 0.9 V / 810 aF} -body {
    lassign [::partner::report $netlist [storage_all $netlist [csn_figures]] [partner_results 70.0 77.0] fixture] text
    lindex [split [lindex [lsearch -all -inline [split $text \n] "| ss | 1 |*"] 0] |] end-1
} -result " [format %.2f [expr {70.0 / (70.0 * 0.9 / 810.0 * 1000.0)}]] "

test coupling-partner-agree {steps within 20 % of the table pass} -body {
    lindex [::partner::report $netlist [storage_all $netlist [csn_figures]] [partner_results 70.0 90.0] fixture] 1
} -result {}

test coupling-partner-disagree {a step 36 % under the table is named at every corner} -body {
    lindex [::partner::report $netlist [storage_all $netlist [csn_figures]] [partner_results 70.0 50.0] fixture] 1
} -result {{tt (stored 0)} {ss (stored 0)} {ff (stored 0)} {sf (stored 0)} {fs (stored 0)}}

test coupling-partner-limit {a step of 20.1 mV at the edge is named, 19.9 mV is not} -body {
    set storage [storage_all $netlist [csn_figures]]
    list [lindex [::partner::report $netlist $storage [partner_results 20.1 19.9] fixture] 2] \
        [lindex [::partner::report $netlist $storage [partner_results 19.9 19.9] fixture] 2]
} -result {{{tt (stored 1)} {ss (stored 1)} {ff (stored 1)} {sf (stored 1)} {fs (stored 1)}} {}}

test coupling-partner-limit-lasting {a step of 20.1 mV after the pulse is named though the edge holds} -body {
    set results [partner_results 19.9 19.9]
    dict set results sf partner.step0_mv 20.1
    lindex [::partner::report $netlist [storage_all $netlist [csn_figures]] $results fixture] 2
} -result {{sf (stored 0)}}

test coupling-partner-figures {the report prints partner.step_mv for every corner} -body {
    lassign [::partner::report $netlist [storage_all $netlist [csn_figures]] [partner_results 70.0 77.0] fixture] text
    lsearch -all -inline [split $text \n] "* partner.step_mv = *"
} -result {{tt partner.step_mv = 70.0} {ss partner.step_mv = 70.0} {ff partner.step_mv = 70.0} {sf partner.step_mv = 70.0} {fs partner.step_mv = 70.0}}

# FAILURES
test coupling-unknown-net {a net with no known swing is refused} -body {
    ::coupling::swing $design {1 1.1 0 0.2} w_n12_34#
} -returnCodes error -result {no swing is known for net w_n12_34#}

test coupling-missing-figure {a run log without a figure is refused} -body {
    ::coupling::storage $netlist [dict remove [csn_figures] csn1.mw_capbd] run.log 1
} -returnCodes error -result {run.log: no figure csn1.mw_capbd}

test coupling-stale-run {a run folder that simulated another tile is refused} -body {
    file copy -force [file join $cases coupling_garbled.spice] [file join $scratch tile.spice]
    ::coupling::check_tile $netlist $scratch
} -returnCodes error -match glob -result {* holds a run of another netlist than *coupling_tile.spice}

test coupling-missing-netlist {a missing netlist fails with one line} -body {
    run_script table -netlist [file join $cases coupling_absent.spice]
} -result [list 1 "coupling.tcl: [file join $cases coupling_absent.spice]: no such netlist"]

test coupling-device-parameters {device parameters are read as numbers under lower-case keys} -body {
    set device [lindex [lsearch -all -inline -index 1 [dict get $netlist devices] X1] 0]
    list [dict get $device parameters] [dict get $device line]
} -result {{ad 0.0588 pd 0.7 as 0.1113 ps 1.37 w 0.42 l 0.25} 3}

test coupling-device-garbled {a device parameter that is no number fails with its line number} -body {
    set file [file join $scratch device_garbled.spice]
    set channel [open $file w]
    puts $channel ".subckt gc2t_tile WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 RBL0 RBL1 VDD VSS"
    puts $channel "X1 RBL0 x00_sn RWL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.05.88 w=0.42 l=0.25"
    puts $channel ".ends"
    close $channel
    ::coupling::parse $file
} -returnCodes error -match glob -result {*device_garbled.spice line 2: cannot parse: X1 *}

test coupling-garbled {a capacitor line cut short fails with its line number} -body {
    run_script table -netlist [file join $cases coupling_garbled.spice]
} -result [list 1 "coupling.tcl: [file join $cases coupling_garbled.spice] line 10: cannot parse: C3 WWL0 x00_sn"]

test coupling-no-sn {a netlist without x00_sn fails with one line} -body {
    run_script table -netlist [file join $cases coupling_no_sn.spice]
} -result [list 1 "coupling.tcl: [file join $cases coupling_no_sn.spice]: no net x00_sn"]

rename near {}
rename csn_figures {}
rename storage_all {}
rename fresh_all {}
rename run_script {}
rename partner_results {}
cleanupTests
