# Output codes at valid pulses

namespace eval ::measure::codes {
    variable threshold 0.5
}

# Linear interpolation between two rows at one time
proc ::measure::codes::interpolate {before after index time} {
    set t0 [lindex $before 0]
    set t1 [lindex $after 0]
    set v0 [lindex $before $index]
    if {$t1 == $t0} {
        return $v0
    }
    set v1 [lindex $after $index]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Crossing time of one column through the threshold
proc ::measure::codes::crossing {before after index} {
    variable threshold
    set t0 [lindex $before 0]
    set t1 [lindex $after 0]
    set v0 [lindex $before $index]
    set v1 [lindex $after $index]
    return [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Decode buses in the middle of every valid pulse
# Returns one dict per pulse, with rise, fall, middle and one value per bus.
# The rows from the last low sample before the pulse to the first low sample
# after it are kept, so that the middle always lies between two of them.
proc ::measure::codes::decode {path buses {width 10}} {
    variable threshold
    set handle [::measure::wrdata::open_table $path]
    try {
        set valid [::measure::wrdata::column_index $handle valid]
        set bit_columns [dict create]
        foreach bus $buses {
            set indices {}
            for {set bit 0} {$bit < $width} {incr bit} {
                lappend indices [::measure::wrdata::column_index $handle ${bus}_$bit]
            }
            dict set bit_columns $bus $indices
        }

        set pulses {}
        set previous {}
        set pulse_rows {}
        set high 0
        while {[::measure::wrdata::next_row $handle row]} {
            set level [expr {[lindex $row $valid] > $threshold}]
            if {$previous eq ""} {
                if {$level} {
                    error "$path: valid is high at the first sample"
                }
            } elseif {$level && !$high} {
                set rise [crossing $previous $row $valid]
                set pulse_rows [list $previous $row]
            } elseif {$high} {
                lappend pulse_rows $row
                if {!$level} {
                    set fall [crossing $previous $row $valid]
                    lappend pulses [decode_pulse $pulse_rows $rise $fall $bit_columns]
                    set pulse_rows {}
                }
            }
            set high $level
            set previous $row
        }
        if {$previous eq ""} {
            error "$path: no data rows"
        }
        if {$high} {
            error "$path: valid pulse from [format %.6g $rise] s does not end"
        }
    } finally {
        ::measure::wrdata::close_table $handle
    }
    return $pulses
}

# Bus values at the middle of one pulse
proc ::measure::codes::decode_pulse {rows rise fall bit_columns} {
    variable threshold
    set middle [expr {($rise + $fall) / 2.0}]
    set before [lindex $rows 0]
    set after [lindex $rows end]
    foreach row $rows {
        if {[lindex $row 0] <= $middle} {
            set before $row
        } else {
            set after $row
            break
        }
    }
    set pulse [dict create rise $rise fall $fall middle $middle]
    dict for {bus indices} $bit_columns {
        set value 0
        set weight 1
        foreach index $indices {
            if {[interpolate $before $after $index $middle] > $threshold} {
                incr value $weight
            }
            set weight [expr {$weight * 2}]
        }
        dict set pulse $bus $value
    }
    return $pulse
}

# Check that pulses and plan lines agree in number
proc ::measure::codes::match_count {pulses plan what} {
    if {[llength $pulses] != [llength $plan]} {
        error "$what: [llength $pulses] valid pulses for [llength $plan] plan lines"
    }
}
