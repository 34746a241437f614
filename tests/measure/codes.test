# Valid-pulse decoder tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder codes]

proc decoded {path {buses {code cds}}} {
    set result {}
    foreach pulse [::measure::codes::decode $path $buses] {
        set values {}
        foreach bus $buses {
            lappend values [dict get $pulse $bus]
        }
        lappend result $values
    }
    return $result
}

test codes-1.1 {codes are read in the middle of each pulse, bit 0 the LSB} -body {
    set path [write_codes [file join $folder basic.txt] {{1 512} {976 50} {0 1023} {341 682}}]
    decoded $path
} -result {{1 512} {976 50} {0 1023} {341 682}}

test codes-1.2 {edges are interpolated at 0.5 V} -body {
    set path [write_codes [file join $folder edges.txt] {{5 7}}]
    set pulse [lindex [::measure::codes::decode $path {code cds}] 0]
    format "%.3f %.3f %.3f" [expr {[dict get $pulse rise] * 1e9}] \
        [expr {[dict get $pulse fall] * 1e9}] [expr {[dict get $pulse middle] * 1e9}]
} -result {50.050 75.050 62.550}

test codes-1.3 {a coarse sample grid still reads the middle} -body {
    set path [write_codes [file join $folder coarse.txt] {{300 200} {700 100}} step 10e-9]
    decoded $path
} -result {{300 200} {700 100}}

test codes-1.4 {a valid level of 1.2 V is read the same} -body {
    set path [write_codes [file join $folder high.txt] {{17 33}} high 1.2]
    decoded $path
} -result {{17 33}}

test codes-1.5 {one bus alone} -body {
    set path [write_codes [file join $folder single.txt] {{12} {13}} buses {code}]
    decoded $path code
} -result {12 13}

test codes-2.1 {a missing bit column fails} -body {
    set path [write_codes [file join $folder nobit.txt] {{1 2}} drop {v(cds_3)}]
    ::measure::codes::decode $path {code cds}
} -returnCodes error -match glob -result {*column cds_3 missing}

test codes-2.2 {a missing valid column fails} -body {
    set path [write_codes [file join $folder novalid.txt] {{1 2}} drop {v(valid)}]
    ::measure::codes::decode $path {code cds}
} -returnCodes error -match glob -result {*column valid missing}

test codes-2.3 {valid high at the first sample fails} -body {
    set path [write_text [file join $folder early.txt] "time v(valid) v(code_0)\n0 1 0\n1e-9 0 0\n"]
    ::measure::codes::decode $path {} 1
} -returnCodes error -match glob -result {*valid is high at the first sample}

test codes-2.4 {a pulse cut off by the end of the run fails} -body {
    set path [write_text [file join $folder late.txt] "time v(valid) v(code_0)\n0 0 0\n1e-9 1 0\n2e-9 1 0\n"]
    ::measure::codes::decode $path {code} 1
} -returnCodes error -match glob -result {*valid pulse from 5e-10 s does not end}

test codes-2.5 {a garbled line fails} -body {
    set path [write_codes [file join $folder garbled.txt] {{1 2} {3 4}}]
    set lines [split [read_text $path] \n]
    lset lines 40 [string map {e-08 e-0x} [lindex $lines 40]]
    write_text $path [join $lines \n]
    ::measure::codes::decode $path {code cds}
} -returnCodes error -match glob -result {*garbled.txt:41: line does not parse as numbers}

test codes-2.6 {counts that differ fail} -body {
    ::measure::codes::match_count {a b c} {x y} column
} -returnCodes error -result {column: 3 valid pulses for 2 plan lines}

file delete -force $folder
cleanupTests
