# Trim search on synthetic columns with known answers

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder search]

# Spans fall by 0.2 or 0.4 LSB a code, so the best code is unambiguous
proc linear {span_mid {step 0.4}} {
    list span_law linear span_step $step span_mid $span_mid pedestal_mv -2.0
}

# Crossings on either side of a code, near both ends, and at other levels
foreach {name span_mid step level} {
    below_half    36.72 0.4 964.0
    above_half    36.48 0.4 964.0
    high_crossing 37.26 0.2 964.0
    low_crossing  26.54 0.2 964.0
    r1_level      34.88 0.4 967.7
    r1_dither     34.88 0.4 967.75
    cal_level     28.12 0.4 960.0
} {
    test search-1.$name "the search ends on the code closest to 32 LSB ($name)" -body {
        set result [search_synthetic $folder $name $level [linear $span_mid $step]]
        list [dict get $result found_trim] [expr {abs([dict get $result found_step14_lsb]) <= 0.2}]
    } -result [list [::synthetic::best_code {*}[linear $span_mid $step]] 1]
}

test search-1.ends_low {a span short at every code flags the error and keeps trim_in} -body {
    set result [search_synthetic $folder short_everywhere 964.0 [linear 24.0 0.2]]
    list [dict get $result found_trim] [dict get $result cal_error]
} -result {32 1}

test search-1.bottom_crossing {a crossing between codes 0 and 1 ends at code 0 without an error} -body {
    set result [search_synthetic $folder bottom_crossing 964.0 [linear 25.65 0.2]]
    list [dict get $result found_trim] [dict get $result cal_error]
} -result {0 0}

test search-1.ends_high {a span long at every code flags the error after six passes and keeps trim_in} -body {
    set result [search_synthetic $folder long_everywhere 964.0 [linear 37.0 0.1]]
    list [dict get $result found_trim] [dict get $result cal_error] [llength [dict get $result passes]]
} -result {32 1 6}

test search-2.sums {each pass sums 16 dithered differences near 16 spans} -body {
    set result [search_synthetic $folder sums 964.0 [linear 36.72] {--pairs 16}]
    set off {}
    foreach pass [dict get $result passes] {
        lassign $pass index trim sum overrun verdict
        set expected [expr {16 * [::synthetic::span $trim {*}[linear 36.72]]}]
        if {abs($sum - $expected) > 1.5} {
            lappend off "pass $index trim $trim sum $sum expected [format %.1f $expected]"
        }
    }
    set off
} -result {}

test search-2.pairs {64 pairs a pass sum 64 differences} -body {
    set result [search_synthetic $folder pairs_64 964.0 [linear 36.72] {--pairs 64}]
    lassign [lindex [dict get $result passes] 0] index trim sum
    list [dict get $result found_trim] [expr {abs($sum - 64 * [::synthetic::span 32 {*}[linear 36.72]]) <= 2}]
} -result [list [::synthetic::best_code {*}[linear 36.72]] 1]

test search-3.below_mid_garbled {a garbled pixel placement for the mid code stops the driver} -body {
    set parameters [::synthetic::write [file join $folder placement.txt] {*}[linear 36.72]]
    set result [calibrate [list --parameters $parameters --level 964.0 --seed 1 --noise off \
                               --run [file join $folder garbled_placement] --below-mid 8.O]]
    list [dict get $result status] [string match {*--below-mid 8.O is not a number*} [dict get $result output]]
} -result {1 1}

test search-3.below_mid_apart {the mid code alone takes the second placement} -body {
    # Place the mid code's pixel 40 mV below each step, so that its hold at
    # k + 1 leaves the fine range and only its boundary fails
    set parameters [::synthetic::write [file join $folder placement.txt] {*}[linear 36.72]]
    set result [calibrate [list --parameters $parameters --level 964.0 --seed 1 --noise off \
                               --run [file join $folder apart] --below 14 --below-mid 40]]
    list [dict get $result status] [dict exists $result found_error_lsb] [dict exists $result mid_error_lsb]
} -result {1 1 0}

cleanupTests
