# Column bench at the trim code that the search finds
#
# Usage: tclsh scripts/calibrated_bench.tcl DECK POST
# DECK is a column deck that takes the trim code as the parameter trim_code,
# and POST the script that reads the figures from its run folder.

source [file join [file dirname [file normalize [info script]]] calibration_support.tcl]
set ::calibration::script calibrated_bench

::measure::post::main calibrated_bench {
    if {[llength $argv] != 2} {
        error "usage: calibrated_bench.tcl DECK POST"
    }
    lassign $argv deck post
    set deck [file join $root $deck]
    set post [file join $root $post]
    if {![file isfile $post]} {
        error "$post not found"
    }
    set folder [::measure::post::run_folder]

    # Characterise and search, with the middle pair of forced holds alone
    set characterised [::calibration::characterise $folder 2]
    set search [::calibration::search $folder [dict get $characterised parameters]]
    set code [dict get $search code]

    # Run the bench at the found code, and pass on the figures it prints
    set body ".param trim_code=$code\n[::calibration::deck_body $deck]"
    ::calibration::run_deck $folder "[file tail $deck] at trim code $code" $body
    set channel [open [file join $folder run.log] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\w+ = \S+$} $line]} {
            puts $line
        }
    }
    close $channel

    # Read the figures from its run folder
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        set status [catch {exec [info nameofexecutable] $post 2>@1} output]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    puts $output
    if {$status} {
        error "[file tail $post] failed"
    }
    ::measure::post::figure trim_code $code %d
    ::measure::post::figure cal_error [dict get $search failed] %d
}
