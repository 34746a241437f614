# Hand-written run folders

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set cases [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tests cases]

test cases-1.1 {boundary error of a span of 32.5 codes} -body {
    set run [file join $cases boundary_half_lsb]
    set plan [::measure::trips::read_plan [file join $run boundary_plan.txt]]
    set columns [::measure::wrdata::read_columns [file join $run boundary_trips.txt] {time comp}]
    set pairs [::measure::trips::pairs $plan [dict get $columns time] [dict get $columns comp]]
    format %.4f [::measure::trips::worst_error $pairs]
} -result {0.5000}

cleanupTests
