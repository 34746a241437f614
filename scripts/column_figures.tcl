# Column bench figures

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {post plan wrdata codes cds} {
    source [file join $root measure $library.tcl]
}

::measure::post::main column_figures {
    set script column_figures
    set folder [::measure::post::run_folder]

    # Read the plan and the codes
    set plan [::measure::cds::read_plan [file join $folder column_plan.txt]]
    ::measure::post::progress $script "[llength $plan] conversions planned"
    set pulses [::measure::codes::decode [file join $folder column_codes.txt] {code cds}]
    ::measure::post::progress $script "[llength $pulses] valid pulses decoded"

    # Report each group
    set groups [::measure::cds::groups $plan $pulses]
    foreach group [::measure::cds::by_ideal $groups] {
        ::measure::post::progress $script [format \
            "reset %.6f V, ideal %.3f LSB, mean cds %.3f LSB from codes %s, error %+.3f LSB" \
            [dict get $group reset] [dict get $group mean_ideal] [dict get $group mean_code] \
            [join [dict get $group codes] ,] [dict get $group error]]
    }

    ::measure::post::figure cds_error_lsb [::measure::cds::worst_error $groups]
    ::measure::post::figure midscale_lsb [::measure::cds::midscale $groups]
}
