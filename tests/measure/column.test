# Column figure tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder column]

# Three groups, each a reset at 1.475 V and four signals 0.25 mV apart
# Ideal means are 50.375, 500.375 and 950.375 LSB.
set plan_low   {{reset 1.475} {signal 1.425} {signal 1.42475} {signal 1.4245} {signal 1.42425}}
set plan_mid   {{reset 1.475} {signal 0.975} {signal 0.97475} {signal 0.9745} {signal 0.97425}}
set plan_high  {{reset 1.475} {signal 0.525} {signal 0.52475} {signal 0.5245} {signal 0.52425}}

# Write a run folder from groups of {plan cds codes}
proc column_run {name groups args} {
    global folder
    set run [file join $folder $name]
    file mkdir $run
    set plan_text ""
    set conversions {}
    set reset_code 990
    foreach {plan codes} $groups {
        foreach entry $plan {
            append plan_text [format "%s %.6f\n" {*}$entry]
        }
        lappend conversions [list $reset_code 0]
        foreach cds $codes {
            lappend conversions [list [expr {$reset_code - $cds}] $cds]
        }
    }
    write_text [file join $run column_plan.txt] $plan_text
    write_codes [file join $run column_codes.txt] $conversions {*}$args
    return $run
}

proc column_groups {run} {
    set plan [::measure::cds::read_plan [file join $run column_plan.txt]]
    set pulses [::measure::codes::decode [file join $run column_codes.txt] {code cds}]
    return [::measure::cds::groups $plan $pulses]
}

proc rounded {value} {
    format %.4f $value
}

test column-1.1 {group means and errors} -body {
    set run [column_run means [list $plan_low {50 50 51 51} $plan_mid {502 502 503 503} $plan_high {949 949 950 950}]]
    set result {}
    foreach group [column_groups $run] {
        lappend result [rounded [dict get $group mean_ideal]] [rounded [dict get $group mean_code]] \
            [rounded [dict get $group error]]
    }
    set result
} -result {50.3750 50.5000 0.1250 500.3750 502.5000 2.1250 950.3750 949.5000 -0.8750}

test column-1.2 {the worst error is the largest magnitude, positive first} -body {
    set run [column_run worst_positive [list $plan_low {50 50 51 51} $plan_mid {502 502 503 503} $plan_high {949 949 950 950}]]
    rounded [::measure::cds::worst_error [column_groups $run]]
} -result 2.1250

test column-1.3 {the worst error is the largest magnitude, negative first} -body {
    set run [column_run worst_negative [list $plan_high {946 946 947 947} $plan_low {50 50 51 51} $plan_mid {501 501 502 502}]]
    rounded [::measure::cds::worst_error [column_groups $run]]
} -result 3.8750

test column-1.4 {the worst error is found last in the plan} -body {
    set run [column_run worst_last [list $plan_low {50 50 51 51} $plan_high {949 949 950 950} $plan_mid {497 497 498 498}]]
    rounded [::measure::cds::worst_error [column_groups $run]]
} -result 2.8750

test column-1.5 {midscale against the line through the outer groups} -body {
    set run [column_run midscale [list $plan_low {50 50 51 51} $plan_mid {502 502 503 503} $plan_high {949 949 950 950}]]
    rounded [::measure::cds::midscale [column_groups $run]]
} -result 2.5000

test column-1.6 {midscale sorts the groups by ideal code, not by plan order} -body {
    set run [column_run midscale_order [list $plan_mid {502 502 503 503} $plan_high {949 949 950 950} $plan_low {50 50 51 51}]]
    rounded [::measure::cds::midscale [column_groups $run]]
} -result 2.5000

test column-1.7 {midscale is a magnitude when the middle sits low} -body {
    set run [column_run midscale_low [list $plan_low {50 50 51 51} $plan_mid {497 497 498 498} $plan_high {949 949 950 950}]]
    rounded [::measure::cds::midscale [column_groups $run]]
} -result 2.5000

test column-2.1 {a signal before any reset fails} -body {
    ::measure::cds::groups {{signal 1.0} {reset 1.4}} {{code 1 cds 1} {code 2 cds 2}}
} -returnCodes error -result {column: signal conversion at 1.0 V before any reset}

test column-2.2 {a reset with no signal fails} -body {
    ::measure::cds::groups {{reset 1.4} {reset 1.4} {signal 1.0}} {{cds 1} {cds 2} {cds 3}}
} -returnCodes error -result {column: reset at 1.4 V has no signal conversion}

test column-2.3 {midscale needs exactly three groups} -body {
    set run [column_run two_groups [list $plan_low {50 50 51 51} $plan_high {949 949 950 950}]]
    ::measure::cds::midscale [column_groups $run]
} -returnCodes error -result {column: midscale needs three groups, the plan has 2}

test column-2.4 {a plan line of another kind fails} -body {
    set path [write_text [file join $folder bad_plan.txt] "reset 1.475\nhold 1.425\n"]
    ::measure::cds::read_plan $path
} -returnCodes error -match glob -result {*bad_plan.txt:2: expected reset or signal and a level, got: hold 1.425}

test column-2.5 {a plan level that is not a number fails} -body {
    set path [write_text [file join $folder bad_level.txt] "reset 1.475\nsignal 1.4x5\n"]
    ::measure::cds::read_plan $path
} -returnCodes error -match glob -result {*bad_level.txt:2: 1.4x5 is not a number}

# End to end through the post script
test column-3.1 {the script prints both figures from SIGNOFF_DIR} -body {
    set run [column_run script [list $plan_mid {502 502 503 503} $plan_low {50 50 51 51} $plan_high {949 949 950 950}]]
    lassign [run_post column_figures $run] status output
    list $status [figures $output]
} -result {0 {cds_error_lsb 2.1250 midscale_lsb 2.5000}}

test column-3.2 {the script reads the current folder without SIGNOFF_DIR} -body {
    set run [column_run script_here [list $plan_low {50 50 51 51} $plan_mid {502 502 503 503} $plan_high {946 946 947 947}]]
    lassign [run_post column_figures $run 0] status output
    list $status [figures $output]
} -result {0 {cds_error_lsb 3.8750 midscale_lsb 4.0000}}

test column-3.3 {the script prints each group in order of ideal code} -body {
    set run [column_run script_groups [list $plan_high {949 949 950 950} $plan_low {50 50 51 51} $plan_mid {502 502 503 503}]]
    lassign [run_post column_figures $run] status output
    regexp -all -inline {ideal [0-9.]+ LSB} $output
} -result {{ideal 50.375 LSB} {ideal 500.375 LSB} {ideal 950.375 LSB}}

test column-3.4 {the script fails without the codes file} -body {
    set run [column_run script_nocodes [list $plan_low {50 50 51 51} $plan_mid {502 502 503 503} $plan_high {949 949 950 950}]]
    file delete [file join $run column_codes.txt]
    lassign [run_post column_figures $run] status output
    list $status [string match "*column_codes.txt: file not found*" $output] [dict size [figures $output]]
} -result {1 1 0}

test column-3.5 {the script fails without the plan file} -body {
    set run [column_run script_noplan [list $plan_low {50 50 51 51} $plan_mid {502 502 503 503} $plan_high {949 949 950 950}]]
    file delete [file join $run column_plan.txt]
    lassign [run_post column_figures $run] status output
    list $status [string match "*column_plan.txt: file not found*" $output] [dict size [figures $output]]
} -result {1 1 0}

test column-3.6 {the script fails on a missing cds column} -body {
    set run [column_run script_nocolumn [list $plan_low {50 50 51 51} $plan_mid {502 502 503 503} $plan_high {949 949 950 950}] drop {v(cds_9)}]
    lassign [run_post column_figures $run] status output
    list $status [string match "*column cds_9 missing*" $output] [dict size [figures $output]]
} -result {1 1 0}

test column-3.7 {the script fails on a garbled codes line} -body {
    set run [column_run script_garbled [list $plan_low {50 50 51 51} $plan_mid {502 502 503 503} $plan_high {949 949 950 950}]]
    set path [file join $run column_codes.txt]
    set lines [split [read_text $path] \n]
    lset lines 500 "[lindex $lines 500] 7"
    write_text $path [join $lines \n]
    lassign [run_post column_figures $run] status output
    list $status [string match "*column_codes.txt:501: 23 fields, header has 22*" $output] [dict size [figures $output]]
} -result {1 1 0}

test column-3.8 {the script fails when a conversion has no valid pulse} -body {
    set run [column_run script_count [list $plan_low {50 50 51 51} $plan_mid {502 502 503 503} $plan_high {949 949 950 950}]]
    set path [file join $run column_plan.txt]
    write_text $path "[read_text $path]signal 0.524\n"
    lassign [run_post column_figures $run] status output
    list $status [string match "*15 valid pulses for 16 plan lines*" $output] [dict size [figures $output]]
} -result {1 1 0}

test column-3.9 {the script fails on a garbled plan line} -body {
    set run [column_run script_badplan [list $plan_low {50 50 51 51} $plan_mid {502 502 503 503} $plan_high {949 949 950 950}]]
    set path [file join $run column_plan.txt]
    write_text $path [string map {"signal 0.974750" "signal 0.97#475"} [read_text $path]]
    lassign [run_post column_figures $run] status output
    list $status [string match "*column_plan.txt:8: 0.97#475 is not a number*" $output] [dict size [figures $output]]
} -result {1 1 0}

file delete -force $folder
cleanupTests
