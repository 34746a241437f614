# Column characterisation for the model

namespace eval ::measure::characterise {
    variable residues_mv {-8 8 24 40 56}
    variable codes 64
    variable steps 32
    variable step_mv 32.0
    variable bottom_v 0.53
    variable fine_start_mv 8.0
    variable fine_step_mv 0.98
    variable hold_capacitance 200e-15
    variable decision_time 12.5e-9

    # Largest servo error on out1 (25 uV at the input at a gain of 4) and
    # the servo's reach, 100 mV, with room for its tanh limit. At code 0 a
    # 56 mV residue needs about 75 mV of fine input before offset.
    variable servo_error_limit 1e-4
    variable fine_limit_mv 95.0
}

# Static trips and noise
# Returns a dict of the expected names: by default rise_offset_v,
# fall_offset_v, out1_trip_v, noise_servo_error_v, noise_gain and
# output_noise_v, as the characterisation writes them.
proc ::measure::characterise::read_static {path {expected {}}} {
    if {[llength $expected] == 0} {
        set expected {rise_offset_v fall_offset_v out1_trip_v noise_servo_error_v noise_gain output_noise_v}
    }
    set result [dict create]
    foreach {line_number fields} [::measure::plan::lines $path] {
        set where "$path:$line_number"
        if {[llength $fields] != 2} {
            error "$where: expected a name and a number, got: $fields"
        }
        lassign $fields name text
        if {$name ni $expected} {
            error "$where: unknown name $name"
        }
        if {[dict exists $result $name]} {
            error "$where: $name given twice"
        }
        dict set result $name [::measure::plan::number $where $text]
    }
    foreach name $expected {
        if {![dict exists $result $name]} {
            error "$path: $name missing"
        }
    }

    # Check the servo and the gain
    variable servo_error_limit
    if {![dict exists $result noise_gain]} {
        return $result
    }
    if {abs([dict get $result noise_servo_error_v]) > $servo_error_limit} {
        error "$path: the servo missed its target by [dict get $result noise_servo_error_v] V in .noise"
    }
    if {[dict get $result noise_gain] <= 1.0} {
        error "$path: gain [dict get $result noise_gain] to out1 is too low to refer noise"
    }
    return $result
}

# Input-referred noise, uV rms
proc ::measure::characterise::noise_uv {static} {
    return [expr {[dict get $static output_noise_v] / [dict get $static noise_gain] * 1e6}]
}

# kT/C of the hold capacitor, uV rms
proc ::measure::characterise::ktc_uv {temperature_c} {
    variable hold_capacitance
    return [expr {sqrt(1.380649e-23 * ($temperature_c + 273.15) / $hold_capacitance) * 1e6}]
}

# Fine table
# Returns a dict from code to the fine input below VREF at the static trip,
# one value a residue of the grid, in mV.
proc ::measure::characterise::read_fine_table {path} {
    return [read_fine_tables [list $path]]
}

# Fine table from sweeps of the same grid, in any order
# Each point takes the first sweep whose servo met its target there. A point
# that no sweep met fails, with the first sweep's reason.
proc ::measure::characterise::read_fine_tables {paths} {
    variable residues_mv
    variable codes
    if {[llength $paths] == 0} {
        error "no fine table given"
    }
    set table [dict create]
    set reasons [dict create]
    foreach path $paths {
        foreach row [fine_rows $path] {
            lassign $row code slot fine reason
            if {[dict exists $table $code $slot]} continue
            if {$reason eq ""} {
                dict set table $code $slot $fine
            } elseif {![dict exists $reasons $code $slot]} {
                dict set reasons $code $slot "$path: $reason"
            }
        }
    }

    # Order each code's row along the grid
    set result [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        set row {}
        for {set slot 0} {$slot < [llength $residues_mv]} {incr slot} {
            if {![dict exists $table $code $slot]} {
                set reason [dict get $reasons $code $slot]
                if {[llength $paths] > 1} {
                    append reason " (and in every later sweep)"
                }
                error $reason
            }
            lappend row [dict get $table $code $slot]
        }
        dict set result $code $row
    }
    return $result
}

# Rows of one sweep of the fine table
# Returns a list of {code slot fine_mv reason}, with an empty reason where
# the servo met its target within its reach.
proc ::measure::characterise::fine_rows {path} {
    variable residues_mv
    variable codes
    variable servo_error_limit
    variable fine_limit_mv
    set columns [::measure::wrdata::read_columns $path {code residue fine_mv servo_error} v-sweep]
    set count [llength [dict get $columns code]]
    if {$count != $codes * [llength $residues_mv]} {
        error "$path: $count rows, expected [expr {$codes * [llength $residues_mv]}]"
    }
    set seen [dict create]
    set rows {}
    foreach code_value [dict get $columns code] residue [dict get $columns residue] \
        fine [dict get $columns fine_mv] servo [dict get $columns servo_error] {
        set code [expr {round($code_value)}]
        set residue_mv [expr {round($residue * 1000.0)}]
        set slot [lsearch -exact $residues_mv $residue_mv]
        if {abs($code_value - $code) > 1e-6 || $code < 0 || $code >= $codes} {
            error "$path: code $code_value is not one of 0 to [expr {$codes - 1}]"
        }
        if {$slot < 0 || abs($residue * 1000.0 - $residue_mv) > 1e-6} {
            error "$path: residue $residue V is off the grid"
        }
        if {[dict exists $seen $code $slot]} {
            error "$path: code $code at $residue_mv mV given twice"
        }
        dict set seen $code $slot 1
        set reason ""
        if {abs($servo) > $servo_error_limit} {
            set reason "servo error $servo V at code $code and $residue_mv mV"
        } elseif {abs($fine) > $fine_limit_mv} {
            set reason "fine input $fine mV at code $code and $residue_mv mV is at the servo's limit"
        }
        lappend rows [list $code $slot $fine $reason]
    }
    return $rows
}

# Fine input at the static trip for a residue, interpolated along the grid
proc ::measure::characterise::fine_at {table code residue_mv} {
    variable residues_mv
    set row [dict get $table $code]
    set last [expr {[llength $residues_mv] - 1}]
    if {$residue_mv < [lindex $residues_mv 0] || $residue_mv > [lindex $residues_mv $last]} {
        error "residue [format %.3f $residue_mv] mV is outside the table"
    }
    for {set slot 0} {$slot < $last} {incr slot} {
        if {$residue_mv <= [lindex $residues_mv [expr {$slot + 1}]]} break
    }
    set r0 [lindex $residues_mv $slot]
    set r1 [lindex $residues_mv [expr {$slot + 1}]]
    set u0 [lindex $row $slot]
    set u1 [lindex $row [expr {$slot + 1}]]
    return [expr {$u0 + ($u1 - $u0) * ($residue_mv - $r0) / double($r1 - $r0)}]
}

# Value of a sampled signal at a time
proc ::measure::characterise::value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "time $time s is outside the waveform"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc ::measure::characterise::staircase_v {step} {
    variable bottom_v
    variable step_mv
    return [expr {$bottom_v + $step * $step_mv / 1000.0}]
}

# Forced holds
# Reads every hold of the plan against comp and the hold node, and returns a
# list of dicts: step, level, fine_start, trip, held_v, pedestal_mv,
# residue_mv and delay_ns (trip against the static trip at the code).
proc ::measure::characterise::holds {plan times comp hold table code} {
    variable fine_start_mv
    variable fine_step_mv
    set threshold [expr {[tcl::mathfunc::max {*}$comp] / 2.0}]
    if {$threshold <= 0} {
        error "comp never rises above 0 V"
    }
    set period [dict get $plan period]
    set result {}
    foreach entry [dict get $plan holds] {
        lassign $entry step level start end where
        set trip [::measure::trips::falling_crossing $times $comp $threshold $start $end]
        if {$trip eq ""} {
            error "$where: comp does not fall between $start and $end s"
        }
        set held [value_at $times $hold $trip]
        set residue_mv [expr {($held - $level) * 1000.0}]
        set fine_mv [fine_at $table $code $residue_mv]
        set static [expr {$start + ($fine_start_mv + $fine_mv) / $fine_step_mv * $period}]
        lappend result [dict create step $step level $level fine_start $start trip $trip \
                            held_v $held \
                            pedestal_mv [expr {($held - [staircase_v $step]) * 1000.0}] \
                            residue_mv $residue_mv \
                            delay_ns [expr {($trip - $static) * 1e9}]]
    }
    return $result
}

# Overdrive that a coarse decision needs within 12.5 ns
# The comparator is taken to decide after 12.5 ns times decision over
# overdrive, the law that the model uses. In each pair's upper conversion
# the staircase passes the pixel at step k, or at k + 1 when comp has not
# risen within step k; the mean of those estimates is returned. It is rough, because at k + 1 the comparator
# has already moved during step k, and it serves only normal conversions.
proc ::measure::characterise::decision_mv {plan times comp rise_offset_mv} {
    variable decision_time
    set threshold [expr {[tcl::mathfunc::max {*}$comp] / 2.0}]
    set period [dict get $plan period]
    set estimates {}
    foreach {lower upper} [dict get $plan holds] {
        lassign $upper step level start
        set first_step [expr {$step - 1}]
        set step_time [expr {$start - (32 - $first_step) * $period}]
        set rise [::measure::trips::crossing $times $comp $threshold $step_time \
                      [expr {$step_time + 2 * $period}] rising]
        if {$rise eq ""} continue
        if {$rise < $step_time + $period} {
            set crossing_step $first_step
        } else {
            set crossing_step $step
            set step_time [expr {$step_time + $period}]
        }
        set overdrive [expr {([staircase_v $crossing_step] - $level) * 1000.0 - $rise_offset_mv}]
        if {$overdrive < 0.5} continue
        lappend estimates [expr {$overdrive * ($rise - $step_time) / $decision_time}]
    }
    if {[llength $estimates] == 0} {
        error "no coarse decision in the forced conversions to estimate its overdrive"
    }
    return [::measure::plan::mean $estimates]
}

# Held-level error at every step
# Steps between measured ones are interpolated, and steps beyond them take
# the nearest measured value. Returns a list of 32 values in mV.
proc ::measure::characterise::pedestal_table {measured} {
    variable steps
    set known [lsort -integer [dict keys $measured]]
    if {[llength $known] == 0} {
        error "no measured pedestal"
    }
    set result {}
    for {set step 0} {$step < $steps} {incr step} {
        set below [lindex $known 0]
        set above [lindex $known end]
        foreach candidate $known {
            if {$candidate <= $step} {
                set below $candidate
            }
        }
        foreach candidate [lreverse $known] {
            if {$candidate >= $step} {
                set above $candidate
            }
        }
        if {$step <= [lindex $known 0]} {
            lappend result [dict get $measured [lindex $known 0]]
        } elseif {$step >= [lindex $known end]} {
            lappend result [dict get $measured [lindex $known end]]
        } elseif {$below == $above} {
            lappend result [dict get $measured $below]
        } else {
            set low [dict get $measured $below]
            set high [dict get $measured $above]
            lappend result [expr {$low + ($high - $low) * ($step - $below) / double($above - $below)}]
        }
    }
    return $result
}

# Plan of single holds
# Returns a dict with the clock period and the holds, each a {step level
# fine_start fine_end where} list, where naming its plan line.
proc ::measure::characterise::read_hold_plan {path} {
    variable steps
    set plan [::measure::plan::holds $path]
    foreach hold [dict get $plan holds] {
        lassign $hold step - - - where
        if {$step < 0 || $step >= $steps} {
            error "$where: step $step is not one of 0 to [expr {$steps - 1}]"
        }
    }
    if {[llength [dict get $plan holds]] == 0} {
        error "$path: no hold lines"
    }
    return $plan
}

# Residue at which the fine table gives a fine input, interpolated
# The inverse of fine_at; the row must rise along the grid.
proc ::measure::characterise::residue_at {table code fine_mv} {
    variable residues_mv
    set row [dict get $table $code]
    set last [expr {[llength $residues_mv] - 1}]
    for {set slot 0} {$slot < $last} {incr slot} {
        if {[lindex $row [expr {$slot + 1}]] <= [lindex $row $slot]} {
            error "fine table at code $code does not rise between [lindex $residues_mv $slot] and [lindex $residues_mv [expr {$slot + 1}]] mV"
        }
    }
    if {$fine_mv < [lindex $row 0] || $fine_mv > [lindex $row $last]} {
        error "fine input [format %.3f $fine_mv] mV at code $code is outside the table"
    }
    for {set slot 0} {$slot < $last} {incr slot} {
        if {$fine_mv <= [lindex $row [expr {$slot + 1}]]} break
    }
    set r0 [lindex $residues_mv $slot]
    set r1 [lindex $residues_mv [expr {$slot + 1}]]
    set u0 [lindex $row $slot]
    set u1 [lindex $row [expr {$slot + 1}]]
    return [expr {$r0 + ($r1 - $r0) * ($fine_mv - $u0) / ($u1 - $u0)}]
}

# Residue of every hold as the comparator sees it
# The trip less the fine delay gives the fine input at the static trip, and
# the fine table at the code gives the residue that it answers. Returns one
# residue a hold, in mV.
proc ::measure::characterise::seen_residues {plan holds table code delay_ns} {
    variable fine_start_mv
    variable fine_step_mv
    set period [dict get $plan period]
    set result {}
    foreach hold $holds {
        set static [expr {[dict get $hold trip] - $delay_ns * 1e-9}]
        set fine_mv [expr {($static - [dict get $hold fine_start]) / $period * $fine_step_mv - $fine_start_mv}]
        lappend result [residue_at $table $code $fine_mv]
    }
    return $result
}

# Held level and coarse gain at every step as the comparator sees them
# Each step must be held twice, with the pixel at two levels at least 8 mV
# apart. The line through the two seen residues against the pixel gives
# the step's gain against the fine table's level, and its held level at the
# trip. Returns a dict from step to {pedestal_mv gain}, the held level less
# the staircase.
proc ::measure::characterise::step_lines {holds residues} {
    variable steps
    set points [dict create]
    foreach hold $holds residue $residues {
        dict lappend points [dict get $hold step] [list [expr {[dict get $hold level] * 1000.0}] $residue]
    }
    set result [dict create]
    for {set step 0} {$step < $steps} {incr step} {
        if {![dict exists $points $step] || [llength [dict get $points $step]] != 2} {
            error "step $step is not held exactly twice"
        }
        lassign [dict get $points $step] first second
        lassign $first pixel_a seen_a
        lassign $second pixel_b seen_b
        if {abs($pixel_a - $pixel_b) < 8.0} {
            error "the two holds at step $step place the pixel [format %.3f [expr {abs($pixel_a - $pixel_b)}]] mV apart"
        }
        set gain [expr {($seen_b - $seen_a) / ($pixel_a - $pixel_b)}]
        if {$gain <= 0} {
            error "the seen residue at step $step does not fall as the pixel rises"
        }
        set pedestal [expr {$seen_a / $gain - ([staircase_v $step] * 1000.0 - $pixel_a)}]
        dict set result $step [list $pedestal $gain]
    }
    return $result
}

# Overdrive that a coarse decision needs within 12.5 ns, from single holds
# Only holds whose pixel lies less than one step below the held step are
# read, because the staircase passes the pixel at that step, and only a rise
# within the step is a coarse decision.
proc ::measure::characterise::step_decision_mv {plan times comp rise_offset_mv} {
    variable decision_time
    variable step_mv
    set threshold [expr {[tcl::mathfunc::max {*}$comp] / 2.0}]
    set period [dict get $plan period]
    set estimates {}
    foreach hold [dict get $plan holds] {
        lassign $hold step level start
        set overdrive [expr {([staircase_v $step] - $level) * 1000.0 - $rise_offset_mv}]
        if {$overdrive < 0.5 || $overdrive >= $step_mv} continue
        set step_time [expr {$start - (32 - $step) * $period}]
        set rise [::measure::trips::crossing $times $comp $threshold $step_time \
                      [expr {$step_time + $period}] rising]
        if {$rise eq ""} continue
        lappend estimates [expr {$overdrive * ($rise - $step_time) / $decision_time}]
    }
    if {[llength $estimates] == 0} {
        error "no coarse decision in the holds to estimate its overdrive"
    }
    return [::measure::plan::mean $estimates]
}

# Write the model's parameter file
# parameters may hold generator, the script named in the file's header,
# pedestal_note, the comment above the pedestals, and coarse_gain.
proc ::measure::characterise::write_parameters {path parameters table} {
    variable residues_mv
    variable codes
    set parameters [dict merge {
        generator scripts/boundary_bench.tcl
        pedestal_note "pedestals between and beyond the measured steps are interpolated"
    } $parameters]
    set channel [open $path w]
    puts $channel "# Column model parameters, generated by [dict get $parameters generator] from the"
    puts $channel "# characterisation of the column's own devices; do not edit"
    foreach name {corner seed offset_mv decision_mv fine_delay_ns noise_uv ktc_uv} {
        puts $channel "$name [dict get $parameters $name]"
    }
    puts $channel "# [dict get $parameters pedestal_note]"
    puts $channel "pedestal_mv [join [lmap value [dict get $parameters pedestal_mv] {format %.5f $value}]]"
    if {[dict exists $parameters coarse_gain]} {
        puts $channel "coarse_gain [join [lmap value [dict get $parameters coarse_gain] {format %.6f $value}]]"
    }
    puts $channel "residue_mv [join $residues_mv]"
    for {set code 0} {$code < $codes} {incr code} {
        puts $channel "fine_mv $code [join [lmap value [dict get $table $code] {format %.5f $value}]]"
    }
    close $channel
    return $path
}
