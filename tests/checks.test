package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_check.tcl]
source [file join $root tests size_fault.tcl]
set checks_cases [file join $root tests cases benchcheck]

# BENCH CHECK
# 0.5 % either way agrees; 104110 x 1.0051 = 104640.96 does not.
foreach {name value expected} {
    equal        104110     1
    inside_high  104630     1
    past_high    104641     0
    inside_low   103590     1
    past_low     103579     0
    double       208220     0
} {
    test checks-benchcheck-$name "bench check of $value us against 104110 us" -body {
        ::benchcheck::agrees $value 104110
    } -result $expected
}

test checks-benchcheck-value {the sign-off's nominal figure at a corner} -body {
    list [::benchcheck::signoff_value [file join $checks_cases values.csv] retention_nominal tt] \
        [::benchcheck::signoff_value [file join $checks_cases values.csv] retention_nominal fs]
} -result {104110.0 31005.2}

foreach {name file row where expected} {
    no_row     values.csv  retention_nominal ff "*values.csv has no retention_nominal at ff"
    sample     values.csv  retention         tt "*values.csv has no retention at tt"
    garbled    garbled.csv retention_nominal tt "*garbled.csv: retention_nominal at tt is '104110.0us', not a number"
    no_file    absent.csv  retention_nominal tt "no sign-off figures in *absent.csv; run signoff first"
} {
    test checks-benchcheck-$name "a missing or garbled sign-off figure fails ($name)" -body {
        ::benchcheck::signoff_value [file join $checks_cases $file] $row $where
    } -returnCodes error -match glob -result $expected
}

test checks-benchcheck-records {the nominal figure at tt among other records} -body {
    ::benchcheck::bench_value {{retention.tret_us tt 1 99} {retention.tret_us ss nominal 85030} {retention.tret_us tt nominal 104110}} retention.tret_us
} -result 104110

test checks-benchcheck-no-record {records without the figure at tt fail} -body {
    ::benchcheck::bench_value {{retention.tret_us ss nominal 85030}} retention.tret_us
} -returnCodes error -result {no retention.tret_us at tt in the records}

# SIZE FAULT TEST
set checks_table {figure        bench figure            line          predicted       simulated                    ratio
retention_us  retention.tret_us       fs            37260           31010                        1.2
retention_us  retention.tret_us       worst sample  5849 at fs      10400 at fs sample 3 of 40   0.562    flagged
margin1_mv    hold.margin1_mv         fs            29.71           7.546                        3.94     flagged

2 of 3 lines flagged beyond a factor of 1.5
retention_us  retention.tret_us       worst sample  5849 at fs      10400 at fs sample 3 of 40   0.562    flagged
margin1_mv    hold.margin1_mv         fs            29.71           7.546                        3.94     flagged
}

test checks-sizefault-flagged {a flagged retention line is found once, other figures are not} -body {
    ::size_fault_flagged $checks_table
} -result {{retention_us  retention.tret_us       worst sample  5849 at fs      10400 at fs sample 3 of 40   0.562    flagged}}

test checks-sizefault-clean {retention lines without the flag are not found} -body {
    ::size_fault_flagged [string map {"0.562    flagged" "0.562"} $checks_table]
} -result {}

cleanupTests
