package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bugram
source [file join $root tests edges.tcl]
source [file join $root tests benchstub.tcl]

set cases [file join $root tests cases]

# signoff puts .param vdd in front of every bench deck, 0.9 V at every corner.
set supplied {vdd 0.9}

proc case_text {name} {
    return [::benchstub::read_text [file join $::cases $name.spice]]
}

# Name, shape and edge count of every source with a waveform.
proc edge_counts {text} {
    lmap source [::edgecheck::edges $text $::supplied] {
        lassign $source name shape ramps
        list $name $shape [llength $ramps]
    }
}

# A deck with one pwl that goes from one level to another between 1 ns and
# 2 ns, with points evenly spaced inside.
proc ramp_deck {from to inside} {
    set steps [expr {$inside + 1}]
    set points [list 0 $from 1n $from]
    for {set k 1} {$k <= $inside} {incr k} {
        lappend points "{1n+$k*1n/$steps}" "{$from+$k*($to-$from)/$steps}"
    }
    lappend points 2n $to 3n $to
    return "* ramp\nVramp A 0 pwl([join $points])\nR1 A 0 1k\n.end\n"
}

proc source_deck {value {params ""}} {
    return "* one source\n$params\nVtest A 0 $value\nR1 A 0 1k\n.end\n"
}

# Numbers of the pwl that ::bugram::pwl makes from points.
proc pwl_numbers {points params} {
    set text [source_deck "pwl([::bugram::pwl $points])" $params]
    set cards [::edgecheck::cards $text]
    lassign [lindex [::edgecheck::sources $cards] 0] name shape words
    return [::edgecheck::breakpoints $name $words [::edgecheck::params $cards $::supplied]]
}

proc increasing {values} {
    foreach earlier [lrange $values 0 end-1] later [lrange $values 1 end] {
        if {$later <= $earlier} {
            return 0
        }
    }
    return 1
}

# Largest spread of the steps between values, relative to the mean step.
proc spread {values} {
    set steps [lmap earlier [lrange $values 0 end-1] later [lrange $values 1 end] {
        expr {$later - $earlier}
    }]
    set mean [expr {([lindex $values end] - [lindex $values 0]) / double([llength $steps])}]
    return [expr {max(abs([tcl::mathfunc::max {*}$steps] - $mean), abs([tcl::mathfunc::min {*}$steps] - $mean)) / abs($mean)}]
}

# BENCH NETLISTS
# Every bench must have edges, so that a source the checker misses cannot pass.
foreach bench {write retention read hold} {
    test edges-bench-$bench "every edge of the $bench bench has 8 points inside" -body {
        set text [::benchstub::netlist $bench]
        set count 0
        foreach source [::edgecheck::edges $text $supplied] {
            incr count [llength [lindex $source 2]]
        }
        list [expr {$count > 0}] [::edgecheck::unresolved $text $supplied]
    } -result {1 {}}
}

test edges-bench-write-sources {the write bench drives WWL and WBL with 14 edges} -body {
    edge_counts [::benchstub::netlist write]
} -result {{Vwwl0 pwl 6} {Vwwl1 pwl 4} {Vwbl0 pwl 2} {Vwbl1 pwl 2}}

test edges-bench-retention-sources {the retention bench drives WWL and WBL with 14 edges} -body {
    edge_counts [::benchstub::netlist retention]
} -result {{Vwwl0 pwl 4} {Vwwl1 pwl 4} {Vwbl0 pwl 3} {Vwbl1 pwl 3}}

test edges-bench-no-vdd {a bench without the supplied vdd fails with one line} -body {
    ::edgecheck::unresolved [::benchstub::netlist write]
} -returnCodes error -result {Vwwl0: no .param vdd}

test edges-bench-missing {a missing bench netlist fails with one line} -body {
    ::benchstub::netlist absent
} -returnCodes error -result {build/benches/absent.spice: no such file, run make benches first}

# CASES
test edges-case-ok {a WWL fall and a WBL rise with 8 points inside pass} -body {
    list [edge_counts [case_text edges_ok]] [::edgecheck::unresolved [case_text edges_ok] $supplied]
} -result {{{Vwwl pwl 1} {Vwbl pwl 1}} {}}

test edges-case-bare {a WWL fall with 7 points inside fails and names its source} -body {
    ::edgecheck::unresolved [case_text edges_bare] $supplied
} -result {{Vwwl: edge from 999.2 ns (0.9 V) to 1000 ns (-0.8 V) has 7 points inside, needs 8}}

test edges-case-pulse {a pulse source fails} -body {
    ::edgecheck::unresolved [case_text edges_pulse] $supplied
} -result {{Vwwl: pulse() has no breakpoints inside its edges}}

test edges-case-odd {a pwl with an odd number of values fails with one line} -body {
    ::edgecheck::unresolved [case_text edges_odd] $supplied
} -returnCodes error -result {Vwwl: pwl has 9 values, not time and level pairs}

test edges-case-undefined {a .param built on an undefined name fails with one line} -body {
    ::edgecheck::unresolved [case_text edges_undefined] $supplied
} -returnCodes error -result {.param t_on: no .param gap}

test edges-case-missing {a missing netlist fails} -body {
    ::edgecheck::check [file join $cases edges_absent.spice] $supplied
} -returnCodes error -match glob -result {couldn't open "*edges_absent.spice": no such file or directory}

# EDGES
test edges-rise-8 {a rise with 8 points inside passes} -body {
    ::edgecheck::unresolved [ramp_deck 0 0.9 8]
} -result {}

test edges-rise-7 {a rise with 7 points inside fails} -body {
    ::edgecheck::unresolved [ramp_deck 0 0.9 7]
} -result {{Vramp: edge from 1 ns (0 V) to 2 ns (0.9 V) has 7 points inside, needs 8}}

test edges-fall-8 {a fall with 8 points inside passes} -body {
    ::edgecheck::unresolved [ramp_deck 0.9 -0.8 8]
} -result {}

test edges-fall-7 {a fall with 7 points inside fails} -body {
    ::edgecheck::unresolved [ramp_deck 0.9 -0.8 7]
} -result {{Vramp: edge from 1 ns (0.9 V) to 2 ns (-0.8 V) has 7 points inside, needs 8}}

test edges-bare {an edge without points inside fails} -body {
    ::edgecheck::unresolved [ramp_deck 0 0.9 0]
} -result {{Vramp: edge from 1 ns (0 V) to 2 ns (0.9 V) has 0 points inside, needs 8}}

# Two slopes in a row make one edge, and the kink between them counts.
test edges-kink-8 {a rise of two slopes with 8 points inside passes} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 1n 0 1.1n 0.1 1.2n 0.2 1.3n 0.3 1.4n 0.4 1.5n 0.6 1.6n 0.8 1.7n 1 1.8n 1.2 1.9n 1.4 5n 1.4)"]
} -result {}

test edges-kink-7 {a rise of two slopes with 7 points inside fails} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 1n 0 1.1n 0.1 1.2n 0.2 1.3n 0.3 1.4n 0.4 1.5n 0.6 1.6n 0.8 1.7n 1 1.9n 1.4 5n 1.4)"]
} -result {{Vtest: edge from 1 ns (0 V) to 1.9 ns (1.4 V) has 7 points inside, needs 8}}

test edges-two {each of two edges is judged on its own points} -body {
    set rise [list 1n 0 {*}[join [lmap k {1 2 3 4 5 6 7 8} {list "{1n+$k*0.1n}" "{$k*0.1}"}]] 1.9n 0.9]
    set fall [list 4n 0.9 {*}[join [lmap k {1 2 3 4 5 6 7} {list "{4n+$k*0.1n}" "{0.9-$k*0.1}"}]] 4.8n 0.1]
    ::edgecheck::unresolved [source_deck "pwl(0 0 [join $rise] [join $fall] 6n 0.1)"]
} -result {{Vtest: edge from 4 ns (0.9 V) to 4.8 ns (0.1 V) has 7 points inside, needs 8}}

test edges-step {a step at one time fails} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 1n 0 1n 0.9 2n 0.9)"]
} -result {{Vtest: edge from 1 ns (0 V) to 1 ns (0.9 V) has 0 points inside, needs 8}}

test edges-flat {a pwl at one level, spelled two ways, has no edge} -body {
    list [edge_counts [source_deck "pwl(0 {vdd} 1n 0.9 2n {0.45*2})"]] \
        [::edgecheck::unresolved [source_deck "pwl(0 {vdd} 1n 0.9 2n {0.45*2})"] $supplied]
} -result {{{Vtest pwl 0}} {}}

test edges-constant {constant and dc sources have no edge} -body {
    ::edgecheck::unresolved "* constants\nV1 A 0 {vdd}\nV2 B 0 dc {exp(0)} ac 1\nI1 C 0 1u\n.end\n" $supplied
} -result {}

test edges-sin {a sin source fails} -body {
    ::edgecheck::unresolved [source_deck "sin(0 {vdd} 1meg)"] $supplied
} -result {{Vtest: sin() has no breakpoints inside its edges}}

test edges-current {a current source is checked as well} -body {
    ::edgecheck::unresolved "* current\nIin A 0 pwl(0 0 1n 1u)\n.end\n"
} -result {{Iin: edge from 0 ns (0 A) to 1 ns (1e-06 A) has 0 points inside, needs 8}}

test edges-control {sources and params inside .control are not read} -body {
    ::edgecheck::unresolved "* control\n.control\nVbad A 0 pulse(0 1 0 1n 1n 1n 2n)\n.param x={no}\n.endc\n.end\n"
} -result {}

test edges-csparam {.csparam lines are not read} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 1n 0)" ".csparam x={no_such_value}"]
} -result {}

# INPUTS
test edges-time-back {a pwl time before the one ahead of it fails with one line} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 2n 0 1n 0.9)"]
} -returnCodes error -result {Vtest: pwl time {1n} comes before the point ahead of it}

test edges-undefined-in-pwl {an undefined name in a pwl fails with one line} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 {t_on} 0.9)"]
} -returnCodes error -result {Vtest: no .param t_on}

test edges-loop {.params that refer to each other in a loop fail} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 1n 0)" ".param a={b+1n} b={2*a}"]
} -returnCodes error -result {.param a: loop through .param a}

test edges-twice {a .param defined twice fails} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 1n 0)" ".param a=1n\n.param A=2n"]
} -returnCodes error -result {.param a is defined twice}

test edges-garbled-expression {an expression that cannot be evaluated fails} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 {1n+} 0.9)"]
} -returnCodes error -result {Vtest: cannot evaluate '1n+'}

test edges-garbled-token {an expression with a foreign character fails} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 {1n \$ 2} 0.9)"]
} -returnCodes error -result {Vtest: cannot read expression '1n $ 2'}

test edges-garbled-suffix {a number with an unknown suffix fails} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 10x 0.9)"]
} -returnCodes error -result {Vtest: cannot read number '10x'}

test edges-no-parentheses {a waveform without parentheses fails} -body {
    ::edgecheck::unresolved [source_deck "pwl 0 0 1n 0.9"]
} -returnCodes error -result {Vtest: cannot read pwl without parentheses}

test edges-unclosed {a pwl without its closing parenthesis fails} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 1n 0.9"]
} -returnCodes error -result {Vtest: no closing parenthesis}

test edges-after {words after a pwl fail} -body {
    ::edgecheck::unresolved [source_deck "pwl(0 0 1n 0.9) r=0"]
} -returnCodes error -result {Vtest: cannot read 'r=0' after pwl()}

test edges-empty {an empty pwl fails} -body {
    ::edgecheck::unresolved [source_deck "pwl()"]
} -returnCodes error -result {Vtest: pwl has 0 values, not time and level pairs}

test edges-open-control {a .control without .endc fails} -body {
    ::edgecheck::unresolved "* control\n.control\ntran 1n 10n\n.end\n"
} -returnCodes error -result {.control without .endc}

# EXPRESSIONS
test edges-suffixes {numbers with SPICE suffixes} -body {
    lmap text {30n 200m 1meg 2.5u 4k 3f 7p 1e-9 .5 0.8N 1MEG} {
        format %.6g [::edgecheck::evaluate $text {}]
    }
} -result {3e-08 0.2 1e+06 2.5e-06 4000 3e-15 7e-12 1e-09 0.5 8e-10 1e+06}

test edges-division {division of whole numbers is not truncated} -body {
    format %.6f [::edgecheck::evaluate {(0)+((1)-(0))*1/9} {}]
} -result 0.111111

test edges-names {names are found in any order and in any case} -body {
    set cards [::edgecheck::cards "* names\n.param T_B={t_a+Width}\n.param t_a=1n width=200n\n.end\n"]
    format %.6g [::edgecheck::evaluate {t_b+wwl_edge} [::edgecheck::params $cards {wwl_edge 0.8n}]]
} -result 2.018e-07

test edges-functions {an unknown function fails and a known one works} -body {
    list [::edgecheck::evaluate {max(1,2)+abs(-1)} {}] \
        [catch {::edgecheck::evaluate {agauss(1,2,3)} {}} message] $message
} -result {3.0 1 {unknown function agauss() in 'agauss(1,2,3)'}}

# PWL OF THE BENCH SCHEMATICS
set edge_params ".param t0=10n wwl_edge=0.8n vneg=-0.8"

test edges-pwl-fall {::bugram::pwl puts 8 evenly spaced points inside a WWL fall} -body {
    set numbers [pwl_numbers {0 vdd t0 vdd t0+wwl_edge vneg} $edge_params]
    set times [lmap {time level} [lrange $numbers 2 end] {set time}]
    set levels [lmap {time level} [lrange $numbers 2 end] {set level}]
    list [llength $times] [increasing $times] [increasing [lreverse $levels]] \
        [expr {[spread $times] < 1e-9}] [expr {[spread $levels] < 1e-9}] \
        {*}[lmap number [list {*}[lrange $numbers 2 3] {*}[lrange $numbers end-1 end]] {format %.6g $number}]
} -result {10 1 1 1 1 1e-08 0.9 1.08e-08 -0.8}

test edges-pwl-words {::bugram::pwl keeps the given points as they are written} -body {
    set words [::edgecheck::words Vtest [::bugram::pwl {0 vdd t0 vdd t0+wwl_edge vneg}]]
    list [llength $words] [lrange $words 0 3] [lrange $words end-1 end]
} -result {22 {0 vdd t0 vdd} {t0+wwl_edge vneg}}

test edges-pwl-rise-fall {::bugram::pwl resolves a WBL rise and fall and leaves flat stretches alone} -body {
    set deck [source_deck "pwl([::bugram::pwl {0 0 t0 0 t0+0.2n vdd 5*t0 vdd 5*t0+0.2n 0 8*t0 0}])" $edge_params]
    list [llength [::edgecheck::words Vtest [::bugram::pwl {0 0 t0 0 t0+0.2n vdd 5*t0 vdd 5*t0+0.2n 0 8*t0 0}]]] \
        [lmap ramp [lindex [::edgecheck::edges $deck $supplied] 0 2] {lindex $ramp 4}] \
        [::edgecheck::unresolved $deck $supplied]
} -result {44 {8 8} {}}

test edges-pwl-odd {::bugram::pwl refuses an odd list} -body {
    ::bugram::pwl {0 vdd t0}
} -returnCodes error -result {pwl needs time and level pairs, got '0 vdd t0'}

test edges-pwl-empty {::bugram::pwl refuses an empty list} -body {
    ::bugram::pwl {}
} -returnCodes error -result {pwl needs time and level pairs, got ''}

# COMMAND LINE
# Exit code and output of the command run from the project, paths relative to it.
proc run_checker {args} {
    set status [catch {
        exec sh -c {cd "$1" && shift && exec "$@"} sh $::root [info nameofexecutable] tests/edges.tcl {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

test edges-command-ok {the command passes a resolved netlist} -body {
    run_checker tests/cases/edges_ok.spice vdd=0.9
} -result {0 {tests/cases/edges_ok.spice: every edge has 8 points inside or more}}

test edges-command-bare {the command fails an unresolved netlist and names the source} -body {
    run_checker tests/cases/edges_bare.spice vdd=0.9
} -result {1 {tests/cases/edges_bare.spice: Vwwl: edge from 999.2 ns (0.9 V) to 1000 ns (-0.8 V) has 7 points inside, needs 8}}

test edges-command-garbled {the command fails a garbled netlist with one line} -body {
    run_checker tests/cases/edges_odd.spice vdd=0.9
} -result {1 {edges: tests/cases/edges_odd.spice: Vwwl: pwl has 9 values, not time and level pairs}}

test edges-command-usage {the command without a netlist fails} -body {
    run_checker
} -result {2 {usage: tclsh tests/edges.tcl NETLIST ?NAME=VALUE ...?}}

foreach command {case_text edge_counts ramp_deck source_deck pwl_numbers increasing spread run_checker} {
    rename $command {}
}
namespace delete ::edgecheck
cleanupTests
