# Event nodes printed by ngspice's eprint

namespace eval ::measure::events {}

# Read an eprint table
# Returns a dict: names, the nodes in their order, and rows, each a time
# followed by one level a node (0, 1, or U for an unknown or undriven value).
proc ::measure::events::read_table {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Find the node names
    set index [lsearch -exact $lines "**** Results Data ****"]
    if {$index < 0} {
        error "$path: no results section"
    }
    incr index
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} {
        incr index
    }
    if {[string trim [lindex $lines $index]] ne "Time or Step"} {
        error "$path: no time heading in the results section"
    }
    incr index
    set names {}
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] ne ""} {
        lappend names [string tolower [string trim [lindex $lines $index]]]
        incr index
    }
    if {[llength $names] == 0} {
        error "$path: no node names"
    }
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} {
        incr index
    }

    # Read the rows up to the next blank line or section
    set rows {}
    set last -Inf
    for {} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {$line eq "" || [string match {\*\*\*\**} $line]} {
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names] + 1} {
            error "$path:[expr {$index + 1}]: [llength $fields] fields, expected [expr {[llength $names] + 1}]"
        }
        set time [lindex $fields 0]
        if {![string is double -strict $time] || $time < $last} {
            error "$path:[expr {$index + 1}]: time '$time' is not a number after $last"
        }
        set last $time
        set row [list $time]
        foreach field [lrange $fields 1 end] {
            if {![regexp {^([01UX])([srzu])$} $field -> level]} {
                error "$path:[expr {$index + 1}]: level '$field' does not parse"
            }
            lappend row [expr {$level eq "X" ? "U" : $level}]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return [dict create names $names rows $rows]
}

# Column of a node in the rows, counting the time as column 0
proc ::measure::events::column {table node} {
    set index [lsearch -exact [dict get $table names] [string tolower $node]]
    if {$index < 0} {
        error "node $node not printed"
    }
    return [expr {$index + 1}]
}

# Value of a bus in one row, from its bit nodes given least significant first
proc ::measure::events::bus {table row nodes} {
    set value 0
    set weight 1
    foreach node $nodes {
        set level [lindex $row [column $table $node]]
        if {$level eq "U"} {
            error [format "%s unknown at %.9g s" $node [lindex $row 0]]
        }
        incr value [expr {$level * $weight}]
        set weight [expr {$weight * 2}]
    }
    return $value
}

# Rising edges of a strobe node
# Returns one dict an edge: time, each bus of after (a dict from name to bit
# nodes) in the row of the edge, and each bus of before in the row before it,
# which holds the value that the bus had while the strobe was low.
proc ::measure::events::strobes {table strobe after before} {
    set index [column $table $strobe]
    set result {}
    set previous {}
    foreach row [dict get $table rows] {
        set level [lindex $row $index]
        if {$previous ne "" && $level eq "1" && [lindex $previous $index] eq "0"} {
            set entry [dict create time [lindex $row 0]]
            dict for {name nodes} $after {
                dict set entry $name [bus $table $row $nodes]
            }
            dict for {name nodes} $before {
                dict set entry $name [bus $table $previous $nodes]
            }
            lappend result $entry
        }
        set previous $row
    }
    return $result
}

# Level of a node in the last row
proc ::measure::events::final {table node} {
    set level [lindex [dict get $table rows] end [column $table $node]]
    if {$level eq "U"} {
        error "$node unknown at the end"
    }
    return $level
}
