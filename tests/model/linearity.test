# Code sweep on the column model

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
foreach library {plan linearity} {
    source [file join $project_root measure $library.tcl]
}
set folder [scratch_folder linearity]

# Compile the linearity bench once
set model [file join $project_root model]
exec iverilog -g2012 -Wno-timescale -I $model -o [file join $folder linearity.vvp] \
    [file join $model linearity_bench.sv] [file join $model column_fixture.sv] \
    [file join $model column_model.sv] [file join $model column_sources.sv] \
    [file join $project_root rtl column_controller.sv]

# Sweep 700 to 1000 mV at the mid code, whose span is exactly 32 LSB
# kink moves the held level of one step, as {step mV}.
proc sweep {name {kink {}}} {
    global folder
    set parameters [::synthetic::write [file join $folder $name.txt]]
    if {[llength $kink] == 2} {
        lassign $kink step move
        set channel [open $parameters r]
        set lines [split [read $channel] \n]
        close $channel
        set index [lsearch -glob $lines "pedestal_mv *"]
        set line [lindex $lines $index]
        lset line [expr {$step + 1}] [expr {[lindex $line [expr {$step + 1}]] + $move}]
        lset lines $index $line
        write_text $parameters [join $lines \n]
    }
    set run [file join $folder $name]
    file mkdir $run
    set here [pwd]
    cd $run
    try {
        exec vvp -n [file join $folder linearity.vvp] +parameters=$parameters +trim=32 +noise=0 \
            +from_mv=700 +to_mv=1000 +step_mv=0.03125
    } finally {
        cd $here
    }
    set result [::measure::linearity::analyse \
                    [::measure::linearity::read_sweep [file join $run linearity_sweep.txt]]]
    puts [format "  %s: DNL %+.3f LSB at code %d, %d missing codes, %d reversals" $name \
              [dict get $result dnl_signed] [dict get $result dnl_code] \
              [llength [dict get $result missing]] [dict get $result reversals]]
    return $result
}

test linearity-1.1 {a column with one pedestal at every step has no DNL} -body {
    set result [sweep flat]
    list [expr {[dict get $result dnl_lsb] < 0.07}] [dict get $result missing] [dict get $result reversals]
} -result {1 {} 0}

# Step 10 held 1.5 mV high lowers its codes by 1.5 LSB. At its lower seam
# the codes fall back, which widens the code there by 1.5 LSB, and about 32
# codes higher, at its upper seam, the codes lose 1.5 LSB of width in all.
test linearity-1.2 {a held level 1.5 mV high at one step} -body {
    set result [sweep kink {10 1.5}]
    set widest [dict get $result dnl_code]
    set lost 0.0
    for {set code [expr {$widest + 29}]} {$code <= $widest + 35} {incr code} {
        set lost [expr {$lost + [dict get $result dnl $code]}]
    }
    list [format %.1f [dict get $result dnl_signed]] [format %.1f $lost] [dict get $result reversals]
} -result {1.5 -1.5 1}

cleanupTests
