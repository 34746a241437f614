# Event tables and the search rebuilt from them

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
foreach library {events search} {
    source [file join $project_root measure $library.tcl]
}
set folder [scratch_folder events]

# Write an eprint table of the given nodes and rows
proc write_events {path names rows} {
    set lines [list "" "**** Results Data ****" "" "Time or Step"]
    foreach name $names {
        lappend lines $name
    }
    lappend lines "" ""
    foreach row $rows {
        set line [format "%.9e" [lindex $row 0]]
        foreach level [lrange $row 1 end] {
            append line "    $level"
        }
        lappend lines $line
    }
    lappend lines "" "" "" "**** Messages ****" ""
    return [write_text $path [join $lines \n]]
}

# Two strobes of x.valid: codes 2 and 1 change with it, trim changes with
# the first and reads 1 before it and 2 before the second
set names {x.valid x.code_0 x.code_1 x.trim0 x.trim1 x.busy}
set rows {
    {0.0     0s 0s 0s 1s 0s 0s}
    {1.0e-7  0s 0s 0s 1s 0s 1s}
    {2.5e-7  1s 0s 1s 0s 1s 1s}
    {2.75e-7 0s 0s 1s 0s 1s 1s}
    {5.0e-7  1s 1s 0s 0s 1s 0s}
    {5.25e-7 0s 1s 0s 0s 1s 0s}
}
set good [write_events [file join $folder good.txt] $names $rows]

test events-1.1 {strobes read the code at the edge and the trim before it} -body {
    set table [::measure::events::read_table $good]
    set result {}
    foreach entry [::measure::events::strobes $table x.valid {code {x.code_0 x.code_1}} {trim {x.trim0 x.trim1}}] {
        lappend result [format %.3g [dict get $entry time]] [dict get $entry code] [dict get $entry trim]
    }
    set result
} -result {2.5e-07 2 1 5e-07 1 2}

test events-1.2 {the last level of a node is read} -body {
    set table [::measure::events::read_table $good]
    list [::measure::events::final $table x.busy] [::measure::events::final $table x.trim1]
} -result {0 1}

test events-1.3 {an unknown bit at a strobe fails} -body {
    set bad [lreplace $rows 4 4 {5.0e-7 1s Us 0s 0s 1s 0s}]
    set table [::measure::events::read_table [write_events [file join $folder unknown.txt] $names $bad]]
    ::measure::events::strobes $table x.valid {code {x.code_0 x.code_1}} {}
} -returnCodes error -result {x.code_0 unknown at 5e-07 s}

test events-1.4 {a missing file fails} -body {
    ::measure::events::read_table [file join $folder absent.txt]
} -returnCodes error -match glob -result {*absent.txt: file not found}

test events-1.5 {a file without a results section fails} -body {
    ::measure::events::read_table [write_text [file join $folder empty.txt] "ngspice-45 done\n"]
} -returnCodes error -match glob -result {*empty.txt: no results section}

test events-1.6 {a short row fails} -body {
    set bad [lreplace $rows 2 2 {2.5e-7 1s 0s 1s 0s 1s}]
    ::measure::events::read_table [write_events [file join $folder short.txt] $names $bad]
} -returnCodes error -match glob -result {*short.txt:15: 6 fields, expected 7}

test events-1.7 {a garbled level fails} -body {
    set bad [lreplace $rows 2 2 {2.5e-7 1 0s 1s 0s 1s 1s}]
    ::measure::events::read_table [write_events [file join $folder garbled.txt] $names $bad]
} -returnCodes error -match glob -result {*garbled.txt:15: level '1' does not parse}

test events-1.8 {a node that was not printed fails} -body {
    set table [::measure::events::read_table $good]
    ::measure::events::final $table x.cal_error
} -returnCodes error -result {node x.cal_error not printed}

test events-1.9 {a table without rows fails} -body {
    ::measure::events::read_table [write_events [file join $folder none.txt] $names {}]
} -returnCodes error -match glob -result {*none.txt: no rows}

# Conversions of a search with 2 pairs a pass: the first code 467 picks
# step 14, whose holds give F = 488 - code and F = 520 - code
proc conversion {code trim} {
    dict create code $code trim $trim
}

proc pass_conversions {trim lower_counts upper_counts} {
    set result {}
    foreach lower $lower_counts upper $upper_counts {
        lappend result [conversion [expr {488 - $lower}] $trim] [conversion [expr {520 - $upper}] $trim]
    }
    return $result
}

test search-1.1 {each pass sums F(k + 1) - F(k) and judges it against 32 pairs} -body {
    set conversions [list [conversion 467 32]]
    lappend conversions {*}[pass_conversions 32 {10 11} {45 44}]
    lappend conversions {*}[pass_conversions 48 {12 12} {40 41}]
    set result [::measure::search::passes $conversions 2]
    set summary [list [dict get $result first_step] [dict get $result left]]
    foreach pass [dict get $result passes] {
        lappend summary [dict get $pass trim] [dict get $pass sum] [dict get $pass verdict]
    }
    set summary
} -result {14 0 32 68 long 48 57 short}

test search-1.2 {a count of 64 is an overrun, and a long span whatever the sum} -body {
    set conversions [list [conversion 467 32]]
    lappend conversions {*}[pass_conversions 32 {30 30} {64 30}]
    set pass [lindex [dict get [::measure::search::passes $conversions 2] passes] 0]
    list [dict get $pass sum] [dict get $pass overrun] [dict get $pass verdict]
} -result {34 1 long}

test search-1.3 {the conversions of an unfinished pass are left out} -body {
    set conversions [list [conversion 467 32]]
    lappend conversions {*}[pass_conversions 32 {10 11} {45 44}]
    lappend conversions [conversion 470 48]
    set result [::measure::search::passes $conversions 2]
    list [llength [dict get $result passes]] [dict get $result left]
} -result {1 1}

test search-1.4 {a trim change inside a pass fails} -body {
    set conversions [list [conversion 467 32]]
    lappend conversions {*}[pass_conversions 32 {10 11} {45 44}]
    ::measure::search::passes [lreplace $conversions 3 3 [conversion 477 33]] 2
} -returnCodes error -result {pass 0: trim 33 after 32}

test search-1.5 {a code that gives a fine count out of range fails} -body {
    set conversions [list [conversion 467 32] [conversion 400 32] [conversion 480 32]]
    ::measure::search::passes $conversions 1
} -returnCodes error -result {pass 0: fine count 88 lies outside 0 .. 64}

test search-1.6 {the first step follows the first code, clamped at 0 and 30} -body {
    list [::measure::search::first_step 2] [::measure::search::first_step 467] \
        [::measure::search::first_step 1023]
} -result {0 14 30}

cleanupTests
