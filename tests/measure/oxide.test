# Oxide probe generator tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder oxide]
set case [file join $project_root tests cases oxide_two_levels]
set generator [file join $project_root scripts oxide_probes.tcl]

# Run the generator and return its status and output file
proc generate {args} {
    global generator
    set status 0
    try {
        exec [info nameofexecutable] $generator {*}$args 2>@1
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return $status
}

test oxide-1.1 {thick-oxide devices of both levels, with their nets mapped} -body {
    set output [file join $folder probes.inc]
    generate $output [file join $case bench.sp] xtop [file join $case blocks.spice]
    set text [read_text $output]
    list [regexp -all {let stress} $text] \
        [regexp -all {\.save} $text] \
        [string match {*v(input) - v(xtop.xi1.*} $text] \
        [string match {*vecmax(abs(v(input) - v(supply)))*} $text] \
        [string match {*lv_pmos*} $text]
} -result {6 3 0 1 0}

test oxide-1.2 {a gate on a port is probed by the net it is wired to} -body {
    set text [read_text [file join $folder probes.inc]]
    list [string match {*vecmax(abs(v(input) - v(output)))*} $text] \
        [string match {*vecmax(abs(v(input)))*} $text]
} -result {1 1}

test oxide-1.3 {without saving, no .save line is written} -body {
    set output [file join $folder nosave.inc]
    generate --no-save $output [file join $case bench.sp] xtop [file join $case blocks.spice]
    regexp -all {\.save} [read_text $output]
} -result 0

test oxide-2.1 {a missing subcircuit fails} -body {
    generate [file join $folder broken.inc] [file join $case bench.sp] xtop [file join $case broken.spice]
} -result 1

test oxide-2.2 {a missing instance fails} -body {
    generate [file join $folder absent.inc] [file join $case bench.sp] xnone [file join $case blocks.spice]
} -result 1

test oxide-2.3 {a missing netlist fails} -body {
    generate [file join $folder gone.inc] [file join $case bench.sp] xtop [file join $case nowhere.spice]
} -result 1

file delete -force $folder
cleanupTests
