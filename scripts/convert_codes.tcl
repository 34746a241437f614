# Codes of the convert bench

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {post plan wrdata codes cds} {
    source [file join $root measure $library.tcl]
}

::measure::post::main convert_codes {
    set script convert_codes
    set folder [::measure::post::run_folder]

    # Read the plan and the codes
    set plan [::measure::cds::read_plan [file join $folder convert_plan.txt]]
    set pulses [::measure::codes::decode [file join $folder convert_codes.txt] {code cds}]
    ::measure::codes::match_count $pulses $plan convert

    # Print each conversion
    foreach entry $plan pulse $pulses {
        lassign $entry kind level
        ::measure::post::progress $script [format "%s level %.6f V" $kind $level]
        ::measure::post::figure ${kind}_code [dict get $pulse code] %d
    }
    ::measure::post::figure cds_code [dict get [lindex $pulses end] cds] %d
}
