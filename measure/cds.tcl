# Digital CDS figures

namespace eval ::measure::cds {
    variable lsb_volts 1.0e-3
}

# Read the column plan
# Returns one {kind level} pair per conversion, in order.
proc ::measure::cds::read_plan {path} {
    set plan {}
    foreach {line_number fields} [::measure::plan::lines $path] {
        set where "$path:$line_number"
        if {[llength $fields] != 2 || [lindex $fields 0] ni {reset signal}} {
            error "$where: expected reset or signal and a level, got: $fields"
        }
        lappend plan [list [lindex $fields 0] [::measure::plan::number $where [lindex $fields 1]]]
    }
    return $plan
}

# Group each reset with the signals after it
# Returns one dict per group: reset, levels, ideal and codes lists, their
# means, and the error of the mean code against the mean ideal.
proc ::measure::cds::groups {plan pulses} {
    variable lsb_volts
    ::measure::codes::match_count $pulses $plan "column"
    set groups {}
    set group {}
    foreach entry $plan pulse $pulses {
        lassign $entry kind level
        if {$kind eq "reset"} {
            if {$group ne ""} {
                lappend groups [close_group $group]
            }
            set group [dict create reset $level levels {} ideal {} codes {}]
        } else {
            if {$group eq ""} {
                error "column: signal conversion at $level V before any reset"
            }
            dict lappend group levels $level
            dict lappend group ideal [expr {([dict get $group reset] - $level) / $lsb_volts}]
            dict lappend group codes [dict get $pulse cds]
        }
    }
    lappend groups [close_group $group]
    return $groups
}

# Add the means and the error to a group
proc ::measure::cds::close_group {group} {
    if {[llength [dict get $group codes]] == 0} {
        error "column: reset at [dict get $group reset] V has no signal conversion"
    }
    set mean_ideal [::measure::plan::mean [dict get $group ideal]]
    set mean_code [::measure::plan::mean [dict get $group codes]]
    dict set group mean_ideal $mean_ideal
    dict set group mean_code $mean_code
    dict set group error [expr {$mean_code - $mean_ideal}]
    return $group
}

# Largest error magnitude over the groups
proc ::measure::cds::worst_error {groups} {
    set worst 0.0
    foreach group $groups {
        set worst [expr {max($worst, abs([dict get $group error]))}]
    }
    return $worst
}

# Groups in order of their mean ideal code
proc ::measure::cds::by_ideal {groups} {
    set keyed {}
    foreach group $groups {
        lappend keyed [list [dict get $group mean_ideal] $group]
    }
    set sorted {}
    foreach entry [lsort -real -index 0 $keyed] {
        lappend sorted [lindex $entry 1]
    }
    return $sorted
}

# Distance of the middle group from the line through the outer two
proc ::measure::cds::midscale {groups} {
    if {[llength $groups] != 3} {
        error "column: midscale needs three groups, the plan has [llength $groups]"
    }
    lassign [by_ideal $groups] low middle high
    set x0 [dict get $low mean_ideal]
    set x1 [dict get $high mean_ideal]
    if {$x1 - $x0 <= 0} {
        error "column: lowest and highest groups have the same ideal code"
    }
    set y0 [dict get $low mean_code]
    set y1 [dict get $high mean_code]
    set x [dict get $middle mean_ideal]
    set line [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
    return [expr {abs([dict get $middle mean_code] - $line)}]
}
