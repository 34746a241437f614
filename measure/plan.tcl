# Plan files written by the decks

namespace eval ::measure::plan {}

# Non-blank lines with their numbers
proc ::measure::plan::lines {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {![string is list $line]} {
            error "$path:$line_number: line does not parse"
        }
        lappend result $line_number $line
    }
    if {[llength $result] == 0} {
        error "$path: no plan lines"
    }
    return $result
}

# A finite number or an error naming the line
proc ::measure::plan::number {where text} {
    if {![string is double -strict $text] || $text != $text || abs($text) > 1e300} {
        error "$where: $text is not a number"
    }
    return [expr {double($text)}]
}

proc ::measure::plan::integer {where text} {
    if {![string is entier -strict $text]} {
        error "$where: $text is not an integer"
    }
    return [expr {$text}]
}

proc ::measure::plan::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Period and hold lines of a forced-hold plan
# Returns a dict with the clock period and the holds, each a {step level
# fine_start fine_end where} list, where naming its plan line for messages.
proc ::measure::plan::holds {path} {
    set lines [lines $path]
    lassign $lines line_number fields
    set where "$path:$line_number"
    if {[llength $fields] != 2 || [lindex $fields 0] ne "period"} {
        error "$where: expected period and a time, got: $fields"
    }
    set period [number $where [lindex $fields 1]]
    if {$period <= 0} {
        error "$where: period $period is not positive"
    }
    set holds {}
    foreach {line_number fields} [lrange $lines 2 end] {
        set where "$path:$line_number"
        if {[llength $fields] != 5 || [lindex $fields 0] ne "hold"} {
            error "$where: expected hold, step, level, fine start and fine end, got: $fields"
        }
        set step [integer $where [lindex $fields 1]]
        set level [number $where [lindex $fields 2]]
        set start [number $where [lindex $fields 3]]
        set end [number $where [lindex $fields 4]]
        if {$end <= $start} {
            error "$where: fine window ends before it starts"
        }
        lappend holds [list $step $level $start $end $where]
    }
    return [dict create period $period holds $holds]
}
