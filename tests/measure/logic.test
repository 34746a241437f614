# Counts of the logic benches

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root measure logic.tcl]

# Output of a controller bench case with the given counts and FAIL lines
proc case_output {checks failures {fail_lines -1}} {
    if {$fail_lines < 0} {
        set fail_lines $failures
    }
    set lines [list "column_model: corner synthetic, seed 1, noise off, offset 0.000 mV, 11 residue points"]
    for {set i 0} {$i < $fail_lines} {incr i} {
        lappend lines "FAIL level 1499.700 mV: code 0, model value 1002.837"
    }
    lappend lines "pass 0: trim 32, step 14, sum 499, target 512, overrun 1, span  long"
    lappend lines "case conversions, 16 pairs: checks $checks"
    lappend lines "case conversions, 16 pairs: failures $failures"
    return [join $lines \n]
}

proc reset_output {unknown failures} {
    set lines {}
    for {set i 0} {$i < $failures} {incr i} {
        lappend lines "FAIL unknown outputs after the first reset: cds\[9\] cds\[8\]"
    }
    lappend lines "reset test: 17 resets, 94 checks"
    lappend lines "reset test: unknown output bits $unknown"
    lappend lines "reset test: failures $failures"
    return [join $lines \n]
}

test logic-1.1 {a case's checks and failures are read} -body {
    ::measure::logic::case_counts conversions [case_output 231 3]
} -result {checks 231 failures 3}

test logic-1.2 {a clean case reads zero failures} -body {
    ::measure::logic::case_counts conversions [case_output 702 0]
} -result {checks 702 failures 0}

test logic-1.3 {a missing failures line fails} -body {
    set output [regsub -line {^case .*failures.*$} [case_output 231 0] {}]
    ::measure::logic::case_counts conversions $output
} -returnCodes error -result {conversions: no failures line}

test logic-1.4 {a garbled count fails} -body {
    ::measure::logic::case_counts conversions [string map {"checks 231" "checks 2e1"} [case_output 231 0]]
} -returnCodes error -result {conversions: checks '2e1' is not a whole number}

test logic-1.5 {a count printed twice fails} -body {
    set output [case_output 231 0]
    ::measure::logic::case_counts conversions "$output\ncase conversions, 16 pairs: failures 0"
} -returnCodes error -result {conversions: 2 failures lines}

test logic-1.6 {failures that disagree with the FAIL lines fail} -body {
    ::measure::logic::case_counts conversions [case_output 231 2 1]
} -returnCodes error -result {conversions: 2 failures printed against 1 FAIL lines}

test logic-1.7 {a case that ran no checks fails} -body {
    ::measure::logic::case_counts conversions [case_output 0 0]
} -returnCodes error -result {conversions: no checks ran}

test logic-1.8 {a simulator error fails} -body {
    ::measure::logic::case_counts conversions "VVP ERROR: %cmp/u operand width mismatch\n[case_output 231 0]"
} -returnCodes error -result {conversions: simulator reported: VVP ERROR: %cmp/u operand width mismatch}

test logic-1.9 {a fatal line fails} -body {
    ::measure::logic::case_counts conversions "FATAL: controller_bench: give +case=NAME\n[case_output 231 0]"
} -returnCodes error -match glob -result {conversions: simulator reported: FATAL*}

test logic-2.1 {the reset test's unknown bits are read} -body {
    ::measure::logic::reset_counts reset [reset_output 10 4]
} -result {checks 94 failures 4 unknown 10}

test logic-2.2 {a clean reset test reads zero} -body {
    dict get [::measure::logic::reset_counts reset [reset_output 0 0]] unknown
} -result 0

test logic-2.3 {a missing unknown count fails} -body {
    set output [regsub -line {^reset test: unknown.*$} [reset_output 0 0] {}]
    ::measure::logic::reset_counts reset $output
} -returnCodes error -result {reset: no unknown output bits line}

test logic-2.4 {unknown bits without a failed check fail} -body {
    ::measure::logic::reset_counts reset [string map {"unknown output bits 0" "unknown output bits 3"} [reset_output 0 0]]
} -returnCodes error -result {reset: 3 unknown output bits against 0 failed checks}

test logic-2.5 {a truncated run fails} -body {
    ::measure::logic::reset_counts reset "reset 1 as a conversion ends, cal_busy 1, trim 32"
} -returnCodes error -result {reset: no checks line}

cleanupTests
