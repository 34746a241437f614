# wrdata reader tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder wrdata]

test wrdata-1.1 {names lose v() and case, values keep their order} -body {
    set path [write_text [file join $folder plain.txt] \
        " time v(Comp) valid\n 0.0 1.2 0\n 1e-9 0.6 1\n 2e-9 0.0 1\n"]
    set columns [::measure::wrdata::read_columns $path {time comp valid}]
    list [dict get $columns time] [dict get $columns comp] [dict get $columns valid]
} -result {{0.0 1e-9 2e-9} {1.2 0.6 0.0} {0 1 1}}

test wrdata-1.2 {a name asked with v() finds the bare column} -body {
    set path [write_text [file join $folder bare.txt] "time comp\n0 1\n1 0\n"]
    dict get [::measure::wrdata::read_columns $path {time v(comp)}] v(comp)
} -result {1 0}

test wrdata-2.1 {a missing file fails} -body {
    ::measure::wrdata::read_columns [file join $folder absent.txt] {time comp}
} -returnCodes error -match glob -result {*absent.txt: file not found}

test wrdata-2.2 {a missing column fails} -body {
    set path [write_text [file join $folder nocomp.txt] "time v(valid)\n0 0\n1e-9 1\n"]
    ::measure::wrdata::read_columns $path {time comp}
} -returnCodes error -match glob -result {*column comp missing}

test wrdata-2.3 {a garbled field fails} -body {
    set path [write_text [file join $folder garbled.txt] "time v(comp)\n0 1.2\n1e-9 1.x\n2e-9 0\n"]
    ::measure::wrdata::read_columns $path {time comp}
} -returnCodes error -match glob -result {*garbled.txt:3: line does not parse as numbers}

test wrdata-2.4 {a garbled field in a column that is not read still fails} -body {
    set path [write_text [file join $folder other.txt] "time v(comp) v(x)\n0 1.2 0\n1e-9 1.0 abc\n"]
    ::measure::wrdata::read_columns $path {time comp}
} -returnCodes error -match glob -result {*other.txt:3: line does not parse as numbers}

test wrdata-2.5 {a short line fails} -body {
    set path [write_text [file join $folder short.txt] "time v(comp)\n0 1.2\n1e-9\n"]
    ::measure::wrdata::read_columns $path {time comp}
} -returnCodes error -match glob -result {*short.txt:3: 1 fields, header has 2}

test wrdata-2.6 {a line that is not a list fails} -body {
    set path [write_text [file join $folder brace.txt] "time v(comp)\n0 \{1.2\n"]
    ::measure::wrdata::read_columns $path {time comp}
} -returnCodes error -match glob -result {*brace.txt:2: line does not parse}

test wrdata-2.7 {NaN fails} -body {
    set path [write_text [file join $folder nan.txt] "time v(comp)\n0 nan\n"]
    ::measure::wrdata::read_columns $path {time comp}
} -returnCodes error -match glob -result {*nan.txt:2: line does not parse as numbers}

test wrdata-2.8 {a header of numbers fails} -body {
    set path [write_text [file join $folder novec.txt] "0 1.2\n1e-9 0\n"]
    ::measure::wrdata::read_columns $path {time comp}
} -returnCodes error -match glob -result {*wr_vecnames was not set}

test wrdata-2.9 {a header without data fails} -body {
    set path [write_text [file join $folder empty.txt] "time v(comp)\n"]
    ::measure::wrdata::read_columns $path {time comp}
} -returnCodes error -match glob -result {*empty.txt: no data rows}

test wrdata-2.10 {an empty file fails} -body {
    set path [write_text [file join $folder blank.txt] ""]
    ::measure::wrdata::read_columns $path {time comp}
} -returnCodes error -match glob -result {*blank.txt: no header line}

test wrdata-2.11 {time running backwards fails} -body {
    set path [write_text [file join $folder back.txt] "time v(comp)\n0 1\n2e-9 1\n1e-9 0\n"]
    ::measure::wrdata::read_columns $path {time comp}
} -returnCodes error -match glob -result {*back.txt:4: time goes backwards}

test wrdata-2.12 {a first column other than time fails} -body {
    set path [write_text [file join $folder notime.txt] "v(comp) v(valid)\n0 1\n"]
    ::measure::wrdata::read_columns $path {comp}
} -returnCodes error -match glob -result {*first column is comp, not time}

file delete -force $folder
cleanupTests
