# Code width tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root measure linearity.tcl]
set folder [scratch_folder linearity]

# Sweep a made-up transfer
# runs is a list of {code width_mv}, in the order the transfer gives them
# as the level rises from 0. The levels are 1/16 mV apart and fall midway
# between run edges on that grid, so every transition lies on an edge.
proc transfer {runs {step 0.0625}} {
    set edges {}
    set edge 0.0
    foreach run $runs {
        lassign $run code width
        set edge [expr {$edge + $width}]
        lappend edges $edge $code
    }
    set sweep {}
    set index 0
    for {set level [expr {$step / 2.0}]} {$level < $edge} {set level [expr {$level + $step}]} {
        while {$level > [lindex $edges [expr {2 * $index}]]} {
            incr index
        }
        lappend sweep [list $level [lindex $edges [expr {2 * $index + 1}]]]
    }
    return $sweep
}

# Codes 1 to 19 one mV wide, end codes 0 and 20 three mV wide, with some
# codes given other widths
proc codes {widths} {
    set runs {{0 3.0}}
    for {set code 1} {$code < 20} {incr code} {
        set width [expr {[dict exists $widths $code] ? [dict get $widths $code] : 1.0}]
        if {$width > 0} {
            lappend runs [list $code $width]
        }
    }
    lappend runs {20 3.0}
    return [transfer $runs]
}

proc figures_of {sweep} {
    set result [::measure::linearity::analyse $sweep]
    list [format %.4f [dict get $result dnl_signed]] [dict get $result dnl_code] \
        [format %.4f [dict get $result inl_signed]] [dict get $result inl_code] \
        [dict get $result missing] [dict get $result reversals]
}

proc write_sweep {name lines} {
    global folder
    return [write_text [file join $folder $name] [join $lines \n]\n]
}

# DNL, INL and missing codes
test linearity-1.1 {an ideal transfer has no DNL or INL} -body {
    set result [::measure::linearity::analyse [codes {}]]
    list [format %.4f [dict get $result lsb_mv]] [format %.4f [dict get $result dnl_lsb]] \
        [format %.4f [dict get $result inl_lsb]] [dict get $result missing] \
        [dict get $result first_code] [dict get $result last_code]
} -result {1.0000 0.0000 0.0000 {} 0 20}

test linearity-1.2 {a wide code before a missing code, the wide one worst} -body {
    figures_of [codes {5 2.5 9 0 12 0.5}]
} -result {1.5000 5 1.5000 6 9 0}

test linearity-1.3 {a missing code before a wide code, the wide one worst} -body {
    figures_of [codes {5 0 9 2.5 12 0.5}]
} -result {1.5000 9 -1.0000 6 5 0}

test linearity-1.4 {a wide code before a missing code, the missing one worst} -body {
    figures_of [codes {5 1.5 9 0 12 1.5}]
} -result {-1.0000 9 0.5000 6 9 0}

test linearity-1.5 {a missing code before a wide code, the missing one worst} -body {
    figures_of [codes {5 0 9 1.5 12 1.5}]
} -result {-1.0000 5 -1.0000 6 5 0}

test linearity-1.6 {codes of 2 mV are 1 LSB wide} -body {
    set widths {}
    for {set code 1} {$code < 20} {incr code} {
        lappend widths $code 2.0
    }
    set result [::measure::linearity::analyse [codes $widths]]
    list [format %.4f [dict get $result lsb_mv]] [format %.4f [dict get $result dnl_lsb]]
} -result {2.0000 0.0000}

# A transfer that falls back by two codes and climbs again: code 10 runs
# from its transition to the first level past it, 4 mV, over an LSB of
# 22/19 mV.
test linearity-1.7 {a transfer that falls back shows as a wide code} -body {
    set runs {{0 3.0}}
    for {set code 1} {$code <= 10} {incr code} {
        lappend runs [list $code 1.0]
    }
    lappend runs {8 1.0} {9 1.0} {10 1.0}
    for {set code 11} {$code < 20} {incr code} {
        lappend runs [list $code 1.0]
    }
    lappend runs {20 3.0}
    set result [::measure::linearity::analyse [transfer $runs]]
    list [format %.4f [dict get $result dnl_signed]] [dict get $result dnl_code] \
        [dict get $result reversals] [dict get $result missing]
} -result {2.4545 10 1 {}}

test linearity-1.8 {a sweep that ends below its highest code fails} -body {
    ::measure::linearity::analyse [transfer {{0 3.0} {1 1.0} {2 1.0} {3 1.0} {4 1.0} {2 3.0}}]
} -returnCodes error -match glob -result {code * beyond the end codes 0 and 2}

test linearity-1.9 {a sweep with no code between its end codes fails} -body {
    ::measure::linearity::analyse [transfer {{0 3.0} {1 3.0}}]
} -returnCodes error -match glob -result {*with no code between}

# Sweep files
test linearity-2.1 {a sweep file is read in order} -body {
    set path [write_sweep sweep.txt {"450.00000 0" "450.03125 0" "450.06250 1"}]
    ::measure::linearity::read_sweep $path
} -result {{450.0 0} {450.03125 0} {450.0625 1}}

test linearity-2.2 {a garbled code fails} -body {
    ::measure::linearity::read_sweep [write_sweep garbled.txt {"450.00000 0" "450.03125 1O"}]
} -returnCodes error -match glob -result {*:2: 1O is not an integer}

test linearity-2.3 {a line without its code fails} -body {
    ::measure::linearity::read_sweep [write_sweep short.txt {"450.00000 0" "450.03125"}]
} -returnCodes error -match glob -result {*:2: expected a level and a code*}

test linearity-2.4 {levels out of order fail} -body {
    ::measure::linearity::read_sweep [write_sweep order.txt {"450.03125 0" "450.00000 0"}]
} -returnCodes error -match glob -result {*does not rise*}

test linearity-2.5 {a code above 1023 fails} -body {
    ::measure::linearity::read_sweep [write_sweep range.txt {"1549.00000 1024"}]
} -returnCodes error -match glob -result {*code 1024 is outside 0 to 1023}

test linearity-2.6 {an empty or missing sweep fails} -body {
    list [catch {::measure::linearity::read_sweep [write_sweep empty.txt {}]} message] $message \
        [catch {::measure::linearity::read_sweep [file join $folder none.txt]}]
} -match glob -result {1 {*no levels} 1}

cleanupTests
