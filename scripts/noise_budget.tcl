# Trim search scatter under noise
#
# Usage: tclsh scripts/noise_budget.tcl --parameters FILE --level MV
#            --seeds N --pairs "16 32 ..." --run FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
set calibrate [file join $root scripts calibrate.tcl]

proc progress {message} {
    puts "noise_budget: $message"
    flush stdout
}

# Run one search and return its found code, step 14 error and time
proc search {parameters level seed noise pairs run} {
    global calibrate
    set output [exec [info nameofexecutable] $calibrate --parameters $parameters --level $level \
                    --seed $seed --noise $noise --pairs $pairs --run $run 2>@1]
    foreach name {found_trim found_step14_lsb search_seconds} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "calibrate printed no $name:\n$output"
        }
        dict set result $name $value
    }
    return $result
}

proc main {arguments} {
    set options [dict create]
    foreach {name value} $arguments {
        dict set options [string trimleft $name -] $value
    }
    foreach name {parameters level seeds pairs run} {
        if {![dict exists $options $name]} {
            error "--$name is required"
        }
    }
    set parameters [dict get $options parameters]
    set level [dict get $options level]
    set run [dict get $options run]

    foreach pairs [dict get $options pairs] {
        # Take the quiet search as the reference
        set quiet [search $parameters $level 1 off $pairs $run]
        set reference [dict get $quiet found_step14_lsb]
        progress [format "%d pairs: without noise trim %d, step 14 error %+.3f LSB" \
                      $pairs [dict get $quiet found_trim] $reference]

        # Repeat the search over fixed seeds
        set errors {}
        set excess {}
        set codes [dict create]
        set seconds 0.0
        for {set seed 1} {$seed <= [dict get $options seeds]} {incr seed} {
            set noisy [search $parameters $level $seed on $pairs $run]
            set error [dict get $noisy found_step14_lsb]
            lappend errors $error
            lappend excess [expr {abs($error) - abs($reference)}]
            dict incr codes [dict get $noisy found_trim]
            set seconds [expr {$seconds + [dict get $noisy search_seconds]}]
        }
        set count [llength $errors]
        set mean [expr {[tcl::mathop::+ {*}$errors] / $count}]
        set square 0.0
        foreach error $errors {
            set square [expr {$square + ($error - $reference) ** 2}]
        }
        set rms [expr {sqrt($square / $count)}]
        set codes [lsort -integer -stride 2 -index 0 $codes]
        progress [format "%d pairs: %d seeds, codes {%s}" $pairs $count $codes]
        puts [format "pairs %d: mean %+.3f LSB, rms from the quiet result %.3f LSB, three sigma %.3f LSB, largest excess %.3f LSB, worst %+.3f LSB, %.2f s a search" \
                  $pairs $mean $rms [expr {3 * $rms}] [tcl::mathfunc::max {*}$excess] \
                  [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $errors] end] \
                  [expr {$seconds / $count}]]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "noise_budget: $message"
    exit 1
}
