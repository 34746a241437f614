# Flow figures

namespace eval ::measure::flow {}

# Read one "NAME = VALUE" line from a tool's output
proc ::measure::flow::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no $name in the output"
    }
    if {[llength $values] > 1} {
        error "$name is given [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [string tolower [string trimleft $value +-]] in {nan inf infinity}} {
        error "$name is not a number: $value"
    }
    return $value
}

# Least of a dict of values, such as the slack at each corner
proc ::measure::flow::worst {values} {
    if {[dict size $values] == 0} {
        error "no values to take the worst of"
    }
    set least ""
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

# Violations left by the detailed router
# The log gives the count after each iteration, the last one being final,
# and the report has one record of three lines for each violation. Both
# must agree.
proc ::measure::flow::router_violations {log report} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)} $log]
    if {[llength $counts] == 0} {
        error "the router's log gives no count of violations"
    }
    set logged [lindex $counts end]

    set records 0
    set expect type
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} continue
        switch -- $expect {
            type {
                if {![regexp {^\s*violation type:\s*\S} $line]} {
                    error "the router's report has no violation type where one is due: $line"
                }
                set expect sources
            }
            sources {
                if {![regexp {^\s*srcs:} $line]} {
                    error "the router's report has no sources after a violation type: $line"
                }
                set expect box
            }
            box {
                if {![regexp {^\s*bbox = \(.*\) - \(.*\) on Layer \S+} $line]} {
                    error "the router's report has no box after a violation's sources: $line"
                }
                incr records
                set expect type
            }
        }
    }
    if {$expect ne "type"} {
        error "the router's report ends inside a record"
    }
    if {$records != $logged} {
        error "the router's log gives $logged violations and its report $records"
    }
    return $logged
}

# Nets whose terminals are not all joined by their wires
# nets is a dict from net name to items. Each item is {kind boxes}, where
# kind is term or wire and every box is {layer xlo ylo xhi yhi}. Items join
# where two boxes on one layer overlap or touch, and a via joins its layers
# by being one item. Wire pieces that reach no terminal are not counted.
proc ::measure::flow::open_nets {nets} {
    set open {}
    dict for {net items} $nets {
        # Check the items
        set count [llength $items]
        set terms {}
        for {set index 0} {$index < $count} {incr index} {
            set item [lindex $items $index]
            if {[llength $item] != 2} {
                error "$net: item $index is not {kind boxes}"
            }
            lassign $item kind boxes
            if {$kind ni {term wire}} {
                error "$net: item $index is of unknown kind $kind"
            }
            if {[llength $boxes] == 0} {
                error "$net: item $index has no boxes"
            }
            foreach box $boxes {
                if {[llength $box] != 5} {
                    error "$net: item $index has a box that is not {layer xlo ylo xhi yhi}: $box"
                }
                lassign $box layer xlo ylo xhi yhi
                foreach value [list $xlo $ylo $xhi $yhi] {
                    if {![string is integer -strict $value]} {
                        error "$net: item $index has a coordinate that is not a whole number: $box"
                    }
                }
                if {$xhi < $xlo || $yhi < $ylo} {
                    error "$net: item $index has an inverted box: $box"
                }
            }
            if {$kind eq "term"} {
                lappend terms $index
            }
            set parent($index) $index
        }
        if {[llength $terms] < 2} {
            array unset parent
            continue
        }

        # Join touching items
        for {set first 0} {$first < $count} {incr first} {
            set first_boxes [lindex $items $first 1]
            for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
                if {[boxes_touch $first_boxes [lindex $items $second 1]]} {
                    set root_first [root parent $first]
                    set root_second [root parent $second]
                    if {$root_first != $root_second} {
                        set parent($root_second) $root_first
                    }
                }
            }
        }

        # Compare the terminals' groups
        set group [root parent [lindex $terms 0]]
        foreach term [lrange $terms 1 end] {
            if {[root parent $term] != $group} {
                lappend open $net
                break
            }
        }
        array unset parent
    }
    return [lsort $open]
}

proc ::measure::flow::root {parent_name index} {
    upvar 1 $parent_name parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

proc ::measure::flow::boxes_touch {first second} {
    foreach a $first {
        lassign $a layer axlo aylo axhi ayhi
        foreach b $second {
            lassign $b other bxlo bylo bxhi byhi
            if {$layer eq $other && $axlo <= $bxhi && $bxlo <= $axhi && $aylo <= $byhi && $bylo <= $ayhi} {
                return 1
            }
        }
    }
    return 0
}
