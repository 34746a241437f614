# Trim search on the column model
#
# Usage: tclsh scripts/calibrate.tcl --parameters FILE --level MV --seed N
#            --noise on|off --run FOLDER [--pairs N] [--below MV] [--below-mid MV]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {post plan wrdata trips} {
    source [file join $root measure $library.tcl]
}

namespace eval ::calibrate {
    variable iverilog [expr {[info exists ::env(IVERILOG)] ? $::env(IVERILOG) : "iverilog"}]
    variable vvp [expr {[info exists ::env(VVP)] ? $::env(VVP) : "vvp"}]
    variable mid_trim 32
    variable steps {1 14 29}
}

proc ::calibrate::progress {message} {
    puts "calibrate: $message"
    flush stdout
}

# Read the command line into a dict
proc ::calibrate::options {arguments} {
    set options [dict create pairs 64 below 14]
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        switch -- $name {
            --parameters { dict set options parameters [file normalize $value] }
            --level { dict set options level $value }
            --seed { dict set options seed $value }
            --noise { dict set options noise $value }
            --run { dict set options run [file normalize $value] }
            --pairs { dict set options pairs $value }
            --below { dict set options below $value }
            --below-mid { dict set options below_mid $value }
            default { error "unknown option $name" }
        }
    }
    foreach name {parameters level seed noise run} {
        if {![dict exists $options $name]} {
            error "--$name is required"
        }
    }
    if {![string is double -strict [dict get $options level]]} {
        error "--level [dict get $options level] is not a number in mV"
    }
    if {![dict exists $options below_mid]} {
        dict set options below_mid [dict get $options below]
    }
    foreach name {below below_mid} {
        if {![string is double -strict [dict get $options $name]]} {
            error "--[string map {_ -} $name] [dict get $options $name] is not a number in mV"
        }
    }
    if {![string is digit -strict [dict get $options seed]]} {
        error "--seed [dict get $options seed] is not a whole number"
    }
    if {[dict get $options noise] ni {on off}} {
        error "--noise must be on or off"
    }
    set pairs [dict get $options pairs]
    if {![string is digit -strict $pairs] || $pairs < 16 || $pairs % 16 != 0} {
        error "--pairs $pairs is not a multiple of 16"
    }
    if {![file isfile [dict get $options parameters]]} {
        error "parameter file [dict get $options parameters] not found"
    }
    variable ::root
    set run [dict get $options run]
    set build [file join $::root build]
    if {($run eq $::root || [string first "$::root/" "$run/"] == 0)
        && [string first "$build/" "$run/"] != 0} {
        error "run folder $run lies inside the source tree, outside build"
    }
    return $options
}

# Compile both benches into the run folder
proc ::calibrate::compile {options} {
    variable iverilog
    variable ::root
    set run [dict get $options run]
    set model [file join $::root model]
    set sources [list [file join $model column_fixture.sv] [file join $model column_model.sv] \
                     [file join $model column_sources.sv]]
    ::measure::post::run_tool $run [list $iverilog -g2012 -Wall -Wno-timescale -I $model \
        -P calibration_bench.PAIRS=[dict get $options pairs] -o calibration.vvp \
        [file join $model calibration_bench.sv] {*}$sources \
        [file join $::root rtl column_controller.sv]]
    ::measure::post::run_tool $run [list $iverilog -g2012 -Wall -Wno-timescale -I $model -o boundary.vvp \
        [file join $model boundary_bench.sv] {*}$sources]
}

# Run the search and read its passes
proc ::calibrate::search {options} {
    variable vvp
    set noise [expr {[dict get $options noise] eq "on"}]
    set started [clock milliseconds]
    set output [::measure::post::run_tool [dict get $options run] [list $vvp -n calibration.vvp \
        +parameters=[dict get $options parameters] +level_mv=[dict get $options level] \
        +seed=[dict get $options seed] +noise=$noise +trim_in=$::calibrate::mid_trim]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set passes {}
    foreach line [split $output \n] {
        if {[regexp {^pass (\d+): trim (\d+), step (\d+), sum (-?\d+), target (\d+), overrun ([01]), span +(long|short)$} \
                 $line -> pass trim step sum target overrun verdict]} {
            lappend passes [dict create pass $pass trim $trim step $step sum $sum \
                                target $target overrun $overrun verdict $verdict]
        }
    }
    if {![regexp -line {^found trim (\d+)$} $output -> found]} {
        error "the calibration bench printed no found trim"
    }
    if {![regexp -line {^calibration error ([01])$} $output -> failed]} {
        error "the calibration bench printed no calibration error flag"
    }
    if {![regexp -line {^search ended at trim (\d+)$} $output -> ended]} {
        error "the calibration bench printed no end of the search"
    }
    if {![regexp -line {^first step (\d+)$} $output -> first_step]} {
        error "the calibration bench printed no first step"
    }
    if {![regexp -line {^first conversion: code (\d+), held step (\d+),} $output -> first_code first_held]} {
        error "the calibration bench printed no first code"
    }
    if {![regexp -line {^cycles (\d+)$} $output -> cycles]} {
        error "the calibration bench printed no cycle count"
    }
    if {[llength $passes] < 6} {
        error "the calibration bench printed [llength $passes] passes"
    }
    return [dict create found $found failed $failed ended $ended passes $passes first_step $first_step \
                first_code $first_code first_held $first_held cycles $cycles seconds $seconds]
}

# Boundary errors at one trim code, without noise, with the pixel below_mv
# below each step
proc ::calibrate::boundary {options trim below_mv} {
    variable vvp
    set run [dict get $options run]
    ::measure::post::run_tool $run [list $vvp -n boundary.vvp +parameters=[dict get $options parameters] \
        +trim=$trim +below_mv=$below_mv +noise=0]
    set plan [::measure::trips::read_plan [file join $run boundary_plan.txt]]
    set columns [::measure::wrdata::read_columns [file join $run boundary_trips.txt] {time comp}]
    set pairs [::measure::trips::pairs $plan [dict get $columns time] [dict get $columns comp]]
    set errors [dict create]
    foreach pair $pairs {
        dict set errors [dict get $pair step] [dict get $pair error]
    }
    variable steps
    if {[lsort -integer [dict keys $errors]] ne $steps} {
        error "boundary bench measured steps [dict keys $errors], expected $steps"
    }
    dict set errors worst [::measure::trips::worst_error $pairs]
    return $errors
}

proc ::calibrate::report_boundary {name trim errors} {
    variable steps
    set parts {}
    foreach step $steps {
        lappend parts [format "step %d %+.3f" $step [dict get $errors $step]]
    }
    progress "boundary error at trim $trim: [join $parts {, }] LSB"
    puts [format "%s_step14_lsb = %.4f" $name [dict get $errors 14]]
    puts [format "%s_error_lsb = %.4f" $name [dict get $errors worst]]
}

proc ::calibrate::main {arguments} {
    variable mid_trim
    set options [options $arguments]
    file mkdir [dict get $options run]

    progress "compiling the benches in [dict get $options run]"
    compile $options

    progress [format "searching at %.4f mV, seed %d, noise %s, %d pairs a pass" \
                  [dict get $options level] [dict get $options seed] \
                  [dict get $options noise] [dict get $options pairs]]
    set search [search $options]
    progress "first code [dict get $search first_code] held at step [dict get $search first_held], forced pairs from step [dict get $search first_step]"
    foreach pass [dict get $search passes] {
        puts [format "pass %d: trim %2d, sum %5d against %d, overrun %d, span %s" \
                  [dict get $pass pass] [dict get $pass trim] [dict get $pass sum] \
                  [dict get $pass target] [dict get $pass overrun] [dict get $pass verdict]]
    }
    set found [dict get $search found]
    if {[dict get $search failed]} {
        progress "the search ran out of trim range at [dict get $search ended] and keeps trim_in"
    }
    puts "found_trim = $found"
    puts "cal_error = [dict get $search failed]"
    puts "first_step = [dict get $search first_step]"
    puts "cycles = [dict get $search cycles]"
    puts [format "search_seconds = %.2f" [dict get $search seconds]]

    progress [format "measuring the boundaries without noise, pixel %s mV below each step at the found code and %s mV at the mid code" \
                  [dict get $options below] [dict get $options below_mid]]
    report_boundary found $found [boundary $options $found [dict get $options below]]
    report_boundary mid $mid_trim [boundary $options $mid_trim [dict get $options below_mid]]
}

if {[catch {::calibrate::main $argv} message]} {
    puts stderr "calibrate: $message"
    exit 1
}
exit 0
