# Routed controller timing at one corner

foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC FLOW_RULES FLOW_CAP_SCALE FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
}

# Load the final layout at this corner alone
read_db [file join $::env(FLOW_RESULTS) 6_final.odb]
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
# The kit's OpenRCX rules are nominal, so the slow corner takes 12% more
# wire capacitance and the fast corner 12% less.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
adjust_rc -cc_factor $::env(FLOW_CAP_SCALE) -gndc_factor $::env(FLOW_CAP_SCALE)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Check that every driver with a load has parasitics
sta::with_output_to_variable annotation {
    report_parasitic_annotation -report_unannotated
}
set missing {}
foreach line [split $annotation \n] {
    set pin [string trim $line]
    if {$pin eq "" || [string match Found* $pin]} continue
    set net [get_nets -quiet -of_objects [get_pins $pin]]
    if {$net ni {"" NULL} && [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
        lappend missing $pin
    }
}
if {![regexp {Found (\d+) unannotated drivers} $annotation]} {
    error "timing: no annotation report"
}
if {[llength $missing] > 0} {
    error "timing: drivers without parasitics: [join $missing {, }]"
}

# Check the constraints
sta::with_output_to_variable setup_issues {
    check_setup -verbose
}
if {[string trim $setup_issues] ne ""} {
    puts $setup_issues
    error "timing: check_setup reports problems"
}

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap fanout}

# Time the paths from comp
# The spread between the two is the window in which one comp edge can reach
# some registers before the storing edge and others after it.
foreach side {max min} check {setup hold} {
    set ends [find_timing_paths -from [get_ports comp] -path_delay $side -group_path_count 1]
    if {[llength $ends] != 1} {
        error "timing: no $side path from comp"
    }
    set end [lindex $ends 0]
    set start [[$end path] start_path]
    set delay [expr {([$end data_arrival_time] - [$start arrival]) * 1e9}]
    puts [format "timing: the path from comp with the least %s slack takes %.3f ns, to %s" \
              $check $delay [get_full_name [$end pin]]]
}

# Find the registers of a group that comp reaches at one edge direction
proc deadlines_from_comp {edge patterns} {
    set deadlines {}
    foreach pin [get_pins -quiet [lmap pattern $patterns {string cat $pattern /D}]] {
        set ends [find_timing_paths -${edge}_from [get_ports comp] -to $pin -path_delay max]
        if {[llength $ends] == 1} {
            lappend deadlines [list [get_full_name $pin] [expr {[[lindex $ends 0] slack] * 1e9}]]
        }
    }
    return [lsort -real -index 1 $deadlines]
}

# Check that one register alone samples each decision
# The registers that hold the step and the count are enabled by these flags
# and must never be reached from comp.
foreach {decision patterns} {
    coarse {hold_l* coarse_step*}
    fine {fine_tripped* fine_count*}
} {
    set samplers {}
    foreach edge {rise fall} {
        foreach item [deadlines_from_comp $edge $patterns] {
            lappend samplers [lindex $item 0]
        }
    }
    set samplers [lsort -unique $samplers]
    if {[llength $samplers] != 1} {
        error "timing: the $decision decision is sampled by [llength $samplers] registers: [join $samplers {, }]"
    }
    puts "timing: the $decision decision is sampled by [lindex $samplers 0] alone"
}

# Compare the deadlines of the registers that take the last fine sample
# A comp edge between the earliest and the latest deadline of a group is
# stored by some of its registers and missed by others.
foreach {group patterns} {
    "code" {code*}
    "cds" {cds*}
    "the pass sum" {span_sum* overrun*}
} {
    set deadlines [deadlines_from_comp fall $patterns]
    if {[llength $deadlines] == 0} {
        error "timing: no register of $group is timed from comp"
    }
    puts [format "timing: for a falling comp, the deadlines of %s spread over %.3f ns (%d registers)" \
              $group [expr {[lindex $deadlines end 1] - [lindex $deadlines 0 1]}] [llength $deadlines]]
}

# Report electrical violations
sta::with_output_to_variable electrical {
    report_check_types -max_slew -max_capacitance -max_fanout -violators
}
if {[string trim $electrical] eq ""} {
    puts "timing: no slew, capacitance or fanout violations"
} else {
    puts $electrical
}

# Print the worst slack of every path group, in ns
foreach side {max min} name {setup_slack_ns hold_slack_ns} {
    set ends [find_timing_paths -path_delay $side -group_path_count 1]
    if {[llength $ends] == 0} {
        error "timing: no $side paths"
    }
    set worst ""
    foreach end $ends {
        if {$worst eq "" || [$end slack] < $worst} {
            set worst [$end slack]
        }
    }
    puts [format "%s = %.4f" $name [expr {$worst * 1e9}]]
}
