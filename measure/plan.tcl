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
