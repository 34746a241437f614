# Characterisation and trim search for the calibrated benches

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {post plan wrdata trips characterise} {
    source [file join $root measure $library.tcl]
}

namespace eval ::calibration {
    variable script calibration
    variable mid_code 32

    # Calibration level, 11 mV below step 14. The drawn comparator's offsets
    # run from about -8 to 0 mV, and a first residue of 2 to 21 mV as the
    # comparator sees it keeps both forced holds inside the fine range, so
    # the level sits at the middle of that window for a -1.5 mV offset.
    variable calibration_level_mv 967.0

    # Pixel below each step k in the forced holds. The model is fitted on the
    # characterisation's holds and compared with the calibrated run's, so the
    # two place the pixel apart.
    variable fit_below_mv 8.0
    variable check_below_mv 14.0
}

proc ::calibration::progress {message} {
    variable script
    ::measure::post::progress $script $message
}

proc ::calibration::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Seed of the run's mismatch draw, 0 for the nominal run
proc ::calibration::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        return $::env(SIGNOFF_SEED)
    }
    return 0
}

# Parameters that the run's header sets
proc ::calibration::header_parameters {} {
    set channel [open [setting SIGNOFF_HEADER] r]
    set names {}
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    close $channel
    return $names
}

# Deck text after its title line, with $ROOT in place
# A parameter that the header sets, such as a level given with --at, drops
# the deck's own default for it, as signoff does for a plain deck.
proc ::calibration::deck_body {path} {
    global root
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set given [header_parameters]
    set kept {}
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name]
            && [string tolower $name] in $given} {
            lappend kept "* $line (set by the run's header)"
            continue
        }
        lappend kept $line
    }
    return [string map [list {$ROOT} $root] [join $kept \n]]
}

# Write ngspice's start-up file for a run folder
proc ::calibration::write_spiceinit {folder} {
    global root
    set kit [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $kit $model.osdi]
        if {![file isfile $path]} {
            error "$path not found"
        }
        lappend lines "osdi '$path'"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath '$root' )"
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# Run a deck in its own folder with the run's models and cells
# body holds the deck's lines after the includes of the header and netlist.
proc ::calibration::run_deck {folder title body} {
    file mkdir $folder
    write_spiceinit $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* $title"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel $body
    puts $channel ".end"
    close $channel
    progress "simulating $title in [file tail $folder]"
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        error "ngspice failed in $folder: $message (see [file join $folder run.log])"
    }
}

# Run the boundary deck at a trim code
# characterise is 1 to add the static trips, fine table and noise,
# conversions is 2 for the middle pair alone or 6 for all three pairs, and
# below_mv places the pixel below each step k.
proc ::calibration::boundary_deck {folder code characterise conversions below_mv} {
    global root
    set body [join [list \
        [column_lines $code $characterise $conversions $below_mv] \
        ".include [file join $root benches boundary_holds.inc]" \
        ".include [file join $root benches boundary_control.inc]"] \n]
    run_deck $folder "boundary holds at trim code $code" $body
}

# Column, parameters and circuit lines that every forced-hold deck shares
proc ::calibration::column_lines {code characterise conversions below_mv} {
    global root
    return [join [list \
        ".include [file join $root analog column.spice]" \
        ".param trim_code=$code" \
        ".param below=[format %.4f [expr {$below_mv / 1000.0}]]" \
        ".param characterise=$characterise" \
        ".param conversions=$conversions" \
        ".include [file join $root benches boundary_circuit.inc]"] \n]
}

# Forced holds of one boundary run
proc ::calibration::forced_holds {folder} {
    set plan [::measure::trips::read_plan [file join $folder plan.txt]]
    set columns [::measure::wrdata::read_columns [file join $folder trips.txt] {time comp xcol.hold}]
    return [list $plan $columns]
}

proc ::calibration::report_pairs {label pairs} {
    foreach pair $pairs {
        progress [format "%s: step %d at %.6f V, codes %.3f and %.3f, error %+.3f LSB" \
                      $label [dict get $pair step] [dict get $pair level] \
                      [dict get $pair code_lower] [dict get $pair code_upper] [dict get $pair error]]
    }
}

# Static trips and fine table of a characterisation run
# The fine table's later sweeps exist only where the first one missed.
proc ::calibration::static_and_table {run} {
    set static [::measure::characterise::read_static [file join $run static.txt]]
    set tables [list [file join $run fine_table.txt]]
    foreach name {fine_table_again.txt fine_table_reverse.txt} {
        if {[file exists [file join $run $name]]} {
            lappend tables [file join $run $name]
        }
    }
    return [list $static [::measure::characterise::read_fine_tables $tables]]
}

# Characterise the column at the mid code and write the model's parameters
# Returns a dict: static (the static trips), untrimmed (the forced pairs at
# the mid code) and parameters (the parameter file's path).
proc ::calibration::characterise {folder conversions} {
    variable script
    variable mid_code
    variable fit_below_mv
    set run [file join $folder characterise]
    boundary_deck $run $mid_code 1 $conversions $fit_below_mv
    lassign [static_and_table $run] static table
    lassign [forced_holds $run] plan columns
    set times [dict get $columns time]
    set comp [dict get $columns comp]
    set holds [::measure::characterise::holds $plan $times $comp [dict get $columns xcol.hold] $table $mid_code]
    set untrimmed [::measure::trips::pairs $plan $times $comp]
    report_pairs "mid code" $untrimmed

    # Gather the model's parameters
    set rise_offset_mv [expr {[dict get $static rise_offset_v] * 1000.0}]
    set pedestals [dict create]
    set delays {}
    foreach hold $holds {
        dict set pedestals [dict get $hold step] [dict get $hold pedestal_mv]
        lappend delays [dict get $hold delay_ns]
        progress [format "hold at step %d: pedestal %+.3f mV, residue %.3f mV, fine delay %.2f ns" \
                      [dict get $hold step] [dict get $hold pedestal_mv] \
                      [dict get $hold residue_mv] [dict get $hold delay_ns]]
    }
    set decision [::measure::characterise::decision_mv $plan $times $comp $rise_offset_mv]
    set parameters [dict create generator scripts/$script.tcl \
                        corner [setting SIGNOFF_CORNER] seed [seed] \
                        offset_mv [format %.4f $rise_offset_mv] \
                        decision_mv [format %.3f $decision] \
                        fine_delay_ns [format %.3f [::measure::plan::mean $delays]] \
                        noise_uv [format %.1f [::measure::characterise::noise_uv $static]] \
                        ktc_uv [format %.1f [::measure::characterise::ktc_uv [setting SIGNOFF_TEMP]]] \
                        pedestal_mv [::measure::characterise::pedestal_table $pedestals]]
    set path [::measure::characterise::write_parameters [file join $folder model_parameters.txt] \
                  $parameters $table]
    progress [format "offset %.3f mV, decision %.2f mV, fine delay %.2f ns, noise %.1f uV, parameters in %s" \
                  $rise_offset_mv $decision [dict get $parameters fine_delay_ns] \
                  [dict get $parameters noise_uv] [file tail $path]]
    return [dict create static $static untrimmed $untrimmed parameters $path]
}

# Run the trim search on the model
# Returns a dict with the found code under code, and the model's boundary
# errors at the found and the mid code, each a dict from step to error,
# under errors. offset_mv moves the model's pixel as the transistor holds
# move theirs: below the steps by check_below_mv at the found code and by
# fit_below_mv at the mid code.
proc ::calibration::search {folder parameter_file {offset_mv 0.0}} {
    global root
    variable calibration_level_mv
    variable mid_code
    variable fit_below_mv
    variable check_below_mv
    set run [file join $folder search]
    set command [list [info nameofexecutable] [file join $root scripts calibrate.tcl] \
                     --parameters $parameter_file --level $calibration_level_mv \
                     --seed [seed] --noise on --run $run \
                     --below [format %.4f [expr {$check_below_mv + $offset_mv}]] \
                     --below-mid [format %.4f [expr {$fit_below_mv + $offset_mv}]]]
    progress "searching on the model in [file tail $run]"
    set failed [catch {exec {*}$command 2>@1} output]
    set channel [open [file join $folder search.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "the search failed:\n$output"
    }
    if {![regexp -line {^found_trim = (\d+)$} $output -> found]} {
        error "the search printed no found trim"
    }
    if {![regexp -line {^cal_error = ([01])$} $output -> failed]} {
        error "the search printed no calibration error flag"
    }
    set result [dict create code $found failed $failed]
    foreach {name code} [list found $found mid $mid_code] {
        set pattern "^calibrate: boundary error at trim $code: step 1 (\\S+), step 14 (\\S+), step 29 (\\S+) LSB\$"
        if {![regexp -line $pattern $output -> bottom middle top]} {
            error "the search printed no model boundary errors at trim $code"
        }
        dict set result errors $name [dict create 1 $bottom 14 $middle 29 $top]
    }
    foreach line [split $output \n] {
        if {[regexp {^pass \d+:} $line]} {
            progress $line
        }
    }
    if {$failed} {
        progress "the search ran out of trim range, so the column keeps trim code $found"
    } else {
        progress "found trim code $found"
    }
    return $result
}

# Hold and pixel sources for two forced holds at every step
# Hold n (conversion n + 1) is at step n / 2, with the pixel below_mv below
# step n / 2 - 1 for even n and below step n / 2 for odd n, so that each
# step is seen near both ends of the fine range. Consecutive holds at k and
# k + 1 share one pixel level, as in the boundary bench's pairs. Conversion
# 0 repeats hold 0 and is not read, so that every hold read follows the
# release of a conversion, as in a sweep.
proc ::calibration::step_holds {steps} {
    set hold [list "vhold hold_logic 0 pwl(" "+ 0 0"]
    set pixel [list "vpixel pixel_source 0 dc {level_middle} ac 1 pwl(" "+ 0 {level_middle}"]
    set previous "{level_middle}"
    for {set conversion 0} {$conversion <= 2 * $steps} {incr conversion} {
        set index [expr {max($conversion - 1, 0)}]
        set step [expr {$index / 2}]
        set below_step [expr {$step - 1 + $index % 2}]
        lappend hold "+ {hold_on($conversion, $step)} 0 {hold_on($conversion, $step) + 200p} {vddl}" \
            "+ {hold_off($conversion)} {vddl} {hold_off($conversion) + 200p} 0"
        set level "{0.53 + 0.032*($below_step) - below}"
        lappend pixel "+ {first + $conversion*span + 1n} $previous {first + $conversion*span + 3n} $level"
        set previous $level
    }
    lappend hold "+ )"
    lappend pixel "+ )"
    return [join [concat [list "* a lead conversion, then two forced holds at every step"] $hold \
                      [list "* pixel below step k - 1, then below step k"] $pixel] \n]
}

# Characterise the column for the linearity bench
# Every step is held twice at the mid code, in consecutive conversions after
# a lead conversion, with residues near 8 and 40 mV. The trip time, the fine
# table and the fine delay give each hold's residue as the comparator sees
# it, and the two at a step give its held level at the trip and its coarse
# gain, which the model takes as tables. Returns a dict: static, holds (as
# measure::characterise::holds gives them, with seen_residue_mv added),
# untrimmed (the boundary pairs within the holds), lines (step to
# {pedestal_mv gain}) and parameters.
proc ::calibration::characterise_steps {folder} {
    global root
    variable script
    variable mid_code
    variable fit_below_mv
    set steps $::measure::characterise::steps
    set run [file join $folder characterise]
    set body [join [list [column_lines $mid_code 1 [expr {2 * $steps + 1}] $fit_below_mv] \
                        [step_holds $steps] \
                        ".include [file join $root benches linearity_control.inc]"] \n]
    run_deck $run "linearity holds at trim code $mid_code" $body

    lassign [static_and_table $run] static table

    # Read every hold at its trip
    set plan [::measure::characterise::read_hold_plan [file join $run plan.txt]]
    set columns [::measure::wrdata::read_columns [file join $run trips.txt] {time comp xcol.hold}]
    set times [dict get $columns time]
    set comp [dict get $columns comp]
    set holds [::measure::characterise::holds $plan $times $comp [dict get $columns xcol.hold] $table $mid_code]
    set delay_ns [::measure::plan::mean [lmap hold $holds {dict get $hold delay_ns}]]
    set residues [::measure::characterise::seen_residues $plan $holds $table $mid_code $delay_ns]
    set lines [::measure::characterise::step_lines $holds $residues]
    set seen_holds {}
    foreach hold $holds residue $residues {
        dict set hold seen_residue_mv $residue
        lappend seen_holds $hold
    }
    foreach {first second} $seen_holds {
        lassign [dict get $lines [dict get $first step]] pedestal gain
        progress [format "step %d: residues %.3f and %.3f mV seen, %.3f and %.3f mV at the hold node; held level %+.3f mV, gain %.4f" \
                      [dict get $first step] [dict get $first seen_residue_mv] \
                      [dict get $second seen_residue_mv] [dict get $first residue_mv] \
                      [dict get $second residue_mv] $pedestal $gain]
    }

    # The pairs at k and k + 1 that share a pixel are boundaries at the mid code
    set pairs {}
    foreach {lower upper} [lrange [dict get $plan holds] 1 end-1] {
        lappend pairs $lower $upper
    }
    set untrimmed [::measure::trips::pairs [dict create period [dict get $plan period] holds $pairs] $times $comp]

    # Gather the model's parameters
    set rise_offset_mv [expr {[dict get $static rise_offset_v] * 1000.0}]
    set decision [::measure::characterise::step_decision_mv $plan $times $comp $rise_offset_mv]
    set pedestals {}
    set gains {}
    for {set step 0} {$step < $steps} {incr step} {
        lassign [dict get $lines $step] pedestal gain
        lappend pedestals $pedestal
        lappend gains $gain
    }
    set parameters [dict create generator scripts/$script.tcl \
                        pedestal_note "held level at the trip and coarse gain at every step, as the comparator sees them" \
                        corner [setting SIGNOFF_CORNER] seed [seed] \
                        offset_mv [format %.4f $rise_offset_mv] \
                        decision_mv [format %.3f $decision] \
                        fine_delay_ns [format %.3f $delay_ns] \
                        noise_uv [format %.1f [::measure::characterise::noise_uv $static]] \
                        ktc_uv [format %.1f [::measure::characterise::ktc_uv [setting SIGNOFF_TEMP]]] \
                        pedestal_mv $pedestals coarse_gain $gains]
    set path [::measure::characterise::write_parameters [file join $folder model_parameters.txt] \
                  $parameters $table]
    progress [format "offset %.3f mV, decision %.2f mV, fine delay %.2f ns, noise %.1f uV, parameters in %s" \
                  $rise_offset_mv $decision $delay_ns [dict get $parameters noise_uv] [file tail $path]]
    return [dict create static $static holds $seen_holds untrimmed $untrimmed lines $lines parameters $path]
}
