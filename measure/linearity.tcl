# Code widths of a pixel sweep

namespace eval ::measure::linearity {
    variable top_code 1023
}

# Read a sweep of pixel levels and their codes
# Each line holds a level in mV and its code; the levels must rise. Returns
# a list of {level_mv code}.
proc ::measure::linearity::read_sweep {path} {
    variable top_code
    if {[file isfile $path]} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[string trim $text] eq ""} {
            error "$path: no levels"
        }
    }
    set result {}
    set previous ""
    foreach {line_number fields} [::measure::plan::lines $path] {
        set where "$path:$line_number"
        if {[llength $fields] != 2} {
            error "$where: expected a level and a code, got: $fields"
        }
        set level [::measure::plan::number $where [lindex $fields 0]]
        set code [::measure::plan::integer $where [lindex $fields 1]]
        if {$code < 0 || $code > $top_code} {
            error "$where: code $code is outside 0 to $top_code"
        }
        if {$previous ne "" && $level <= $previous} {
            error "$where: level $level mV does not rise from $previous mV"
        }
        lappend result [list $level $code]
        set previous $level
    }
    return $result
}

# DNL, INL and missing codes from the code transitions of a sweep
# The transition into code k lies halfway between the last level below it
# and the first level whose code reaches k. A code's width runs from its
# transition to the next code's, so a transfer that falls back shows as a
# wide code where it first passes its earlier top. The first and last codes
# of the sweep are its end codes and are not judged. The LSB is the mean
# width of the codes between them, and INL is taken against the line
# through the first and last transitions. Returns a dict: first_code,
# last_code, lsb_mv, dnl and inl (dicts from code to LSB), dnl_lsb and
# inl_lsb (the largest magnitudes) with dnl_signed, dnl_code, inl_signed and
# inl_code, missing (the codes between the end codes that no level gave)
# and reversals (the times the code fell as the level rose).
proc ::measure::linearity::analyse {sweep} {
    if {[llength $sweep] < 3} {
        error "a sweep of [llength $sweep] levels is too short"
    }
    set first_code [lindex $sweep 0 1]
    set last_code [lindex $sweep end 1]
    if {$last_code - $first_code < 2} {
        error "the sweep runs from code $first_code to code $last_code, with no code between"
    }

    # Find each code's transition and every code given
    set transitions [dict create]
    set given [dict create]
    set reversals 0
    set top $first_code
    set previous [lindex $sweep 0]
    foreach sample [lrange $sweep 1 end] {
        lassign $previous level code
        lassign $sample next_level next_code
        if {$next_code < $first_code || $next_code > $last_code} {
            error "code $next_code at $next_level mV lies beyond the end codes $first_code and $last_code"
        }
        dict set given $next_code 1
        if {$next_code < $code} {
            incr reversals
        }
        for {set reached [expr {$top + 1}]} {$reached <= $next_code} {incr reached} {
            dict set transitions $reached [expr {($level + $next_level) / 2.0}]
        }
        set top [expr {max($top, $next_code)}]
        set previous $sample
    }

    # Compare each code between the end codes with their mean width
    set start [dict get $transitions [expr {$first_code + 1}]]
    set inner [expr {$last_code - $first_code - 1}]
    set lsb [expr {([dict get $transitions $last_code] - $start) / $inner}]
    if {$lsb <= 0.0} {
        error "the codes between $first_code and $last_code have no width"
    }
    set dnl [dict create]
    set inl [dict create]
    set missing {}
    set dnl_worst 0.0
    set dnl_code [expr {$first_code + 1}]
    set inl_worst 0.0
    set inl_code [expr {$first_code + 1}]
    for {set code [expr {$first_code + 1}]} {$code < $last_code} {incr code} {
        if {![dict exists $given $code]} {
            lappend missing $code
        }
        set lower [dict get $transitions $code]
        set upper [dict get $transitions [expr {$code + 1}]]
        set value [expr {($upper - $lower) / $lsb - 1.0}]
        set error [expr {($lower - $start) / $lsb - ($code - $first_code - 1)}]
        dict set dnl $code $value
        dict set inl $code $error
        if {abs($value) > abs($dnl_worst)} {
            set dnl_worst $value
            set dnl_code $code
        }
        if {abs($error) > abs($inl_worst)} {
            set inl_worst $error
            set inl_code $code
        }
    }
    return [dict create first_code $first_code last_code $last_code lsb_mv $lsb \
                dnl $dnl inl $inl dnl_lsb [expr {abs($dnl_worst)}] dnl_signed $dnl_worst \
                dnl_code $dnl_code inl_lsb [expr {abs($inl_worst)}] inl_signed $inl_worst \
                inl_code $inl_code missing $missing reversals $reversals]
}
