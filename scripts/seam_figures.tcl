# Seam bench figures

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {post plan wrdata codes seam} {
    source [file join $root measure $library.tcl]
}

::measure::post::main seam_figures {
    set script seam_figures
    set folder [::measure::post::run_folder]

    # Read the plan and the codes
    set levels [::measure::seam::read_plan [file join $folder seam_plan.txt]]
    ::measure::post::progress $script "[llength $levels] levels planned"
    set pulses [::measure::codes::decode [file join $folder seam_codes.txt] {code}]
    ::measure::codes::match_count $pulses $levels seam
    set codes {}
    foreach pulse $pulses level $levels {
        lappend codes [dict get $pulse code]
        ::measure::post::progress $script [format "%.6f V gives code %d" $level [dict get $pulse code]]
    }

    set steps [::measure::seam::steps $codes]
    ::measure::post::figure max_step_lsb [dict get $steps max_step] %d
    ::measure::post::figure reversals [dict get $steps reversals] %d
}
