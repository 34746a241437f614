# Post-script support

namespace eval ::measure::post {}

# Run folder of the bench
proc ::measure::post::run_folder {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [pwd]
    }
    if {![file isdirectory $folder]} {
        error "run folder $folder not found"
    }
    return $folder
}

# Progress lines never hold " = ", because signoff judges every such line.
proc ::measure::post::progress {script message} {
    if {[string first " = " $message] >= 0} {
        error "progress line holds a figure marker: $message"
    }
    puts "$script: $message"
}

proc ::measure::post::figure {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

# Run a script body, turning any error into a message and a non-zero exit
proc ::measure::post::main {script body} {
    if {[catch {uplevel #0 $body} message]} {
        flush stdout
        puts stderr "$script: error: $message"
        exit 1
    }
    flush stdout
    exit 0
}
