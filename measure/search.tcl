# Trim search rebuilt from the conversions of a calibration

namespace eval ::measure::search {
    variable fine_cycles 64
    variable top_forced_step 30
    variable first_step_bias 4
}

# Forced step that the controller picks from the first code
proc ::measure::search::first_step {code} {
    variable top_forced_step
    variable first_step_bias
    if {$code < $first_step_bias} {
        return 0
    }
    set step [expr {($code - $first_step_bias) >> 5}]
    return [expr {min($step, $top_forced_step)}]
}

# Passes of a calibration
# conversions holds one dict a conversion in order, each with its code and
# the trim code it ran at. The first is the normal conversion, and the rest
# come in pairs held at step k and k + 1. Returns a dict: first_code,
# first_step, passes (each with pass, trim, sum, overrun and verdict) and
# left, the conversions of a pass that did not finish.
proc ::measure::search::passes {conversions pairs} {
    variable fine_cycles
    if {![string is digit -strict $pairs] || $pairs < 1} {
        error "pairs '$pairs' is not a whole number above 0"
    }
    if {[llength $conversions] == 0} {
        error "no conversions"
    }
    set first_code [dict get [lindex $conversions 0] code]
    set step [first_step $first_code]
    set target [expr {32 * $pairs}]
    set size [expr {2 * $pairs}]
    set forced [lrange $conversions 1 end]
    set passes {}
    set complete [expr {[llength $forced] / $size}]

    # Sum F(k + 1) - F(k) over each pass, with F = 32 k + 40 - code
    for {set pass 0} {$pass < $complete} {incr pass} {
        set members [lrange $forced [expr {$pass * $size}] [expr {($pass + 1) * $size - 1}]]
        set trim [dict get [lindex $members 0] trim]
        set sum 0
        set overrun 0
        foreach {lower upper} $members {
            foreach conversion [list $lower $upper] {
                if {[dict get $conversion trim] != $trim} {
                    error "pass $pass: trim [dict get $conversion trim] after $trim"
                }
            }
            set lower_count [expr {32 * $step + 40 - [dict get $lower code]}]
            set upper_count [expr {32 * ($step + 1) + 40 - [dict get $upper code]}]
            foreach count [list $lower_count $upper_count] {
                if {$count < 0 || $count > $fine_cycles} {
                    error "pass $pass: fine count $count lies outside 0 .. $fine_cycles"
                }
                if {$count == $fine_cycles} {
                    set overrun 1
                }
            }
            incr sum [expr {$upper_count - $lower_count}]
        }
        set verdict [expr {$overrun || $sum > $target ? "long" : "short"}]
        lappend passes [dict create pass $pass trim $trim sum $sum overrun $overrun verdict $verdict]
    }
    return [dict create first_code $first_code first_step $step passes $passes \
                left [expr {[llength $forced] - $complete * $size}]]
}
