# Controller flow driver

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure flow.tcl]

proc say {message} {
    puts "flow: $message"
    flush stdout
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_file {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a command into a log, and show the log's end when it fails
proc run_logged {log args} {
    if {[catch {exec {*}$args >>& $log} message]} {
        set lines [split [string trimright [read_file $log]] \n]
        puts stderr [join [lrange $lines end-25 end] \n]
        fail "[lindex $args 0] failed ($message), see $log"
    }
}

# Choose the work folder
# A signoff run works in its own folder, and a run by hand in build/flow.
set usage "usage: tclsh flow/run.tcl \[--work DIR\]"
if {[llength $argv] == 2 && [lindex $argv 0] eq "--work"} {
    set work [file normalize [lindex $argv 1]]
} elseif {[llength $argv] == 0} {
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
    } else {
        set work [file join $root build flow]
    }
} else {
    fail $usage
}

# Check the tools
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME must name the OpenROAD-flow-scripts flow folder"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set results [file join $work results ihp-sg13g2 column_controller base]
set logs [file join $work logs ihp-sg13g2 column_controller base]
set reports [file join $work reports ihp-sg13g2 column_controller base]

# Run the stock flow afresh, one stage at a time
# The work folder is emptied first, so refuse one that holds anything but
# an earlier run.
if {[file isdirectory $work] && [llength [glob -nocomplain -directory $work *]] > 0 &&
    ![file isfile [file join $work flow.log]]} {
    fail "$work holds no earlier flow run, so it is not emptied"
}
file delete -force $work
file mkdir $work
set flow_log [file join $work flow.log]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
set started [clock milliseconds]
foreach stage {synth floorplan place cts route finish} {
    say "running $stage"
    run_logged $flow_log {*}$make $stage
}
set gds [file join $results 6_final.gds]
if {![file isfile $gds] || ![file isfile [file join $results 6_final.odb]]} {
    fail "the flow left no 6_final.gds or 6_final.odb in $results"
}

# Sum the CPU time of the flow's steps
set cpu 0.0
foreach log [glob -nocomplain -directory $logs *.log] {
    foreach {line user system} [regexp -all -inline {CPU time: user ([0-9.]+) sys ([0-9.]+)} [read_file $log]] {
        set cpu [expr {$cpu + $user + $system}]
    }
}
say [format "flow done in %.0f s, %.0f s of CPU in its steps" \
         [expr {([clock milliseconds] - $started) / 1000.0}] $cpu]
say "routed layout in $gds"

# Time the routed layout at each corner in a session of its own
set setup [dict create]
set hold [dict create]
foreach corner {slow fast} liberty {sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib} scale {1.12 0.88} {
    say "timing the $corner corner"
    set log [file join $work timing_$corner.log]
    set env(FLOW_RESULTS) $results
    set env(FLOW_LIBERTY) [file join $platform lib $liberty]
    set env(FLOW_SDC) [file join $root flow constraint.sdc]
    set env(FLOW_RULES) [file join $platform IHP_rcx_patterns.rules]
    set env(FLOW_CAP_SCALE) $scale
    set env(FLOW_SPEF) [file join $work $corner.spef]
    run_logged $log openroad -no_init -threads 1 -exit [file join $root flow timing.tcl]
    set text [read_file $log]
    try {
        dict set setup $corner [::measure::flow::figure $text setup_slack_ns]
        dict set hold $corner [::measure::flow::figure $text hold_slack_ns]
    } on error {message} {
        fail "$corner timing: $message, see $log"
    }
    foreach line [split $text \n] {
        if {[string match "timing: *" $line]} {
            say "at $corner, [string range $line 8 end]"
        }
    }
}

# Trace the routed nets and count the cells
say "tracing the routed nets"
set log [file join $work opens.log]
set env(FLOW_MEASURE) [file join $root measure flow.tcl]
run_logged $log openroad -no_init -threads 1 -exit [file join $root flow opens.tcl]
set text [read_file $log]
try {
    set open_nets [::measure::flow::figure $text open_nets]
    set cells [::measure::flow::figure $text cells]
    set cell_area [::measure::flow::figure $text cell_area_um2]
    set router [::measure::flow::router_violations [read_file [file join $logs 5_2_route.log]] \
                    [read_file [file join $reports 5_route_drc.rpt]]]
    set setup_worst [::measure::flow::worst $setup]
    set hold_worst [::measure::flow::worst $hold]
} on error {message} {
    fail $message
}
foreach line [split $text \n] {
    if {[string match "opens: *" $line]} {
        say [string range $line 7 end]
    }
}

# Print the figures
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $setup $corner]"
    puts "hold_slack_${corner}_ns = [dict get $hold $corner]"
}
puts "setup_slack_ns = $setup_worst"
puts "hold_slack_ns = $hold_worst"
puts "router_violations = $router"
puts "open_nets = $open_nets"
puts "route_violations = [expr {$router + $open_nets}]"
puts "cells = $cells"
puts "cell_area_um2 = $cell_area"
