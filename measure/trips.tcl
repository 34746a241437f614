# Fine trip times of forced holds

namespace eval ::measure::trips {
    variable coarse_codes 32
}

# Read the boundary plan
# Returns a dict with the clock period and the holds in pairs at k and k+1.
# Each hold is a {step level fine_start fine_end where} list, where naming
# its plan line for messages.
proc ::measure::trips::read_plan {path} {
    set plan [::measure::plan::holds $path]
    set holds [dict get $plan holds]

    # Check the pairs
    if {[llength $holds] == 0 || [llength $holds] % 2 != 0} {
        error "$path: [llength $holds] hold lines, expected pairs"
    }
    foreach {lower upper} $holds {
        set where [lindex $upper 4]
        if {[lindex $upper 0] != [lindex $lower 0] + 1} {
            error "$where: hold at [lindex $upper 0] does not follow hold at [lindex $lower 0]"
        }
        if {[lindex $upper 1] != [lindex $lower 1]} {
            error "$where: level [lindex $upper 1] differs from its pair's [lindex $lower 1]"
        }
    }
    return $plan
}

# First crossing inside a window, interpolated between samples
# direction is falling or rising.
proc ::measure::trips::crossing {times values threshold start end direction} {
    set first [lsearch -sorted -real -bisect $times $start]
    if {$first < 1} {
        set first 1
    }
    set sign [expr {$direction eq "rising" ? -1.0 : 1.0}]
    set count [llength $times]
    for {set i $first} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        if {$t0 > $end} break
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$sign * ($v0 - $threshold) > 0 && $sign * ($v1 - $threshold) <= 0} {
            set t1 [lindex $times $i]
            set time [expr {$t0 + ($v0 - $threshold) * ($t1 - $t0) / ($v0 - $v1)}]
            if {$time > $end} break
            if {$time >= $start} {
                return $time
            }
        }
    }
    return {}
}

proc ::measure::trips::falling_crossing {times values threshold start end} {
    return [crossing $times $values $threshold $start $end falling]
}

# Span and error of every pair
# Returns one dict per pair with the step, level, both codes, span and error.
proc ::measure::trips::pairs {plan times values} {
    variable coarse_codes
    set peak [tcl::mathfunc::max {*}$values]
    if {$peak <= 0} {
        error "boundary: comp never rises above 0 V"
    }
    set threshold [expr {$peak / 2.0}]
    set period [dict get $plan period]
    set codes {}
    foreach hold [dict get $plan holds] {
        lassign $hold step level start end where
        set time [falling_crossing $times $values $threshold $start $end]
        if {$time eq ""} {
            error "$where: comp does not fall through [format %.3f $threshold] V between $start and $end s"
        }
        lappend codes [expr {($time - $start) / $period}]
    }
    set result {}
    foreach {lower upper} [dict get $plan holds] {code_lower code_upper} $codes {
        set span [expr {$code_upper - $code_lower}]
        lappend result [dict create step [lindex $lower 0] level [lindex $lower 1] \
                            code_lower $code_lower code_upper $code_upper \
                            span $span error [expr {$span - $coarse_codes}]]
    }
    return $result
}

# Signed error of the largest magnitude
proc ::measure::trips::worst_error {pairs} {
    set worst 0.0
    foreach pair $pairs {
        set error [dict get $pair error]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}
