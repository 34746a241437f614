# Counts printed by the logic benches

namespace eval ::measure::logic {}

# Stop on a line that reports a simulator or bench error
proc ::measure::logic::check_errors {what output} {
    foreach line [split $output \n] {
        if {[regexp {^(FATAL|ERROR|VVP ERROR|XXXX|Segmentation)} $line]} {
            error "$what: simulator reported: $line"
        }
    }
}

# The one whole number that a pattern captures in the output
proc ::measure::logic::count {what output pattern name} {
    set matches [regexp -all -inline -line $pattern $output]
    if {[llength $matches] == 0} {
        error "$what: no $name line"
    }
    if {[llength $matches] != 2} {
        error "$what: [expr {[llength $matches] / 2}] $name lines"
    }
    set value [lindex $matches 1]
    if {![string is digit -strict $value]} {
        error "$what: $name '$value' is not a whole number"
    }
    return [scan $value %d]
}

# Check that the failures printed match the FAIL lines, and that checks ran
proc ::measure::logic::agree {what checks failures output} {
    set lines [llength [regexp -all -inline -line {^FAIL } $output]]
    if {$lines != $failures} {
        error "$what: $failures failures printed against $lines FAIL lines"
    }
    if {$checks == 0} {
        error "$what: no checks ran"
    }
    if {$failures > $checks} {
        error "$what: $failures failures in $checks checks"
    }
}

# Checks and failures of one case of the controller bench
proc ::measure::logic::case_counts {what output} {
    check_errors $what $output
    set checks [count $what $output {^case \S+, \d+ pairs: checks (\S+)$} checks]
    set failures [count $what $output {^case \S+, \d+ pairs: failures (\S+)$} failures]
    agree $what $checks $failures $output
    return [dict create checks $checks failures $failures]
}

# Checks, failures and unknown output bits of the reset test
proc ::measure::logic::reset_counts {what output} {
    check_errors $what $output
    set checks [count $what $output {^reset test: \d+ resets, (\S+) checks$} checks]
    set failures [count $what $output {^reset test: failures (\S+)$} failures]
    set unknown [count $what $output {^reset test: unknown output bits (\S+)$} "unknown output bits"]
    agree $what $checks $failures $output
    if {($unknown == 0) != ($failures == 0)} {
        error "$what: $unknown unknown output bits against $failures failed checks"
    }
    return [dict create checks $checks failures $failures unknown $unknown]
}
