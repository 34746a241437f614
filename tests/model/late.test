# Late first decisions and forced conversions that do not trip

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder late]
set arguments {span_law linear span_step 0.4 span_mid 36.72 pedestal_mv -2.0}

proc held_step {result} {
    if {![regexp {held at step (\d+)} [dict get $result output] -> step]} {
        error "no first held step in the driver's output"
    }
    return $step
}

test late-1.1 {a first decision one step late gives the same forced step and code} -body {
    set early [search_synthetic $folder early 964.0 $arguments]
    set late [search_synthetic $folder late 964.0 [concat $arguments decision_mv 40.0]]
    list [held_step $early] [held_step $late] [dict get $late first_step] \
        [expr {[dict get $late found_trim] == [dict get $early found_trim]}]
} -result {14 15 14 1}

# With the first residue near 24 mV the hold at k + 1 does not trip at a span
# of 31.2 LSB, so the sum alone would read short.
test late-2.1 {a forced conversion that does not trip counts as a span too long} -body {
    set result [search_synthetic $folder no_trip 952.0 {span_law linear span_step 0.0 span_mid 31.2 pedestal_mv -2.0} {--pairs 16}]
    lassign [lindex [dict get $result passes] 0] index trim sum overrun verdict
    lassign [lindex [dict get $result passes] 1] - next_trim
    list $trim [expr {$sum < 512}] $overrun $verdict $next_trim
} -result {32 1 1 long 48}

# Half a millivolt higher every hold at k + 1 trips at the last fine sample,
# F = 63, on the edge that also stores the code. The controller must count
# it, as the code does, and not flag an overrun.
test late-2.2 {a forced conversion that trips at the last fine sample counts as F = 63} -body {
    set result [search_synthetic $folder last_sample 952.5 {span_law linear span_step 0.0 span_mid 31.2 pedestal_mv -2.0} {--pairs 16}]
    lassign [lindex [dict get $result passes] 0] index trim sum overrun verdict
    list $trim [expr {abs($sum - 499) <= 1}] $overrun $verdict
} -result {32 1 0 short}

cleanupTests
