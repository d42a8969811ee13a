source [file join [file dirname [file dirname [file normalize [info script]]]] sizing crosscheck.tcl]

namespace eval ::edgecheck {
    variable inner 8
    variable functions {abs sqrt exp log min max pow floor ceil}
    variable shapes {pwl pulse sin exp sffm am trnoise trrandom pat}
}

# CARDS
# Comment lines and the .control block are dropped and continuation lines
# joined, so that every card is one line.
proc ::edgecheck::cards {text} {
    set cards {}
    set control 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.control\M} $line]} {
            set control 1
            continue
        }
        if {$control} {
            if {[regexp -nocase {^\.endc\M} $line]} {
                set control 0
            }
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "continuation line before any card: '$line'"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    if {$control} {
        error ".control without .endc"
    }
    return $cards
}

# PARAMETERS
# Expressions of every .param, by lower-case name, with the given values
# (what the simulator puts in front of the deck) added as numbers.
proc ::edgecheck::params {cards {given {}}} {
    set expressions {}
    foreach {name value} $given {
        dict set expressions [string tolower $name] $value
    }
    foreach card $cards {
        if {![regexp -nocase {^\.param\s+(.*)$} $card -> rest]} {
            continue
        }
        set rest [string trim $rest]
        while {$rest ne ""} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $rest -> name rest]} {
                error "cannot read .param at '$rest'"
            }
            if {[string index $rest 0] eq "\{"} {
                set close [string first "\}" $rest]
                if {$close < 0} {
                    error ".param $name: no closing brace"
                }
                set value [string range $rest 1 $close-1]
                set rest [string range $rest $close+1 end]
            } else {
                regexp {^(\S+)(.*)$} $rest -> value rest
            }
            set name [string tolower $name]
            if {[dict exists $expressions $name]} {
                error ".param $name is defined twice"
            }
            dict set expressions $name $value
            set rest [string trimleft $rest]
        }
    }
    return $expressions
}

# A number with its SPICE suffix (30n, 200m, 1meg), or an error. The reading
# is the crosscheck's own.
proc ::edgecheck::number {text} {
    set value [::crosscheck::spice_number $text]
    if {$value eq ""} {
        error "cannot read number '$text'"
    }
    return $value
}

# The value of an expression, its names looked up in expressions, which may
# refer to each other in any order. Only checked tokens reach Tcl's expr.
proc ::edgecheck::evaluate {expression expressions {pending {}}} {
    variable functions
    set rest [string trim $expression]
    if {$rest eq ""} {
        error "empty expression"
    }
    set tcl ""
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} {
            continue
        }
        if {[regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?[a-z]*)(.*)$} $rest -> token rest]} {
            append tcl "double([number $token])"
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(\s*\()?(.*)$} $rest -> token call rest]} {
            set token [string tolower $token]
            if {$call ne ""} {
                if {$token ni $functions} {
                    error "unknown function ${token}() in '$expression'"
                }
                append tcl "${token}("
            } else {
                append tcl "double([value $token $expressions $pending])"
            }
        } elseif {[regexp {^(\*\*|[-+*/(),^])(.*)$} $rest -> token rest]} {
            append tcl [string map {^ **} $token]
        } else {
            error "cannot read expression '$expression'"
        }
    }
    if {[catch {expr $tcl} result] || ![string is double -strict $result]
            || $result != $result || abs($result) == Inf} {
        error "cannot evaluate '$expression'"
    }
    return $result
}

proc ::edgecheck::value {name expressions pending} {
    if {$name in $pending} {
        error "loop through .param $name"
    }
    if {![dict exists $expressions $name]} {
        error "no .param $name"
    }
    return [evaluate [dict get $expressions $name] $expressions [linsert $pending end $name]]
}

# SOURCES
# Every independent V or I source with a waveform: name, shape and the
# words inside its parentheses. A source without a waveform is constant and
# left out.
proc ::edgecheck::sources {cards} {
    variable shapes
    set found {}
    foreach card $cards {
        if {![regexp -nocase {^([vi][^\s]*)\s+\S+\s+\S+\s*(.*)$} $card -> name rest]} {
            continue
        }
        set pattern "(?i)\\m([join $shapes |])\\M"
        if {![regexp -indices $pattern [outside_braces $rest] match]} {
            continue
        }
        set shape [string tolower [string range $rest {*}$match]]
        set after [string trimleft [string range $rest [lindex $match 1]+1 end]]
        if {[string index $after 0] ne "("} {
            error "$name: cannot read $shape without parentheses"
        }
        lassign [parenthesized $name $after] body tail
        if {[string trim $tail] ne ""} {
            error "$name: cannot read '[string trim $tail]' after ${shape}()"
        }
        lappend found [list $name $shape [words $name $body]]
    }
    return $found
}

# Text with everything inside braces blanked, so that a function in an
# expression ({exp(x)}) is not taken for a waveform.
proc ::edgecheck::outside_braces {text} {
    set depth 0
    set blanked ""
    foreach char [split $text ""] {
        if {$char eq "\{"} {
            incr depth
        }
        append blanked [expr {$depth > 0 ? " " : $char}]
        if {$char eq "\}" && $depth > 0} {
            incr depth -1
        }
    }
    return $blanked
}

# The text inside the opening parenthesis of text and what follows it.
proc ::edgecheck::parenthesized {name text} {
    set depth 0
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            ( - \{ {incr depth}
            ) - \} {
                incr depth -1
                if {$depth == 0} {
                    return [list [string range $text 1 $index-1] [string range $text $index+1 end]]
                }
            }
        }
    }
    error "$name: no closing parenthesis"
}

# Words split at blanks and commas outside braces, braces removed.
proc ::edgecheck::words {name body} {
    set words {}
    set word ""
    set depth 0
    foreach char [split $body ""] {
        if {$depth == 0 && ($char eq "," || [string is space $char])} {
            if {$word ne ""} {
                lappend words $word
                set word ""
            }
            continue
        }
        switch -- $char {
            \{ {
                incr depth
                if {$depth == 1} {
                    continue
                }
            }
            \} {
                incr depth -1
                if {$depth < 0} {
                    error "$name: unbalanced braces"
                }
                if {$depth == 0} {
                    continue
                }
            }
        }
        append word $char
    }
    if {$depth} {
        error "$name: unbalanced braces"
    }
    if {$word ne ""} {
        lappend words $word
    }
    return $words
}

# EDGES
# The points of a pwl as numbers, checked for pairs and for time order.
proc ::edgecheck::breakpoints {name words expressions} {
    if {![llength $words] || [llength $words] % 2} {
        error "$name: pwl has [llength $words] values, not time and level pairs"
    }
    set points {}
    set last -Inf
    foreach {time level} $words {
        foreach word [list $time $level] {
            if {[catch {evaluate $word $expressions} number]} {
                error "$name: $number"
            }
            lappend points $number
        }
        set at [lindex $points end-1]
        if {$at < $last} {
            error "$name: pwl time {$time} comes before the point ahead of it"
        }
        set last $at
    }
    return $points
}

proc ::edgecheck::flat {from to} {
    return [expr {abs($to - $from) <= 1e-12 + 1e-9 * max(abs($from), abs($to))}]
}

# Every edge of a pwl (start time and level, end time and level, points
# strictly inside). An edge is a run of segments whose level changes,
# between two flat stretches or the ends of the pwl.
proc ::edgecheck::ramps {points} {
    set count [expr {[llength $points] / 2}]
    set ramps {}
    set start -1
    for {set index 1} {$index <= $count} {incr index} {
        set changes [expr {$index < $count && ![flat [lindex $points [expr {2 * $index - 1}]] \
            [lindex $points [expr {2 * $index + 1}]]]}]
        if {$changes && $start < 0} {
            set start [expr {$index - 1}]
        } elseif {!$changes && $start >= 0} {
            set end [expr {$index - 1}]
            lappend ramps [list {*}[lrange $points [expr {2 * $start}] [expr {2 * $start + 1}]] \
                {*}[lrange $points [expr {2 * $end}] [expr {2 * $end + 1}]] [expr {$end - $start - 1}]]
            set start -1
        }
    }
    return $ramps
}

# Name, shape and edges of every source with a waveform. Only a pwl has
# its edges listed.
proc ::edgecheck::edges {text {given {}}} {
    set cards [cards $text]
    set expressions [params $cards $given]
    dict for {name expression} $expressions {
        if {[catch {value $name $expressions {}} message]} {
            error ".param $name: $message"
        }
    }

    set found {}
    foreach source [sources $cards] {
        lassign $source name shape words
        set ramps {}
        if {$shape eq "pwl"} {
            set ramps [ramps [breakpoints $name $words $expressions]]
        }
        lappend found [list $name $shape $ramps]
    }
    return $found
}

# One line for every edge with fewer than inner points inside it, and for
# every source whose shape is not a pwl.
proc ::edgecheck::unresolved {text {given {}}} {
    variable inner
    set lines {}
    foreach source [edges $text $given] {
        lassign $source name shape ramps
        if {$shape ne "pwl"} {
            lappend lines "$name: ${shape}() has no breakpoints inside its edges"
            continue
        }
        set unit [expr {[string match -nocase i* $name] ? "A" : "V"}]
        foreach ramp $ramps {
            lassign $ramp from low to high inside
            if {$inside < $inner} {
                lappend lines [format "%s: edge from %.6g ns (%.4g %s) to %.6g ns (%.4g %s) has %d points inside, needs %d" \
                    $name [expr {$from * 1e9}] $low $unit [expr {$to * 1e9}] $high $unit $inside $inner]
            }
        }
    }
    return $lines
}

proc ::edgecheck::check {path {given {}}} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [unresolved $text $given]
}

# COMMAND LINE
# tclsh tests/edges.tcl NETLIST ?NAME=VALUE ...?, for example vdd=0.9, which
# signoff puts in front of every bench deck.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh tests/edges.tcl NETLIST ?NAME=VALUE ...?"
        exit 2
    }
    set given {}
    foreach assignment [lrange $argv 1 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $assignment -> name value]} {
            puts stderr "edges: cannot read '$assignment', expected NAME=VALUE"
            exit 2
        }
        lappend given $name $value
    }
    set path [lindex $argv 0]
    if {[catch {::edgecheck::check $path $given} lines]} {
        puts stderr "edges: $path: $lines"
        exit 1
    }
    foreach line $lines {
        puts "$path: $line"
    }
    if {[llength $lines]} {
        exit 1
    }
    puts "$path: every edge has $::edgecheck::inner points inside or more"
}
