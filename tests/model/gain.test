# Coarse gain of the column model

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
foreach library {plan wrdata trips} {
    source [file join $project_root measure $library.tcl]
}
set folder [scratch_folder gain]

# Compile the boundary bench once
set model [file join $project_root model]
exec iverilog -g2012 -Wno-timescale -I $model -o [file join $folder boundary.vvp] \
    [file join $model boundary_bench.sv] [file join $model column_fixture.sv] \
    [file join $model column_model.sv] [file join $model column_sources.sv]
set plain [::synthetic::write [file join $folder plain.txt]]

# Write a copy of the plain file with a coarse gain line
proc with_gain {name gains} {
    global folder plain
    set channel [open $plain r]
    set text [read $channel]
    close $channel
    return [write_text [file join $folder $name.txt] "${text}coarse_gain [join $gains]\n"]
}

proc gains {args} {
    set result [lrepeat 32 1.0]
    foreach {step gain} $args {
        lset result $step $gain
    }
    return $result
}

# Boundary errors at steps 1, 14 and 29 at the mid code, pixel 14 mV below
proc errors {path} {
    global folder
    set here [pwd]
    cd $folder
    try {
        exec vvp -n [file join $folder boundary.vvp] +parameters=$path +trim=32 +below_mv=14 +noise=0
    } finally {
        cd $here
    }
    set plan [::measure::trips::read_plan [file join $folder boundary_plan.txt]]
    set columns [::measure::wrdata::read_columns [file join $folder boundary_trips.txt] {time comp}]
    set result {}
    foreach pair [::measure::trips::pairs $plan [dict get $columns time] [dict get $columns comp]] {
        lappend result [dict get $pair step] [dict get $pair error]
    }
    puts "  [file tail $path]: $result"
    return $result
}

proc moved {path} {
    global plain
    set before [errors $plain]
    set after [errors $path]
    set result {}
    foreach step {1 14 29} {
        lappend result $step [format %.2f [expr {[dict get $after $step] - [dict get $before $step]}]]
    }
    return $result
}

# At the mid code a fine count is 1 mV of residue, and with a -2 mV pedestal
# the holds of step 1 leave 12 and 44 mV. A gain of 1.02 at step 2 adds 0.02
# of 44 mV to the upper count, and at step 1 takes 0.02 of 12 mV off the span.
test gain-1.1 {a gain at k + 1 widens the span by its share of the upper residue} -body {
    moved [with_gain upper [gains 2 1.02]]
} -result {1 0.88 14 0.00 29 0.00}

test gain-1.2 {a gain at k narrows the span by its share of the lower residue} -body {
    moved [with_gain lower [gains 1 1.02]]
} -result {1 -0.24 14 0.00 29 0.00}

test gain-1.3 {a gain of 1 at every step changes nothing} -body {
    moved [with_gain unity [gains]]
} -result {1 0.00 14 0.00 29 0.00}

# Bad coarse gain lines
proc run_model {path} {
    global folder
    set here [pwd]
    cd $folder
    set status 0
    try {
        set output [exec vvp -n [file join $folder boundary.vvp] +parameters=$path +trim=32 +noise=0 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    set message ""
    regexp -line {FATAL: [^:]+:\d+: (.*)$} $output -> message
    return [list [expr {$status != 0}] $message]
}

test gain-2.1 {a coarse gain line with 31 values stops the model} -body {
    run_model [with_gain short [lrange [gains] 1 end]]
} -match glob -result {1 {*coarse_gain has 31 values, expected 32*}}

test gain-2.2 {a garbled coarse gain stops the model} -body {
    run_model [with_gain garbled [gains 7 1.0O]]
} -match glob -result {1 {*coarse_gain value '1.0O' is not a number*}}

test gain-2.3 {a coarse gain of 0.3 stops the model} -body {
    run_model [with_gain low [gains 7 0.3]]
} -match glob -result {1 {*coarse_gain value 0.3 lies outside 0.5 .. 2*}}

cleanupTests
