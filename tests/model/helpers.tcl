# Helpers for the model tests

set suite_name model
source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]
source [file join $project_root tests model synthetic.tcl]

# Run the calibration driver and return its figures
# Returns a dict of every "name = value" line, plus status and output.
proc calibrate {arguments} {
    global project_root
    set script [file join $project_root scripts calibrate.tcl]
    set status 0
    try {
        set output [exec [info nameofexecutable] $script {*}$arguments 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set result [dict create status $status output $output]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    set passes {}
    foreach line [split $output \n] {
        if {[regexp {^pass (\d+): trim +(\d+), sum +(-?\d+) against (\d+), overrun ([01]), span (long|short)$} \
                 $line -> pass trim sum target overrun verdict]} {
            lappend passes [list $pass $trim $sum $overrun $verdict]
        }
    }
    dict set result passes $passes
    return $result
}

# Search on a synthetic file and return the driver's figures
proc search_synthetic {folder name level arguments {extra {}}} {
    set parameters [::synthetic::write [file join $folder $name.txt] {*}$arguments]
    set result [calibrate [list --parameters $parameters --level $level --seed 1 --noise off \
                               --run [file join $folder $name] {*}$extra]]
    if {[dict get $result status] != 0} {
        error "calibrate failed on $name:\n[dict get $result output]"
    }
    puts [format "  %s: found %s, step 14 error %s LSB, worst %s LSB" $name \
              [dict get $result found_trim] [dict get $result found_step14_lsb] \
              [dict get $result found_error_lsb]]
    return $result
}
