# Flow figure tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root measure flow.tcl]

# Router logs and reports
proc router_log {args} {
    set text "\[INFO DRT-0195\] Start 0th optimization iteration.\n"
    foreach count $args {
        append text "    Completing 100% with $count violations.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    return $text
}

proc router_record {type layer} {
    return "violation type: $type\n\tsrcs: net:cds\[6\] net:VDD\n\tbbox = (240.5600, 53.0200) - (240.5600, 53.1800) on Layer $layer\n"
}

# Nets as {kind boxes} items
proc wire {layer xlo ylo xhi yhi} {
    return [list wire [list [list $layer $xlo $ylo $xhi $yhi]]]
}

proc term {layer xlo ylo xhi yhi} {
    return [list term [list [list $layer $xlo $ylo $xhi $yhi]]]
}

proc via {x y} {
    return [list wire [list [list Metal1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]] \
                           [list Metal2 [expr {$x - 100}] [expr {$y - 150}] [expr {$x + 100}] [expr {$y + 150}]]]]
}

# Two Metal1 pins joined by vias and a Metal2 run from 1000 to 9000
set joined [list [term Metal1 800 -200 1200 200] [via 1000 0] [wire Metal2 900 -100 9100 100] \
                [via 9000 0] [term Metal1 8800 -200 9200 200]]

test flow-1.1 {a figure is read from its line} -body {
    ::measure::flow::figure "timing: done\nsetup_slack_ns = -0.2015\nhold_slack_ns = 0.1072\n" setup_slack_ns
} -result -0.2015

test flow-1.2 {a figure of another name is not taken} -body {
    ::measure::flow::figure "setup_slack_fast_ns = 2.3\nsetup_slack_ns = 0.48\n" setup_slack_ns
} -result 0.48

test flow-1.3 {the worst slack is the least, in either order} -body {
    list [::measure::flow::worst {slow 0.4795 fast 0.1072}] [::measure::flow::worst {slow 0.1072 fast 0.4795}]
} -result {0.1072 0.1072}

test flow-1.4 {a negative slack is the worst, in either order} -body {
    list [::measure::flow::worst {slow -0.2 fast 0.3}] [::measure::flow::worst {slow 0.3 fast -0.2}]
} -result {-0.2 -0.2}

test flow-2.1 {the router's last count is final} -body {
    ::measure::flow::router_violations [router_log 329 99 0] ""
} -result 0

test flow-2.2 {violations left in the report are counted} -body {
    ::measure::flow::router_violations [router_log 40 2] [router_record "Metal Spacing" Metal3][router_record Short Metal2]
} -result 2

test flow-3.1 {two pins joined through vias and Metal2} -body {
    ::measure::flow::open_nets [dict create joined $joined]
} -result {}

test flow-3.2 {the same net with its items in reverse order} -body {
    ::measure::flow::open_nets [dict create joined [lreverse $joined]]
} -result {}

test flow-3.3 {a gap of one unit in the Metal2 run opens the net} -body {
    set cut [lreplace $joined 2 2 [wire Metal2 900 -100 5000 100] [wire Metal2 5001 -100 9100 100]]
    ::measure::flow::open_nets [dict create cut $cut]
} -result cut

test flow-3.4 {runs that touch end to end are joined} -body {
    set touching [lreplace $joined 2 2 [wire Metal2 900 -100 5000 100] [wire Metal2 5000 -100 9100 100]]
    ::measure::flow::open_nets [dict create touching $touching]
} -result {}

test flow-3.5 {a run on another layer does not join} -body {
    set crossed [lreplace $joined 2 2 [wire Metal3 900 -100 9100 100]]
    ::measure::flow::open_nets [dict create crossed $crossed]
} -result crossed

test flow-3.6 {a pin away from its via is open} -body {
    set moved [lreplace $joined end end [term Metal1 9400 -200 9800 200]]
    ::measure::flow::open_nets [dict create moved $moved]
} -result moved

test flow-3.7 {two pins without wires are open, one pin alone is not} -body {
    ::measure::flow::open_nets [dict create bare [list [term Metal1 0 0 100 100] [term Metal1 500 0 600 100]] \
                                    single [list [term Metal1 0 0 100 100]] \
                                    joined $joined]
} -result bare

test flow-3.8 {a floating piece of wire does not open a net} -body {
    ::measure::flow::open_nets [dict create joined [linsert $joined 2 [wire Metal4 0 5000 900 5100]]]
} -result {}

test flow-3.9 {open nets are listed in order} -body {
    set cut [lreplace $joined 2 2 [wire Metal2 900 -100 5000 100]]
    ::measure::flow::open_nets [dict create zeta $cut alpha $cut mid $joined]
} -result {alpha zeta}

test flow-4.1 {a missing figure fails} -body {
    ::measure::flow::figure "hold_slack_ns = 0.1\n" setup_slack_ns
} -returnCodes error -result {no setup_slack_ns in the output}

test flow-4.2 {a figure given twice fails} -body {
    ::measure::flow::figure "setup_slack_ns = 0.1\nsetup_slack_ns = 0.2\n" setup_slack_ns
} -returnCodes error -result {setup_slack_ns is given 2 times}

test flow-4.3 {a garbled figure fails} -body {
    ::measure::flow::figure "setup_slack_ns = 0.1ns\n" setup_slack_ns
} -returnCodes error -result {setup_slack_ns is not a number: 0.1ns}

test flow-4.4 {a figure that is not a number fails} -body {
    ::measure::flow::figure "setup_slack_ns = nan\n" setup_slack_ns
} -returnCodes error -result {setup_slack_ns is not a number: nan}

test flow-4.5 {the worst of nothing fails} -body {
    ::measure::flow::worst {}
} -returnCodes error -result {no values to take the worst of}

test flow-4.6 {the worst of a garbled slack fails} -body {
    ::measure::flow::worst {slow 0.4 fast -}
} -returnCodes error -result {fast is not a number: -}

test flow-4.7 {a router log without a count fails} -body {
    ::measure::flow::router_violations "\[INFO DRT-0195\] Start 0th optimization iteration.\n" ""
} -returnCodes error -result {the router's log gives no count of violations}

test flow-4.8 {a report that disagrees with the log fails} -body {
    ::measure::flow::router_violations [router_log 5 0] [router_record Short Metal2]
} -returnCodes error -result {the router's log gives 0 violations and its report 1}

test flow-4.9 {a report cut inside a record fails} -body {
    ::measure::flow::router_violations [router_log 1] "violation type: Metal Spacing\n\tsrcs: net:cds\[6\] net:VDD\n"
} -returnCodes error -result {the router's report ends inside a record}

test flow-4.10 {a garbled report line fails} -body {
    ::measure::flow::router_violations [router_log 1] "  violation: Short\n"
} -returnCodes error -match glob -result {the router's report has no violation type where one is due:*}

test flow-4.11 {a box without its layer fails} -body {
    ::measure::flow::open_nets [dict create broken [list [term Metal1 0 0 100 100] {wire {{0 0 100 100}}}]]
} -returnCodes error -result {broken: item 1 has a box that is not {layer xlo ylo xhi yhi}: 0 0 100 100}

test flow-4.12 {an item of unknown kind fails} -body {
    ::measure::flow::open_nets [dict create broken [list [term Metal1 0 0 100 100] {pin {{Metal1 0 0 100 100}}}]]
} -returnCodes error -result {broken: item 1 is of unknown kind pin}

test flow-4.13 {an inverted box fails} -body {
    ::measure::flow::open_nets [dict create broken [list [term Metal1 0 0 100 100] [wire Metal1 100 0 0 100]]]
} -returnCodes error -result {broken: item 1 has an inverted box: Metal1 100 0 0 100}

cleanupTests
