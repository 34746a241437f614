# Linearity bench: characterisation, search and a code sweep on the model

source [file join [file dirname [file normalize [info script]]] calibration_support.tcl]
source [file join $root measure linearity.tcl]
set ::calibration::script linearity_bench

namespace eval ::linearity {
    variable iverilog [expr {[info exists ::env(IVERILOG)] ? $::env(IVERILOG) : "iverilog"}]
    variable vvp [expr {[info exists ::env(VVP)] ? $::env(VVP) : "vvp"}]

    # Pixel sweep, past both ends of the 0.50 to 1.50 V range, 1/32 LSB a
    # level. A code's width is then known to 1/32 LSB.
    variable from_mv 450.0
    variable to_mv 1550.0
    variable step_mv 0.03125
}

# Convert every level of the sweep on the model without noise
proc ::linearity::sweep {folder parameters code} {
    global root
    variable iverilog
    variable vvp
    variable from_mv
    variable to_mv
    variable step_mv
    set run [file join $folder sweep]
    file mkdir $run
    set model [file join $root model]
    ::calibration::progress "compiling the linearity bench in [file tail $run]"
    ::measure::post::run_tool $run [list $iverilog -g2012 -Wall -Wno-timescale -I $model -o linearity.vvp \
        [file join $model linearity_bench.sv] [file join $model column_fixture.sv] \
        [file join $model column_model.sv] [file join $model column_sources.sv] \
        [file join $root rtl column_controller.sv]]
    ::calibration::progress [format "converting %.1f to %.1f mV in %.5f mV steps at trim code %d" \
                                 $from_mv $to_mv $step_mv $code]
    ::measure::post::run_tool $run [list $vvp -n linearity.vvp +parameters=$parameters +trim=$code +noise=0 \
        +from_mv=$from_mv +to_mv=$to_mv +step_mv=$step_mv]
    return [::measure::linearity::read_sweep [file join $run linearity_sweep.txt]]
}

::measure::post::main linearity_bench {
    set folder [::measure::post::run_folder]

    # Characterise every step and search on the model
    set characterised [::calibration::characterise_steps $folder]
    set offset_mv [expr {[dict get $characterised static rise_offset_v] * 1000.0}]
    set search [::calibration::search $folder [dict get $characterised parameters] $offset_mv]
    set found [dict get $search code]

    # Compare the model with the transistors' own pairs at the mid code,
    # which it was fitted on
    foreach pair [dict get $characterised untrimmed] {
        set step [dict get $pair step]
        if {$step ni {1 14 29}} continue
        ::calibration::progress [format "mid code, step %d: model %+.3f LSB, transistors %+.3f LSB" \
                                     $step [dict get $search errors mid $step] [dict get $pair error]]
    }
    foreach step {1 14 29} {
        ::calibration::progress [format "model boundary error at step %d: %+.3f LSB at trim code %d" \
                                     $step [dict get $search errors found $step] $found]
    }

    # Sweep every code at the code found
    set sweep [::linearity::sweep $folder [dict get $characterised parameters] $found]
    set result [::measure::linearity::analyse $sweep]
    foreach {name code} [list first 0 last $::measure::linearity::top_code] {
        if {[dict get $result ${name}_code] != $code} {
            error "the sweep's $name code is [dict get $result ${name}_code], not $code, so it does not span the range"
        }
    }
    set missing [dict get $result missing]
    ::calibration::progress [format "code width %.4f mV, DNL %+.3f LSB at code %d, INL %+.3f LSB at code %d, %d missing codes%s, %d code reversals" \
                                 [dict get $result lsb_mv] [dict get $result dnl_signed] \
                                 [dict get $result dnl_code] [dict get $result inl_signed] \
                                 [dict get $result inl_code] [llength $missing] \
                                 [expr {[llength $missing] ? " ([join [lrange $missing 0 9] {, }])" : ""}] \
                                 [dict get $result reversals]]

    ::measure::post::figure dnl_lsb [dict get $result dnl_lsb]
    ::measure::post::figure inl_lsb [dict get $result inl_lsb]
    ::measure::post::figure missing_codes [llength $missing] %d
    ::measure::post::figure trim_code $found %d
    ::measure::post::figure cal_error [dict get $search failed] %d
}
