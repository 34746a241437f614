# Boundary figure tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder boundary]
set period 25e-9

# Comparator points for a list of holds
# Each hold is {start code width late}: the fine window opens at start,
# comp crosses half of 1.2 V at start + code periods on a falling ramp of
# the given width, and a late hold starts low and rises 3 periods in. Every
# hold also has a falling edge 300 ns before its window.
proc comp_points {holds} {
    global period
    set points {0 0}
    foreach hold $holds {
        lassign $hold start code width late
        set cross [expr {$start + $code * $period}]
        lappend points [expr {$start - 400e-9}] 0 [expr {$start - 398e-9}] 1.2
        lappend points [expr {$start - 300e-9}] 1.2 [expr {$start - 298e-9}] 0
        if {$late} {
            lappend points [expr {$start + 3 * $period}] 0 [expr {$start + 3 * $period + 2e-9}] 1.2
        } else {
            lappend points [expr {$start - 200e-9}] 0 [expr {$start - 198e-9}] 1.2
        }
        lappend points [expr {$cross - $width / 2}] 1.2 [expr {$cross + $width / 2}] 0
    }
    lappend points [expr {[lindex $points end-1] + 100e-9}] 0
    return $points
}

# Write a run folder from pairs of {step level code_k width_k code_k1 width_k1}
proc boundary_run {name pairs args} {
    global folder period
    set options [dict merge {late {} step 2e-9} $args]
    set run [file join $folder $name]
    file mkdir $run
    set plan "period $period\n"
    set holds {}
    set start 1.0e-6
    set index 0
    foreach pair $pairs {
        lassign $pair step level code_k width_k code_k1 width_k1
        foreach hold_step [list $step [expr {$step + 1}]] code [list $code_k $code_k1] width [list $width_k $width_k1] {
            set end [expr {$start + 64 * $period}]
            append plan [format "hold %d %.6f %.9e %.9e\n" $hold_step $level $start $end]
            lappend holds [list $start $code $width [expr {$index in [dict get $options late]}]]
            set start [expr {$end + 900e-9}]
            incr index
        }
    }
    write_text [file join $run boundary_plan.txt] $plan
    write_comp [file join $run boundary_trips.txt] [comp_points $holds] [dict get $options step]
    return $run
}

proc boundary_pairs {run} {
    set plan [::measure::trips::read_plan [file join $run boundary_plan.txt]]
    set columns [::measure::wrdata::read_columns [file join $run boundary_trips.txt] {time comp}]
    return [::measure::trips::pairs $plan [dict get $columns time] [dict get $columns comp]]
}

proc rounded {value} {
    format %.4f $value
}

set pair_positive {14 0.964 10.25 10e-9 42.75 40e-9}
set pair_negative {20 1.150 8.0 40e-9 39.2 10e-9}
set pair_larger {5 0.720 3.0 10e-9 35.9 40e-9}

test boundary-1.1 {codes, span and signed error of each pair} -body {
    set result {}
    foreach pair [boundary_pairs [boundary_run codes [list $pair_positive $pair_negative]]] {
        lappend result [dict get $pair step] [rounded [dict get $pair code_lower]] \
            [rounded [dict get $pair code_upper]] [rounded [dict get $pair span]] [rounded [dict get $pair error]]
    }
    set result
} -result {14 10.2500 42.7500 32.5000 0.5000 20 8.0000 39.2000 31.2000 -0.8000}

test boundary-1.2 {the worst error keeps its sign, negative last} -body {
    rounded [::measure::trips::worst_error [boundary_pairs [boundary_run worst_a [list $pair_positive $pair_negative]]]]
} -result -0.8000

test boundary-1.3 {the worst error keeps its sign, negative first} -body {
    rounded [::measure::trips::worst_error [boundary_pairs [boundary_run worst_b [list $pair_negative $pair_positive]]]]
} -result -0.8000

test boundary-1.4 {a larger positive error wins in either order} -body {
    list [rounded [::measure::trips::worst_error [boundary_pairs [boundary_run worst_c [list $pair_negative $pair_larger]]]]] \
        [rounded [::measure::trips::worst_error [boundary_pairs [boundary_run worst_d [list $pair_larger $pair_negative]]]]]
} -result {0.9000 0.9000}

test boundary-1.5 {a hold that starts low and rises inside the window} -body {
    set pairs [boundary_pairs [boundary_run late [list $pair_positive] late {0 1}]]
    rounded [dict get [lindex $pairs 0] span]
} -result 32.5000

test boundary-1.6 {crossings between coarse samples are interpolated} -body {
    set pairs [boundary_pairs [boundary_run coarse [list $pair_negative] step 7e-9]]
    list [rounded [dict get [lindex $pairs 0] code_lower]] [rounded [dict get [lindex $pairs 0] code_upper]]
} -result {8.0000 39.2000}

test boundary-1.7 {a crossing inside the window, interpolated} -body {
    ::measure::trips::falling_crossing {0 10 20 30 40} {1.2 1.2 0 1.2 0} 0.6 14 40
} -result 15.0

test boundary-1.8 {a crossing just before the window is skipped for the next one} -body {
    ::measure::trips::falling_crossing {0 10 20 30 40} {1.2 1.2 0 1.2 0} 0.6 16 40
} -result 35.0

test boundary-1.9 {a crossing just after the window is not taken} -body {
    ::measure::trips::falling_crossing {0 10 20 30 40} {1.2 1.2 0 1.2 0} 0.6 16 34
} -result {}

test boundary-1.10 {a window that opens before the first sample} -body {
    ::measure::trips::falling_crossing {0 10 20} {1.2 0.9 0} 0.6 -5 20
} -result 13.333333333333334

test boundary-2.1 {a hold with no crossing fails} -body {
    set run [boundary_run nocross [list $pair_positive]]
    set path [file join $run boundary_plan.txt]
    set lines [split [read_text $path] \n]
    lassign [lindex $lines 2] word step level start end
    lset lines 2 [format "hold %d %.6f %.9e %.9e" $step $level $start [expr {$start + 30 * $period}]]
    write_text $path [join $lines \n]
    boundary_pairs $run
} -returnCodes error -match glob -result {*boundary_plan.txt:3: comp does not fall through 0.600 V between *}

test boundary-2.2 {an odd number of holds fails} -body {
    set path [write_text [file join $folder odd.txt] "period 25e-9\nhold 14 0.964 1e-6 2e-6\n"]
    ::measure::trips::read_plan $path
} -returnCodes error -match glob -result {*odd.txt: 1 hold lines, expected pairs}

test boundary-2.3 {a pair that skips a step fails} -body {
    set path [write_text [file join $folder skip.txt] "period 25e-9\nhold 14 0.964 1e-6 2e-6\nhold 16 0.964 3e-6 4e-6\n"]
    ::measure::trips::read_plan $path
} -returnCodes error -match glob -result {*skip.txt:3: hold at 16 does not follow hold at 14}

test boundary-2.4 {a pair at two levels fails} -body {
    set path [write_text [file join $folder levels.txt] "period 25e-9\nhold 14 0.964 1e-6 2e-6\nhold 15 0.965 3e-6 4e-6\n"]
    ::measure::trips::read_plan $path
} -returnCodes error -match glob -result {*levels.txt:3: level 0.965 differs from its pair's 0.964}

test boundary-2.5 {a plan without its period line fails} -body {
    set path [write_text [file join $folder noperiod.txt] "hold 14 0.964 1e-6 2e-6\nhold 15 0.964 3e-6 4e-6\n"]
    ::measure::trips::read_plan $path
} -returnCodes error -match glob -result {*noperiod.txt:1: expected period and a time, got: hold 14 0.964 1e-6 2e-6}

test boundary-2.6 {a window that ends before it starts fails} -body {
    set path [write_text [file join $folder window.txt] "period 25e-9\nhold 14 0.964 2e-6 1e-6\nhold 15 0.964 3e-6 4e-6\n"]
    ::measure::trips::read_plan $path
} -returnCodes error -match glob -result {*window.txt:2: fine window ends before it starts}

test boundary-2.7 {a step that is not an integer fails} -body {
    set path [write_text [file join $folder step.txt] "period 25e-9\nhold 14.5 0.964 1e-6 2e-6\nhold 15.5 0.964 3e-6 4e-6\n"]
    ::measure::trips::read_plan $path
} -returnCodes error -match glob -result {*step.txt:2: 14.5 is not an integer}

test boundary-2.8 {a comparator that never rises fails} -body {
    set plan [dict create period 25e-9 holds {{14 0.964 0 1 x} {15 0.964 2 3 y}}]
    ::measure::trips::pairs $plan {0 1 2 3} {0 0 0 0}
} -returnCodes error -result {boundary: comp never rises above 0 V}

file delete -force $folder
cleanupTests
