# Controller bench and reset test in Icarus
#
# Usage: tclsh scripts/controller_bench.tcl
# Works in $SIGNOFF_DIR, or in the current folder without it.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {post logic} {
    source [file join $root measure $library.tcl]
}
source [file join $root tests model synthetic.tcl]

namespace eval ::controller_bench {
    variable iverilog [expr {[info exists ::env(IVERILOG)] ? $::env(IVERILOG) : "iverilog"}]
    variable vvp [expr {[info exists ::env(VVP)] ? $::env(VVP) : "vvp"}]

    # Columns, as options of the synthetic parameter writer. The spans fall
    # by 0.1 to 0.4 LSB a trim code, so that each column has one best code.
    variable columns {
        centre  {span_law linear span_step 0.4 span_mid 32.0}
        low     {span_law linear span_step 0.4 span_mid 19.6}
        high    {span_law linear span_step 0.4 span_mid 44.0}
        bottom  {span_law linear span_step 0.2 span_mid 25.65}
        top     {span_law linear span_step 0.4 span_mid 44.6}
        on_time {span_law linear span_step 0.4 span_mid 36.72}
        late    {span_law linear span_step 0.4 span_mid 36.72 decision_mv 40.0}
        short   {span_law linear span_step 0.2 span_mid 24.0}
        long    {span_law linear span_step 0.1 span_mid 37.0}
        flat    {span_law linear span_step 0.0 span_mid 31.2}
    }

    # Cases: name, pairs a pass, column and plusargs
    # BEST stands for the column's best code. Every case but default_pairs
    # runs 16 pairs a pass, because none of their checks depends on the count.
    variable cases {
        conversions      16 centre  {+case=conversions +trim_in=32}
        search_low       16 low     {+case=calibration +level_mv=964 +trim_in=0 +best_trim=BEST}
        search_centre    16 centre  {+case=calibration +level_mv=964 +trim_in=63 +best_trim=BEST}
        search_high      16 high    {+case=calibration +level_mv=964 +trim_in=32 +best_trim=BEST}
        search_bottom    16 bottom  {+case=calibration +level_mv=964 +trim_in=63 +best_trim=BEST}
        search_top       16 top     {+case=calibration +level_mv=964 +trim_in=0 +best_trim=BEST}
        on_time_decision 16 on_time {+case=calibration +level_mv=964 +trim_in=32 +best_trim=BEST +first_held=14 +first_forced=14}
        late_decision    16 late    {+case=calibration +level_mv=964 +trim_in=32 +best_trim=BEST +first_held=15 +first_forced=14}
        short_everywhere 16 short   {+case=calibration +level_mv=964 +trim_in=63}
        long_everywhere  16 long    {+case=calibration +level_mv=964 +trim_in=0}
        forced_no_trip   16 flat    {+case=forced +level_mv=952.0 +second_trial=48 +overrun=1}
        forced_last      16 flat    {+case=forced +level_mv=952.5 +second_trial=16 +overrun=0}
        resets           16 centre  {+case=reset +best_trim=BEST}
        default_pairs    64 centre  {+case=calibration +level_mv=964 +trim_in=32 +best_trim=BEST}
    }
}

proc ::controller_bench::progress {message} {
    ::measure::post::progress controller_bench $message
    flush stdout
}

# Compile a bench with the model and the controller
proc ::controller_bench::compile {folder bench image pairs} {
    variable iverilog
    variable ::root
    set model [file join $::root model]
    ::measure::post::run_tool $folder [list $iverilog -g2012 -Wall -Wno-timescale -I $model \
        -P $bench.PAIRS=$pairs -o $image [file join $model $bench.sv] \
        [file join $model column_fixture.sv] [file join $model column_model.sv] \
        [file join $model column_sources.sv] [file join $::root rtl column_controller.sv]]
}

proc ::controller_bench::main {} {
    variable vvp
    variable columns
    variable cases
    set folder [::measure::post::run_folder]

    # Write the columns' parameter files and their best codes
    set best [dict create]
    dict for {name options} $columns {
        ::synthetic::write [file join $folder column_$name.txt] {*}$options
        dict set best $name [::synthetic::best_code {*}$options]
    }

    progress "compiling the benches in $folder"
    foreach pairs {16 64} {
        compile $folder controller_bench controller_bench_$pairs.vvp $pairs
    }
    compile $folder reset_bench reset_bench.vvp 16

    # Run every case and sum its failures
    set failures 0
    set checks 0
    foreach {name pairs column arguments} $cases {
        set arguments [string map [list BEST [dict get $best $column]] $arguments]
        set output [::measure::post::run_tool $folder [list $vvp -n controller_bench_$pairs.vvp \
            +parameters=column_$column.txt +noise=0 {*}$arguments] 0]
        write_log [file join $folder $name.log] $output
        set counts [::measure::logic::case_counts $name $output]
        foreach line [split $output \n] {
            if {[regexp {^(FAIL|calibration:|forced conversions:)} $line]} {
                progress "$name: $line"
            }
        }
        progress [format "%s on column %s, %d pairs: %d checks, %d failed" $name $column $pairs \
                      [dict get $counts checks] [dict get $counts failures]]
        incr failures [dict get $counts failures]
        incr checks [dict get $counts checks]
    }

    # Reset the controller from every kind of state
    set output [::measure::post::run_tool $folder [list $vvp -n reset_bench.vvp +parameters=column_centre.txt +noise=0] 0]
    write_log [file join $folder reset.log] $output
    set reset [::measure::logic::reset_counts reset $output]
    foreach line [split $output \n] {
        if {[regexp {^FAIL} $line]} {
            progress "reset: $line"
        }
    }
    progress [format "reset test: %d checks, %d unknown output bits" [dict get $reset checks] \
                  [dict get $reset unknown]]

    progress "$checks checks in [expr {[llength $cases] / 4}] cases"
    ::measure::post::figure failures $failures %d
    ::measure::post::figure unknown_outputs [dict get $reset unknown] %d
}

proc ::controller_bench::write_log {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

::measure::post::main controller_bench {
    ::controller_bench::main
}
