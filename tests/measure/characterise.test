# Characterisation tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root measure characterise.tcl]
set folder [scratch_folder characterise]
set period 25e-9

proc static_text {args} {
    set values [dict merge {rise_offset_v 0.0135 fall_offset_v 0.0110 out1_trip_v 0.83
        noise_servo_error_v 1e-8 noise_gain 10.0 output_noise_v 2e-3} $args]
    set text ""
    dict for {name value} $values {
        append text "$name $value\n"
    }
    return $text
}

# Fine table of ideal pairs: u = r (1 + (code - 32)/200) - 3 mV
proc ideal_fine {code residue_mv} {
    return [expr {$residue_mv * (1.0 + ($code - 32) / 200.0) - 3.0}]
}

# Options: skip and missed list {code residue} points to leave out or to
# write as a servo stuck at its limit, shift moves every fine value, and
# reverse writes the rows in the opposite order.
proc write_fine_table {path args} {
    set options [dict merge {skip {} missed {} servo 1e-8 residues {-8 8 24 40 56} shift 0.0 reverse 0} $args]
    set rows {}
    foreach residue [dict get $options residues] {
        for {set code 0} {$code < 64} {incr code} {
            if {[list $code $residue] in [dict get $options skip]} continue
            set fine [expr {[ideal_fine $code $residue] + [dict get $options shift]}]
            set servo [dict get $options servo]
            if {[list $code $residue] in [dict get $options missed]} {
                set fine 100.0
                set servo -0.47
            }
            lappend rows [wrdata_row [list $code $code [expr {$residue / 1000.0}] $fine $servo]]
        }
    }
    if {[dict get $options reverse]} {
        set rows [lreverse $rows]
    }
    set channel [open $path w]
    puts $channel [wrdata_header {v-sweep v(code) v(residue) fine_mv servo_error}]
    puts $channel [join $rows \n]
    close $channel
    return $path
}

# Forced holds with known trips
# Each hold is {step level held_v delay_ns rise_step}: comp rises 10 ns after
# the staircase steps to rise_step, hold sits at held_v, and comp falls
# delay_ns after the static trip of the ideal table at code 32.
proc write_holds {name holds} {
    global folder period
    set run [file join $folder $name]
    file mkdir $run
    set plan "period $period\n"
    set events {}
    set start 1.0e-6
    foreach hold $holds {
        lassign $hold step level held delay rise_step
        set fine_start [expr {$start + 32 * $period}]
        set end [expr {$start + 96 * $period}]
        append plan [format "hold %d %.6f %.9e %.9e\n" $step $level $fine_start $end]
        set step_time [expr {$start + $rise_step * $period}]
        set residue [expr {($held - $level) * 1000.0}]
        set static [expr {$fine_start + (8.0 + [ideal_fine 32 $residue]) / 0.98 * $period}]
        lappend events [list $start 0 1.5] [list [expr {$step_time + 9.9e-9}] 0 $held] \
            [list [expr {$step_time + 10.1e-9}] 1.2 $held] \
            [list [expr {$static + $delay * 1e-9 - 0.1e-9}] 1.2 $held] \
            [list [expr {$static + $delay * 1e-9 + 0.1e-9}] 0 $held] \
            [list [expr {$end - 1e-9}] 0 $held]
        set start [expr {$end + 100e-9}]
    }
    write_text [file join $run plan.txt] $plan
    set channel [open [file join $run trips.txt] w]
    puts $channel [wrdata_header {time v(comp) v(xcol.hold)}]
    puts $channel [wrdata_row {0 0 1.5}]
    foreach event $events {
        puts $channel [wrdata_row $event]
    }
    close $channel
    return $run
}

proc read_holds {run} {
    set table [::measure::characterise::read_fine_table \
                   [write_fine_table [file join $run fine_table.txt]]]
    set plan [::measure::trips::read_plan [file join $run plan.txt]]
    set columns [::measure::wrdata::read_columns [file join $run trips.txt] {time comp xcol.hold}]
    return [list $plan $columns $table]
}

proc rounded {value {digits 3}} {
    return [format %.${digits}f $value]
}

# Static file
test characterise-1.1 {static trips and noise are read} -body {
    set static [::measure::characterise::read_static [write_text $folder/static.txt [static_text]]]
    list [dict get $static rise_offset_v] [rounded [::measure::characterise::noise_uv $static] 1]
} -result {0.0135 200.0}

test characterise-1.2 {a missing name fails} -body {
    set text [string map {"out1_trip_v 0.83\n" ""} [static_text]]
    ::measure::characterise::read_static [write_text $folder/static.txt $text]
} -returnCodes error -match glob -result {*out1_trip_v missing}

test characterise-1.3 {a garbled number fails} -body {
    ::measure::characterise::read_static [write_text $folder/static.txt [static_text noise_gain 1O.0]]
} -returnCodes error -match glob -result {*1O.0 is not a number}

test characterise-1.4 {an unknown name fails} -body {
    ::measure::characterise::read_static [write_text $folder/static.txt "[static_text]offset 1\n"]
} -returnCodes error -match glob -result {*unknown name offset}

test characterise-1.5 {a servo that missed its target fails} -body {
    ::measure::characterise::read_static [write_text $folder/static.txt [static_text noise_servo_error_v -3e-4]]
} -returnCodes error -match glob -result {*servo missed its target*}

test characterise-1.6 {a missing file fails} -body {
    ::measure::characterise::read_static $folder/none.txt
} -returnCodes error -match glob -result {*file not found}

test characterise-1.7 {a file with only the names asked for} -body {
    set path [write_text $folder/static.txt "rise_offset_v -0.0021\n"]
    ::measure::characterise::read_static $path {rise_offset_v}
} -result {rise_offset_v -0.0021}

test characterise-1.8 {a file with only the rising trip is short of the characterisation's names} -body {
    set path [write_text $folder/static.txt "rise_offset_v -0.0021\n"]
    ::measure::characterise::read_static $path
} -returnCodes error -match glob -result {*fall_offset_v missing}

test characterise-1.9 {kT/C of 200 fF at 27 and 85 C} -body {
    list [rounded [::measure::characterise::ktc_uv 27] 1] [rounded [::measure::characterise::ktc_uv 85] 1]
} -result {143.9 157.2}

# Fine table
test characterise-2.1 {the table interpolates an ideal pair exactly} -body {
    set table [::measure::characterise::read_fine_table [write_fine_table $folder/fine.txt]]
    list [rounded [::measure::characterise::fine_at $table 40 20.0]] \
        [rounded [::measure::characterise::fine_at $table 0 -8.0]] \
        [rounded [::measure::characterise::fine_at $table 63 56.0]]
} -result {17.800 -9.720 61.680}

test characterise-2.2 {a missing row fails} -body {
    ::measure::characterise::read_fine_table [write_fine_table $folder/fine.txt skip {{5 24}}]
} -returnCodes error -match glob -result {*319 rows, expected 320}

test characterise-2.3 {a residue off the grid fails} -body {
    ::measure::characterise::read_fine_table [write_fine_table $folder/fine.txt residues {-8 8 24 40 57}]
} -returnCodes error -match glob -result {*is off the grid}

test characterise-2.4 {a servo error fails} -body {
    ::measure::characterise::read_fine_table [write_fine_table $folder/fine.txt servo 2e-4]
} -returnCodes error -match glob -result {*servo error*}

test characterise-2.5 {a residue outside the table fails} -body {
    set table [::measure::characterise::read_fine_table [write_fine_table $folder/fine.txt]]
    ::measure::characterise::fine_at $table 32 56.5
} -returnCodes error -match glob -result {*outside the table}

test characterise-2.6 {a table with a time scale fails} -body {
    set path [write_fine_table $folder/fine.txt]
    write_text $path [string map {v-sweep time} [read_text $path]]
    ::measure::characterise::read_fine_table $path
} -returnCodes error -match glob -result {*first column is time, not v-sweep}

test characterise-2.7 {a point missed by the first sweep takes the reversed sweep's value} -body {
    set first [write_fine_table $folder/fine.txt missed {{5 24} {63 -8}}]
    set second [write_fine_table $folder/reverse.txt reverse 1]
    set table [::measure::characterise::read_fine_tables [list $first $second]]
    list [rounded [lindex [dict get $table 5] 2]] [rounded [lindex [dict get $table 63] 0]] \
        [rounded [ideal_fine 5 24]] [rounded [ideal_fine 63 -8]]
} -result [list [rounded [ideal_fine 5 24]] [rounded [ideal_fine 63 -8]] [rounded [ideal_fine 5 24]] [rounded [ideal_fine 63 -8]]]

test characterise-2.8 {a point met by the first sweep keeps the first sweep's value} -body {
    set first [write_fine_table $folder/fine.txt missed {{5 24}}]
    set second [write_fine_table $folder/reverse.txt reverse 1 shift 0.5]
    set table [::measure::characterise::read_fine_tables [list $first $second]]
    list [rounded [lindex [dict get $table 6] 2]] [rounded [lindex [dict get $table 5] 2]]
} -result [list [rounded [ideal_fine 6 24]] [rounded [expr {[ideal_fine 5 24] + 0.5}]]]

test characterise-2.9 {a point missed by every sweep fails with the first sweep's reason} -body {
    set first [write_fine_table $folder/fine.txt missed {{5 24}}]
    set second [write_fine_table $folder/reverse.txt reverse 1 missed {{5 24} {7 8}}]
    ::measure::characterise::read_fine_tables [list $first $second]
} -returnCodes error -match glob -result {*fine.txt: servo error -4.7* V at code 5 and 24 mV (and in every later sweep)}

test characterise-2.10 {no sweep fails} -body {
    ::measure::characterise::read_fine_tables {}
} -returnCodes error -match glob -result {no fine table given}

# Forced holds
test characterise-3.1 {pedestal, residue and delay of each hold} -body {
    set run [write_holds holds {{14 0.964 0.9753 30 14} {15 0.964 1.0072 34 14}}]
    lassign [read_holds $run] plan columns table
    set result {}
    foreach hold [::measure::characterise::holds $plan [dict get $columns time] \
                      [dict get $columns comp] [dict get $columns xcol.hold] $table 32] {
        lappend result [dict get $hold step] [rounded [dict get $hold pedestal_mv]] \
            [rounded [dict get $hold residue_mv]] [rounded [dict get $hold delay_ns] 2]
    }
    set result
} -result {14 -2.700 11.300 30.00 15 -2.800 43.200 34.00}

test characterise-3.2 {the coarse decision's overdrive from the rise after the step} -body {
    set run [write_holds decision {{14 0.964 0.9753 30 14} {15 0.964 1.0072 34 14}}]
    lassign [read_holds $run] plan columns
    rounded [::measure::characterise::decision_mv $plan [dict get $columns time] [dict get $columns comp] 9.0]
} -result {4.000}

test characterise-3.3 {no usable decision fails} -body {
    set run [write_holds nodecision {{14 0.964 0.9753 30 14} {15 0.964 1.0072 34 14}}]
    lassign [read_holds $run] plan columns
    ::measure::characterise::decision_mv $plan [dict get $columns time] [dict get $columns comp] 13.8
} -returnCodes error -match glob -result {no coarse decision*}

test characterise-3.4 {a decision that comes only at k + 1 takes that step's overdrive} -body {
    set run [write_holds late {{14 0.964 0.9753 30 14} {15 0.964 1.0072 34 15}}]
    lassign [read_holds $run] plan columns
    rounded [::measure::characterise::decision_mv $plan [dict get $columns time] [dict get $columns comp] 9.0]
} -result {29.600}

# Pedestal table
test characterise-4.1 {steps between and beyond the measured ones} -body {
    set table [::measure::characterise::pedestal_table {1 -1.0 2 -2.0 14 -3.0}]
    list [llength $table] [lindex $table 0] [rounded [lindex $table 8]] [lindex $table 31]
} -result {32 -1.0 -2.500 -3.0}

test characterise-4.2 {the measured steps may come in any order} -body {
    string equal [::measure::characterise::pedestal_table {14 -3.0 2 -2.0 1 -1.0}] \
        [::measure::characterise::pedestal_table {1 -1.0 2 -2.0 14 -3.0}]
} -result 1

test characterise-4.3 {no measured step fails} -body {
    ::measure::characterise::pedestal_table {}
} -returnCodes error -result {no measured pedestal}

# Parameter file
test characterise-5.1 {the parameter file holds every line once} -body {
    set table [::measure::characterise::read_fine_table [write_fine_table $folder/fine.txt]]
    set parameters [dict create corner tt seed 3 offset_mv 13.5 decision_mv 8.0 fine_delay_ns 32.0 \
                        noise_uv 224.0 ktc_uv 143.9 pedestal_mv [lrepeat 32 -2.5]]
    set path [::measure::characterise::write_parameters $folder/parameters.txt $parameters $table]
    set counts [dict create]
    foreach line [split [read_text $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict incr counts [lindex $line 0]
        if {[lindex $line 0] eq "fine_mv" && [lindex $line 1] == 40} {
            set row [lrange $line 2 end]
        }
    }
    list [dict get $counts fine_mv] [dict get $counts pedestal_mv] [dict get $counts seed] [lindex $row 2]
} -result {64 1 1 21.96000}

# Holds at every step
test characterise-6.1 {a plan of single holds is read} -body {
    set path [write_text $folder/step_plan.txt "period 2.5e-08\nhold 0 0.49 1.0e-06 2.6e-06\nhold 31 1.514 3.4e-06 5.0e-06\n"]
    set plan [::measure::characterise::read_hold_plan $path]
    list [dict get $plan period] [lmap hold [dict get $plan holds] {lrange $hold 0 1}]
} -result {2.5e-8 {{0 0.49} {31 1.514}}}

test characterise-6.2 {a step beyond the staircase fails} -body {
    ::measure::characterise::read_hold_plan [write_text $folder/step_plan.txt "period 2.5e-08\nhold 32 1.5 1.0e-06 2.6e-06\n"]
} -returnCodes error -match glob -result {*step 32 is not one of 0 to 31}

test characterise-6.3 {a garbled hold fails} -body {
    ::measure::characterise::read_hold_plan [write_text $folder/step_plan.txt "period 2.5e-08\nhold 3 0.6O 1.0e-06 2.6e-06\n"]
} -returnCodes error -match glob -result {*0.6O is not a number}

test characterise-6.4 {a plan without holds fails} -body {
    ::measure::characterise::read_hold_plan [write_text $folder/step_plan.txt "period 2.5e-08\n"]
} -returnCodes error -match glob -result {*no hold lines}

# The ideal table at code 40 gives u = 1.04 r - 3 mV
test characterise-6.5 {the residue that a fine input answers} -body {
    set table [::measure::characterise::read_fine_table [write_fine_table $folder/fine.txt]]
    list [rounded [::measure::characterise::residue_at $table 40 17.8]] \
        [rounded [::measure::characterise::residue_at $table 32 -11.0]] \
        [rounded [::measure::characterise::residue_at $table 0 44.04]]
} -result {20.000 -8.000 56.000}

test characterise-6.6 {a fine input outside the table fails} -body {
    set table [::measure::characterise::read_fine_table [write_fine_table $folder/fine.txt]]
    ::measure::characterise::residue_at $table 32 53.5
} -returnCodes error -match glob -result {*outside the table}

test characterise-6.7 {a table that does not rise fails} -body {
    ::measure::characterise::residue_at {32 {-11 5 5 37 53}} 32 10.0
} -returnCodes error -match glob -result {*does not rise between 8 and 24 mV}

# A trip 30 ns after the static trip of a 20 mV residue at code 32, where the
# ideal table gives 17 mV of fine input, and one of 40 mV
test characterise-6.8 {the residue of a hold as the comparator sees it} -body {
    global period
    set table [::measure::characterise::read_fine_table [write_fine_table $folder/fine.txt]]
    set holds {}
    foreach residue {20.0 40.0} {
        set trip [expr {1e-6 + (8.0 + $residue - 3.0) / 0.98 * $period + 30e-9}]
        lappend holds [dict create step 5 fine_start 1e-6 trip $trip]
    }
    lmap value [::measure::characterise::seen_residues [dict create period $period] $holds $table 32 30.0] {
        rounded $value
    }
} -result {20.000 40.000}

# Seen residues of a step with gain 1 + step/1000 and held level -0.5 +
# step/100 mV, with a kink of 0.8 mV at step 3. Hold a of each step has its
# pixel 40 mV below the step and hold b 8 mV below.
proc step_holds {{order ab}} {
    set holds {}
    set residues {}
    for {set step 0} {$step < 32} {incr step} {
        set gain [expr {1.0 + $step / 1000.0}]
        set held [expr {-0.5 + $step / 100.0 + ($step == 3 ? 0.8 : 0.0)}]
        set stair [expr {530.0 + 32.0 * $step}]
        set entries {}
        foreach below {40.0 8.0} {
            set pixel [expr {$stair - $below}]
            lappend entries [list [dict create step $step level [expr {$pixel / 1000.0}]] \
                                 [expr {$gain * ($stair + $held - $pixel)}]]
        }
        if {$order eq "ba"} {
            set entries [lreverse $entries]
        }
        foreach entry $entries {
            lappend holds [lindex $entry 0]
            lappend residues [lindex $entry 1]
        }
    }
    return [list $holds $residues]
}

proc line_figures {lines} {
    set result {}
    foreach step {0 3 4 31} {
        lassign [dict get $lines $step] held gain
        lappend result $step [rounded $held] [format %.4f $gain]
    }
    return $result
}

test characterise-6.9 {held level and gain at every step} -body {
    line_figures [::measure::characterise::step_lines {*}[step_holds ab]]
} -result {0 -0.500 1.0000 3 0.330 1.0030 4 -0.460 1.0040 31 -0.190 1.0310}

test characterise-6.10 {the two holds of a step may come in either order} -body {
    line_figures [::measure::characterise::step_lines {*}[step_holds ba]]
} -result {0 -0.500 1.0000 3 0.330 1.0030 4 -0.460 1.0040 31 -0.190 1.0310}

test characterise-6.11 {a step held once fails} -body {
    lassign [step_holds] holds residues
    ::measure::characterise::step_lines [lrange $holds 0 end-1] [lrange $residues 0 end-1]
} -returnCodes error -result {step 31 is not held exactly twice}

test characterise-6.12 {two holds at one pixel level fail} -body {
    lassign [step_holds] holds residues
    set holds [lreplace $holds 0 0 [dict create step 0 level 0.522]]
    ::measure::characterise::step_lines $holds $residues
} -returnCodes error -match glob -result {the two holds at step 0 place the pixel 0.000 mV apart}

# Comp rises 10 ns after step 5 with the pixel 8 mV below it, and 10 ns after
# step 4 with the pixel 40 mV below step 5, which is not read
proc read_single_holds {run} {
    set plan [::measure::characterise::read_hold_plan [file join $run plan.txt]]
    set columns [::measure::wrdata::read_columns [file join $run trips.txt] {time comp xcol.hold}]
    return [list $plan $columns]
}

test characterise-6.13 {the coarse decision's overdrive from single holds} -body {
    set run [write_holds single {{5 0.682 0.6895 30 5} {5 0.650 0.6895 34 4}}]
    lassign [read_single_holds $run] plan columns
    list [rounded [::measure::characterise::step_decision_mv $plan [dict get $columns time] [dict get $columns comp] 0.0]] \
        [rounded [::measure::characterise::step_decision_mv $plan [dict get $columns time] [dict get $columns comp] 2.0]]
} -result {6.400 4.800}

test characterise-6.14 {single holds with no usable decision fail} -body {
    set run [write_holds single_none {{5 0.650 0.6895 34 4}}]
    lassign [read_single_holds $run] plan columns
    ::measure::characterise::step_decision_mv $plan [dict get $columns time] [dict get $columns comp] 0.0
} -returnCodes error -match glob -result {no coarse decision*}

test characterise-6.15 {the parameter file names its script and holds the coarse gain} -body {
    set table [::measure::characterise::read_fine_table [write_fine_table $folder/fine.txt]]
    set parameters [dict create generator scripts/linearity_bench.tcl pedestal_note "held levels" \
                        corner tt seed 0 offset_mv 0.0 decision_mv 8.0 fine_delay_ns 32.0 \
                        noise_uv 224.0 ktc_uv 143.9 pedestal_mv [lrepeat 32 -0.5] \
                        coarse_gain [lrepeat 32 0.99]]
    set text [read_text [::measure::characterise::write_parameters $folder/parameters.txt $parameters $table]]
    list [string match "*generated by scripts/linearity_bench.tcl*" $text] \
        [regexp -line {^# held levels$} $text] [llength [lindex [regexp -inline -line {^coarse_gain .*$} $text] 0]]
} -result {1 1 33}

cleanupTests
