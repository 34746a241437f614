# Boundary bench figures

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {post plan wrdata trips} {
    source [file join $root measure $library.tcl]
}

::measure::post::main boundary_figures {
    set script boundary_figures
    set folder [::measure::post::run_folder]

    # Read the plan and the comparator output
    set plan [::measure::trips::read_plan [file join $folder boundary_plan.txt]]
    ::measure::post::progress $script "[llength [dict get $plan holds]] holds planned"
    set columns [::measure::wrdata::read_columns [file join $folder boundary_trips.txt] {time comp}]
    ::measure::post::progress $script "[llength [dict get $columns time]] samples read"

    # Report each pair
    set pairs [::measure::trips::pairs $plan [dict get $columns time] [dict get $columns comp]]
    foreach pair $pairs {
        ::measure::post::progress $script [format \
            "step %d at %.6f V, codes %.3f and %.3f, span %.3f, error %+.3f LSB" \
            [dict get $pair step] [dict get $pair level] [dict get $pair code_lower] \
            [dict get $pair code_upper] [dict get $pair span] [dict get $pair error]]
    }

    ::measure::post::figure untrimmed_lsb [::measure::trips::worst_error $pairs]
}
