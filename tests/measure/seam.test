# Seam figure tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder seam]

# Write a run folder with one level per code, 0.25 mV apart from 0.977 V
proc seam_run {name codes args} {
    global folder
    set run [file join $folder $name]
    file mkdir $run
    set plan_text ""
    set conversions {}
    set level 0.977
    foreach code $codes {
        append plan_text [format "signal %.6f\n" $level]
        set level [expr {$level + 0.25e-3}]
        lappend conversions [list $code 0]
    }
    write_text [file join $run seam_plan.txt] $plan_text
    write_codes [file join $run seam_codes.txt] $conversions {*}$args
    return $run
}

test seam-1.1 {largest step and reversals} -body {
    ::measure::seam::steps {100 101 101 103 102 104}
} -result {max_step 2 reversals 1}

test seam-1.2 {the largest step comes first} -body {
    ::measure::seam::steps {100 103 102 103 104}
} -result {max_step 3 reversals 1}

test seam-1.3 {the largest step comes last} -body {
    ::measure::seam::steps {100 101 100 99 102}
} -result {max_step 3 reversals 2}

test seam-1.4 {codes that only fall give no step} -body {
    ::measure::seam::steps {5 4 3}
} -result {max_step 0 reversals 2}

test seam-1.5 {one code is not a seam} -body {
    ::measure::seam::steps {5}
} -returnCodes error -result {seam: at least two codes are needed}

test seam-2.1 {a plan that does not rise fails} -body {
    set path [write_text [file join $folder flat.txt] "signal 0.977\nsignal 0.97725\nsignal 0.97725\n"]
    ::measure::seam::read_plan $path
} -returnCodes error -match glob -result {*flat.txt:3: level 0.97725 does not rise above 0.97725}

test seam-2.2 {a reset line in the seam plan fails} -body {
    set path [write_text [file join $folder reset.txt] "reset 1.4\nsignal 0.977\n"]
    ::measure::seam::read_plan $path
} -returnCodes error -match glob -result {*reset.txt:1: expected signal and a level, got: reset 1.4}

test seam-3.1 {the script prints both figures, cds columns present} -body {
    set run [seam_run script {477 477 478 478 480 479 480 481}]
    lassign [run_post seam_figures $run] status output
    list $status [figures $output]
} -result {0 {max_step_lsb 2 reversals 1}}

test seam-3.2 {the script reads a code bus alone} -body {
    set run [seam_run code_only {477 478 477 478 477 478 481 482} buses {code}]
    lassign [run_post seam_figures $run 0] status output
    list $status [figures $output]
} -result {0 {max_step_lsb 3 reversals 2}}

test seam-3.3 {the script fails on a count mismatch} -body {
    set run [seam_run script_count {477 478 479}]
    set path [file join $run seam_plan.txt]
    write_text $path "[read_text $path]signal 0.9790\n"
    lassign [run_post seam_figures $run] status output
    list $status [string match "*seam: 3 valid pulses for 4 plan lines*" $output] [dict size [figures $output]]
} -result {1 1 0}

test seam-3.4 {the script fails on a missing code column} -body {
    set run [seam_run script_column {477 478 479} drop {v(code_0)}]
    lassign [run_post seam_figures $run] status output
    list $status [string match "*column code_0 missing*" $output] [dict size [figures $output]]
} -result {1 1 0}

test seam-3.5 {the script fails without the plan} -body {
    set run [seam_run script_noplan {477 478 479}]
    file delete [file join $run seam_plan.txt]
    lassign [run_post seam_figures $run] status output
    list $status [string match "*seam_plan.txt: file not found*" $output] [dict size [figures $output]]
} -result {1 1 0}

test seam-3.6 {the script fails without the codes} -body {
    set run [seam_run script_nocodes {477 478 479}]
    file delete [file join $run seam_codes.txt]
    lassign [run_post seam_figures $run] status output
    list $status [string match "*seam_codes.txt: file not found*" $output] [dict size [figures $output]]
} -result {1 1 0}

test seam-3.7 {the script fails on a garbled codes line} -body {
    set run [seam_run script_garbled {477 478 479}]
    set path [file join $run seam_codes.txt]
    set lines [split [read_text $path] \n]
    lset lines 100 [string map {e- e+-} [lindex $lines 100]]
    write_text $path [join $lines \n]
    lassign [run_post seam_figures $run] status output
    list $status [string match "*seam_codes.txt:101: line does not parse as numbers*" $output] [dict size [figures $output]]
} -result {1 1 0}

file delete -force $folder
cleanupTests
