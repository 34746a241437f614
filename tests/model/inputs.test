# Input checks of the column model

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder inputs]

# Compile the boundary bench once
set model [file join $project_root model]
exec iverilog -g2012 -Wno-timescale -I $model -o [file join $folder boundary.vvp] \
    [file join $model boundary_bench.sv] [file join $model column_fixture.sv] \
    [file join $model column_model.sv] [file join $model column_sources.sv]
set good [::synthetic::write [file join $folder good.txt]]

# Run the model on a parameter file, returning its status and first fatal line
proc run_model {path} {
    global folder
    set status 0
    set here [pwd]
    cd $folder
    try {
        set output [exec vvp -n [file join $folder boundary.vvp] +parameters=$path +trim=32 \
                        +noise=0 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    set message ""
    regexp -line {FATAL: [^:]+:\d+: (.*)$} $output -> message
    puts "  [file tail $path]: status $status $message"
    return [list [expr {$status != 0}] $message]
}

# Write a copy of the good file with one change
proc variant {name from to} {
    global folder good
    set channel [open $good r]
    set text [read $channel]
    close $channel
    set changed [regsub -line $from $text $to text]
    if {!$changed} {
        error "$name: pattern $from not found"
    }
    return [write_text [file join $folder $name.txt] $text]
}

test inputs-1.good {a good file runs} -body {
    run_model $good
} -result {0 {}}

test inputs-1.missing {a missing file stops the model} -body {
    lindex [run_model [file join $folder absent.txt]] 0
} -result 1

test inputs-1.empty {an empty file stops the model} -body {
    run_model [write_text [file join $folder empty.txt] ""]
} -match glob -result {1 {*empty*}}

test inputs-1.garbled {a garbled value stops the model} -body {
    run_model [variant garbled {^decision_mv .*$} {decision_mv 12.O}]
} -match glob -result {1 {*decision_mv value '12.O' is not a number*}}

test inputs-1.count {a pedestal line with 31 values stops the model} -body {
    run_model [variant count {^(pedestal_mv) \S+ (.*)$} {\1 \2}]
} -match glob -result {1 {*pedestal_mv has 31 values, expected 32*}}

test inputs-1.fine_count {a fine line one value short stops the model} -body {
    run_model [variant fine_count {^(fine_mv 17) \S+ (.*)$} {\1 \2}]
} -match glob -result {1 {*fine_mv code 17 has 10 values, expected 11*}}

test inputs-1.ascending {a residue grid out of order stops the model} -body {
    run_model [variant ascending {^residue_mv -16 -8 0 8} {residue_mv -16 0 -8 8}]
} -match glob -result {1 {*residue_mv is not ascending*}}

test inputs-1.missing_name {a missing name stops the model} -body {
    run_model [variant missing_name {^ktc_uv .*$} {# ktc_uv left out}]
} -match glob -result {1 {*ktc_uv is missing*}}

test inputs-1.missing_code {a missing fine code stops the model} -body {
    run_model [variant missing_code {^fine_mv 63 .*$} {}]
} -match glob -result {1 {*code 63 is missing*}}

test inputs-1.range {a value out of its range stops the model} -body {
    run_model [variant range {^offset_mv .*$} {offset_mv 80}]
} -match glob -result {1 {*offset_mv value 80 lies outside*}}

test inputs-1.unknown {an unknown name stops the model} -body {
    run_model [variant unknown {^corner .*$} {corner synthetic
gain_mv 3}]
} -match glob -result {1 {*unknown name 'gain_mv'*}}

test inputs-2.driver {the driver fails on a missing file and on a run folder among the sources} -body {
    set missing [calibrate [list --parameters [file join $folder absent.txt] --level 964 \
                                --seed 1 --noise off --run [file join $folder driver]]]
    set inside [calibrate [list --parameters $good --level 964 --seed 1 --noise off \
                               --run [file join $project_root model run]]]
    list [dict get $missing status] [dict get $inside status]
} -result {1 1}

cleanupTests
