# Trim search at comparator offsets of -12 to +12 mV

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder offsets]

# Both ends of the untrimmed spread, with 0.5% compression at 50 mV and a
# pedestal of -2 mV that changes by 0.02 mV a step. The boundaries are
# measured where the comparator sees 12 mV of first residue, because at
# 14 mV below the step an offset of -8 mV or less puts the k + 1 hold
# beyond the fine range.
foreach spread {-1.2 4.0} {
    foreach offset {-12 -10 -8 -6 -4 -2 0 2 4 6 8 10 12} {
        set name [format "spread_%s_offset_%s" $spread $offset]
        test offsets-1.$name "the search ends within 0.5 LSB ($spread LSB, $offset mV)" -body {
            set arguments [list span_mid [expr {32 + $spread}] offset_mv $offset \
                               compression 0.005 pedestal_slope_mv -0.02]
            set result [search_synthetic $folder $name 964.0 $arguments \
                            [list --below [expr {14 + $offset}]]]
            expr {abs([dict get $result found_error_lsb]) <= 0.5}
        } -result 1
    }
}

cleanupTests
