# Search on a characterised column

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder characterised]
set cases [file join $project_root tests cases]

# At +13.5 mV of offset the first forced residue is about 11 mV, and the
# comparator is low when the fine ramp starts. The search must wait for comp
# to rise rather than read F = 0 and run to code 63.
test characterised-1.1 {a column with 13.5 mV of offset calibrates within 0.5 LSB at step 14} -body {
    set parameters [file join $cases characterised_offset_13mv model_parameters.txt]
    set result [calibrate [list --parameters $parameters --level 964 --seed 1 --noise off \
                               --run [file join $folder offset_13mv]]]
    if {[dict get $result status] != 0} {
        error "calibrate failed:\n[dict get $result output]"
    }
    puts [format "  offset_13mv: found %s, step 14 error %s LSB" \
              [dict get $result found_trim] [dict get $result found_step14_lsb]]
    list [dict get $result cal_error] [expr {abs([dict get $result found_step14_lsb]) <= 0.5}] \
        [expr {[dict get $result found_trim] < 63}]
} -result {0 1 1}

cleanupTests
