# Code steps across a coarse seam

namespace eval ::measure::seam {}

# Read the seam plan
# Returns the levels, which must rise from line to line.
proc ::measure::seam::read_plan {path} {
    set levels {}
    foreach {line_number fields} [::measure::plan::lines $path] {
        set where "$path:$line_number"
        if {[llength $fields] != 2 || [lindex $fields 0] ne "signal"} {
            error "$where: expected signal and a level, got: $fields"
        }
        set level [::measure::plan::number $where [lindex $fields 1]]
        if {[llength $levels] > 0 && $level <= [lindex $levels end]} {
            error "$where: level $level does not rise above [lindex $levels end]"
        }
        lappend levels $level
    }
    if {[llength $levels] < 2} {
        error "$path: a seam needs at least two levels"
    }
    return $levels
}

# Largest code increase and number of decreases between neighbours
# An increase is never negative, so codes that only fall give a step of 0.
proc ::measure::seam::steps {codes} {
    if {[llength $codes] < 2} {
        error "seam: at least two codes are needed"
    }
    set max_step 0
    set reversals 0
    set previous [lindex $codes 0]
    foreach code [lrange $codes 1 end] {
        set step [expr {$code - $previous}]
        if {$step > $max_step} {
            set max_step $step
        }
        if {$step < 0} {
            incr reversals
        }
        set previous $code
    }
    return [dict create max_step $max_step reversals $reversals]
}
