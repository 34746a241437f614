# Boundary bench: characterisation, search on the model, calibrated holds

source [file join [file dirname [file normalize [info script]]] calibration_support.tcl]
set ::calibration::script boundary_bench

# Largest difference between the rising trips of the two simulations, V
set offset_tolerance 1e-6

::measure::post::main boundary_bench {
    set folder [::measure::post::run_folder]

    # Characterise and hold at the mid code
    set characterised [::calibration::characterise $folder 6]
    set static [dict get $characterised static]
    set untrimmed [dict get $characterised untrimmed]

    # Search on the model, then hold at the code it found, with the pixel
    # placed apart from the fitted holds. The transistor holds move the pixel
    # by the comparator's offset, so the model's move too.
    set offset_mv [expr {[dict get $static rise_offset_v] * 1000.0}]
    set search [::calibration::search $folder [dict get $characterised parameters] $offset_mv]
    set found [dict get $search code]
    set calibrated_folder [file join $folder calibrated]
    ::calibration::boundary_deck $calibrated_folder $found 0 6 $::calibration::check_below_mv

    # Show that both simulations drew the same mismatch
    set check [::measure::characterise::read_static [file join $calibrated_folder static.txt] {rise_offset_v}]
    set first [dict get $static rise_offset_v]
    set second [dict get $check rise_offset_v]
    ::calibration::progress [format "rising trip %.4f mV in the characterisation, %.4f mV in the calibrated run" \
                                 [expr {$first * 1000.0}] [expr {$second * 1000.0}]]
    if {abs($second - $first) > $offset_tolerance} {
        error "the calibrated run drew other mismatch than the characterisation"
    }
    lassign [::calibration::forced_holds $calibrated_folder] plan columns
    set calibrated [::measure::trips::pairs $plan [dict get $columns time] [dict get $columns comp]]
    ::calibration::report_pairs "trim code $found" $calibrated

    # Compare the model with the transistors at both codes. The calibrated
    # holds were not fitted, so they test the model's prediction; the holds
    # at the mid code are the fitted ones.
    set agreement [dict create mid 0.0 found 0.0]
    foreach {name pairs} [list mid $untrimmed found $calibrated] {
        foreach pair $pairs {
            set step [dict get $pair step]
            set model [dict get $search errors $name $step]
            ::calibration::progress [format "%s code, step %d: model %+.3f LSB, transistors %+.3f LSB" \
                                         $name $step $model [dict get $pair error]]
            dict set agreement $name [expr {max([dict get $agreement $name], abs($model - [dict get $pair error]))}]
        }
    }

    # Report the errors as magnitudes, each with its sign in the progress line
    set calibrated_worst [::measure::trips::worst_error $calibrated]
    set untrimmed_worst [::measure::trips::worst_error $untrimmed]
    ::calibration::progress [format "worst error %+.3f LSB at trim code %d, %+.3f LSB at the mid code" \
                                 $calibrated_worst $found $untrimmed_worst]
    ::measure::post::figure error_lsb [expr {abs($calibrated_worst)}]
    ::measure::post::figure untrimmed_lsb [expr {abs($untrimmed_worst)}]
    ::measure::post::figure agreement_lsb [expr {max([dict get $agreement found], [dict get $agreement mid])}]
    ::measure::post::figure calibrated_agreement_lsb [dict get $agreement found]
    ::measure::post::figure fit_agreement_lsb [dict get $agreement mid]
    ::measure::post::figure trim_code $found %d
    ::measure::post::figure cal_error [dict get $search failed] %d
    ::measure::post::figure offset_mv [expr {$first * 1000.0}]
}
