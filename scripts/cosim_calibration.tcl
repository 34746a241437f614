# Calibration of the transistor column with the controller co-simulated
#
# Usage: tclsh scripts/cosim_calibration.tcl
# Runs through signoff at one corner: it characterises the column, runs the
# search on the model, and calibrates the column from a cold start.

source [file join [file dirname [file normalize [info script]]] calibration_support.tcl]
foreach library {events search} {
    source [file join $root measure $library.tcl]
}
set ::calibration::script cosim_calibration

namespace eval ::cosim {
    # Pairs a pass of the wrapper, rtl/column_calibration_cosim.v
    variable pairs 16
    variable library build/cosim_calibration/column_calibration_cosim.so
    variable deck benches/cosim_calibration.sp
    variable node xcontroller
}

proc ::cosim::progress {message} {
    ::calibration::progress $message
    flush stdout
}

# Bit nodes of a controller output, least significant first
proc ::cosim::bits {name count {separator _}} {
    variable node
    set nodes {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend nodes $node.d_$name$separator$bit
    }
    return $nodes
}

# Run the search on the model, returning its found code, flag and passes
proc ::cosim::model_search {folder parameters pairs noise} {
    global root
    set run [file join $folder search_$pairs\_$noise]
    set command [list [info nameofexecutable] [file join $root scripts calibrate.tcl] \
                     --parameters $parameters --level $::calibration::calibration_level_mv \
                     --seed [::calibration::seed] --noise $noise --pairs $pairs --run $run]
    progress "searching on the model with $pairs pairs a pass, noise $noise"
    set failed [catch {exec {*}$command 2>@1} output]
    set channel [open $run.log w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "the search with $pairs pairs failed:\n$output"
    }
    return [read_search $output "the search with $pairs pairs"]
}

# Found code, flag and passes from the search driver's output
proc ::cosim::read_search {output what} {
    if {![regexp -line {^found_trim = (\d+)$} $output -> found]} {
        error "$what printed no found trim"
    }
    if {![regexp -line {^cal_error = ([01])$} $output -> failed]} {
        error "$what printed no calibration error flag"
    }
    set passes {}
    foreach {- pass trim sum overrun verdict} [regexp -all -inline -line \
            {^pass (\d+): trim +(\d+), sum +(-?\d+) against \d+, overrun ([01]), span (long|short)$} $output] {
        lappend passes [dict create pass $pass trim $trim sum $sum overrun $overrun verdict $verdict]
    }
    if {[llength $passes] < 6} {
        error "$what printed [llength $passes] passes"
    }
    return [dict create found $found failed $failed passes $passes]
}

# Commit of the working tree, and whether it holds changes not yet committed
proc ::cosim::revision {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return [list unknown 1]
    }
    set changed [expr {[catch {exec git -C $root status --porcelain} status] || $status ne ""}]
    return [list $commit $changed]
}

# CPU seconds of this process's finished children
proc ::cosim::child_seconds {} {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / 100.0}]
}

proc ::cosim::main {} {
    global root
    variable pairs
    variable library
    variable deck
    if {![file isfile [file join $root $library]]} {
        error "$library not found; build it with make $library"
    }
    set folder [::measure::post::run_folder]
    lassign [revision] commit changed

    # Characterise the column and search on the model
    set characterised [::calibration::characterise $folder 2]
    set parameters [dict get $characterised parameters]
    set model_same [model_search $folder $parameters $pairs off]
    progress "model, $pairs pairs without noise: found trim code [dict get $model_same found]"
    set search [::calibration::search $folder $parameters]
    set channel [open [file join $folder search.log] r]
    set model_default [read_search [read $channel] "the search with 64 pairs"]
    close $channel

    # Calibrate the transistor column from a cold start
    set body ".param level=[format %.6f [expr {$::calibration::calibration_level_mv / 1000.0}]]\n"
    append body ".param pairs=$pairs\n"
    append body [::calibration::deck_body $deck]
    set started [child_seconds]
    ::calibration::run_deck $folder "cold-start calibration, $pairs pairs a pass" $body
    set cpu [expr {[child_seconds] - $started}]
    progress [format "deck took %.0f s of CPU" $cpu]

    # Read the conversions and the state at the end
    set table [::measure::events::read_table [file join $folder calibration_events.txt]]
    set conversions [::measure::events::strobes $table $::cosim::node.d_valid \
                         [dict create code [bits code 10]] [dict create trim [bits trim 6 {}]]]
    set rebuilt [::measure::search::passes $conversions $pairs]
    set busy [::measure::events::final $table $::cosim::node.d_cal_busy]
    set flag [::measure::events::final $table $::cosim::node.d_cal_error]
    set last [lindex [dict get $table rows] end]
    set trim [::measure::events::bus $table $last [bits trim 6 {}]]
    progress [format "first code %d, forced pairs from step %d, %d conversions" \
                  [dict get $rebuilt first_code] [dict get $rebuilt first_step] [llength $conversions]]
    foreach pass [dict get $rebuilt passes] {
        progress [format "transistors, pass %d: trim %d, sum %d against %d, overrun %d, span %s" \
                      [dict get $pass pass] [dict get $pass trim] [dict get $pass sum] \
                      [expr {32 * $pairs}] [dict get $pass overrun] [dict get $pass verdict]]
    }

    # A finished search has six or seven whole passes and nothing left over
    set finished [expr {!$busy}]
    set count [llength [dict get $rebuilt passes]]
    if {$finished && ($count < 6 || [dict get $rebuilt left] != 0)} {
        error "cal_busy fell after $count passes and [dict get $rebuilt left] more conversions"
    }
    if {$finished} {
        progress "transistors: calibration ended at trim code $trim, cal_error $flag"
    } else {
        progress "transistors: still calibrating at the end of the run, trim code $trim"
    }

    # Keep the figures for the record
    set summary [dict create commit $commit uncommitted $changed \
                     corner [::calibration::setting SIGNOFF_CORNER] seed [::calibration::seed] \
                     level_mv $::calibration::calibration_level_mv pairs $pairs \
                     parameters [file tail $parameters] deck_cpu_s [format %.0f $cpu] \
                     model_same $model_same model_default $model_default \
                     transistors [dict create finished $finished found $trim failed $flag \
                                      conversions [llength $conversions] \
                                      first_code [dict get $rebuilt first_code] \
                                      first_step [dict get $rebuilt first_step] \
                                      passes [dict get $rebuilt passes]]]
    set channel [open [file join $folder cosim_summary.txt] w]
    puts $channel $summary
    close $channel

    ::measure::post::figure conversions [llength $conversions] %d
    ::measure::post::figure finished $finished %d
    if {$finished} {
        ::measure::post::figure cosim_trim $trim %d
        ::measure::post::figure cosim_cal_error $flag %d
    }
    ::measure::post::figure model_trim_16 [dict get $model_same found] %d
    ::measure::post::figure model_trim_64 [dict get $model_default found] %d
}

::measure::post::main cosim_calibration {
    ::cosim::main
}
