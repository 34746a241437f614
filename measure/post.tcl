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

# Run a tool in a folder, returning its output
# A non-zero exit fails. So does a line that starts with FATAL, FAIL or
# ERROR, unless the tool's output is judged by its caller (a self-checking
# bench that prints its failures).
proc ::measure::post::run_tool {folder arguments {judge_lines 1}} {
    set here [pwd]
    cd $folder
    try {
        set output [exec {*}$arguments 2>@1]
    } trap CHILDSTATUS {output} {
        error "[file tail [lindex $arguments 0]] failed:\n$output"
    } finally {
        cd $here
    }
    if {$judge_lines && [regexp -line {^(FATAL|FAIL|ERROR).*$} $output line]} {
        error "[file tail [lindex $arguments 0]] reported: $line"
    }
    return $output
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
