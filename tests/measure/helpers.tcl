# Synthetic inputs for the measurement tests

set suite_name measure
source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]
foreach library {post plan wrdata codes cds seam trips} {
    source [file join $project_root measure $library.tcl]
}

# Format one wrdata row as ngspice does
proc wrdata_row {values} {
    set line ""
    foreach value $values {
        append line [format " %.8e " $value]
    }
    return $line
}

proc wrdata_header {names} {
    set line ""
    foreach name $names {
        append line [format " %-15s" $name]
    }
    return $line
}

# Write valid pulses with code and cds buses
# Each conversion is {code cds}. valid is high for one 25 ns period from
# each conversion's edge. The buses change as valid rises and are scrambled
# as it falls, so that only the middle of the pulse reads right.
proc write_codes {path conversions args} {
    set options [dict merge {buses {code cds} spacing 100e-9 step 1e-9 drop {} high 1.0} $args]
    set buses [dict get $options buses]
    set names {time v(valid)}
    foreach bus $buses {
        for {set bit 0} {$bit < 10} {incr bit} {
            lappend names v(${bus}_$bit)
        }
    }
    set keep {}
    foreach name $names {
        lappend keep [expr {$name ni [dict get $options drop]}]
    }

    # Build the breakpoints of every column
    set events {}
    set scramble 0x2AA
    set time 50e-9
    set current [lrepeat [llength $buses] 0x155]
    foreach conversion $conversions {
        set codes [lrange $conversion 0 [expr {[llength $buses] - 1}]]
        lappend events [list $time 0 $current]
        lappend events [list [expr {$time + 0.1e-9}] [dict get $options high] $codes]
        lappend events [list [expr {$time + 25e-9}] [dict get $options high] $codes]
        set current [lrepeat [llength $buses] $scramble]
        lappend events [list [expr {$time + 25.1e-9}] 0 $current]
        set time [expr {$time + [dict get $options spacing]}]
    }
    lappend events [list $time 0 $current]

    # Sample on a grid and at every breakpoint
    set channel [open $path w]
    set header {}
    foreach name $names flag $keep {
        if {$flag} { lappend header $name }
    }
    puts $channel [wrdata_header $header]
    set times {}
    for {set t 0.0} {$t < $time} {set t [expr {$t + [dict get $options step]}]} {
        lappend times $t
    }
    foreach event $events {
        lappend times [lindex $event 0]
    }
    set times [lsort -real -unique $times]
    set index 0
    set previous [list 0.0 0 [lrepeat [llength $buses] 0x155]]
    foreach t $times {
        while {$index < [llength $events] && [lindex $events $index 0] <= $t} {
            set previous [lindex $events $index]
            incr index
        }
        set next [lindex $events $index]
        if {$next eq ""} {
            set next $previous
        }

        # Interpolate valid and the bits between breakpoints
        lassign $previous t0 valid0 codes0
        lassign $next t1 valid1 codes1
        set fraction [expr {$t1 > $t0 ? ($t - $t0) / ($t1 - $t0) : 0.0}]
        set row [list $t [expr {$valid0 + ($valid1 - $valid0) * $fraction}]]
        foreach code0 $codes0 code1 $codes1 {
            for {set bit 0} {$bit < 10} {incr bit} {
                set b0 [expr {($code0 >> $bit) & 1}]
                set b1 [expr {($code1 >> $bit) & 1}]
                lappend row [expr {$b0 + ($b1 - $b0) * $fraction}]
            }
        }
        set kept {}
        foreach value $row flag $keep {
            if {$flag} { lappend kept $value }
        }
        puts $channel [wrdata_row $kept]
    }
    close $channel
    return $path
}

# Write a comparator waveform through the given corner points
# points is a flat list of time and voltage, sampled every step and at
# every point.
proc write_comp {path points {step 2e-9}} {
    set channel [open $path w]
    puts $channel [wrdata_header {time v(comp)}]
    set end [lindex $points end-1]
    set times {}
    for {set t 0.0} {$t <= $end} {set t [expr {$t + $step}]} {
        lappend times $t
    }
    foreach {t v} $points {
        lappend times $t
    }
    set index 0
    foreach t [lsort -real -unique $times] {
        while {$index + 2 < [llength $points] && [lindex $points [expr {$index + 2}]] <= $t} {
            incr index 2
        }
        set t0 [lindex $points $index]
        set v0 [lindex $points [expr {$index + 1}]]
        set t1 [lindex $points [expr {$index + 2}]]
        set v1 [lindex $points [expr {$index + 3}]]
        if {$t1 eq "" || $t1 == $t0} {
            set v $v0
        } else {
            set v [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        puts $channel [wrdata_row [list $t $v]]
    }
    close $channel
    return $path
}

# Run a post script on a run folder
# Returns the exit status followed by standard output and error.
proc run_post {script folder {use_environment 1}} {
    global project_root
    set command [list [info nameofexecutable] [file join $project_root scripts $script.tcl]]
    set saved [array get ::env SIGNOFF_DIR]
    if {$use_environment} {
        set ::env(SIGNOFF_DIR) $folder
        set directory $project_root
    } else {
        unset -nocomplain ::env(SIGNOFF_DIR)
        set directory $folder
    }
    set here [pwd]
    cd $directory
    set status 0
    try {
        set output [exec {*}$command 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    return [list $status $output]
}

# Figures printed as name = number
proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}
