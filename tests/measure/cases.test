# Hand-written run folders

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set cases [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tests cases]

test cases-1.1 {boundary figures of a span of 32.5 codes} -body {
    lassign [run_post boundary_figures [file join $cases boundary_half_lsb]] status output
    list $status [dict get [figures $output] untrimmed_lsb]
} -result {0 0.5000}

cleanupTests
