# ngspice wrdata tables

namespace eval ::measure::wrdata {
    variable tables
    variable next_handle 0
}

# Strip v() and case from a vector name
proc ::measure::wrdata::normalise {name} {
    set name [string tolower $name]
    if {[regexp {^v\((.+)\)$} $name -> inner]} {
        set name $inner
    }
    return $name
}

# Open a table and read its header
# The first column is the scale: time, which must never go backwards, or a
# dc sweep's v-sweep, which restarts at each step of an outer source.
proc ::measure::wrdata::open_table {path {scale time}} {
    variable tables
    variable next_handle
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    fconfigure $channel -translation lf -buffersize 1048576
    set line_number 0
    set header ""
    while {[gets $channel header] >= 0} {
        incr line_number
        if {[string trim $header] ne ""} break
    }
    try {
        if {[string trim $header] eq ""} {
            error "$path: no header line"
        }
        if {![string is list $header]} {
            error "$path:$line_number: header does not parse"
        }
        set names {}
        foreach name $header {
            set name [normalise $name]
            if {[string is double -strict $name]} {
                error "$path:$line_number: header holds a number ($name), so wr_vecnames was not set"
            }
            if {$name in $names} {
                error "$path:$line_number: column $name appears twice"
            }
            lappend names $name
        }
        if {[lindex $names 0] ne $scale} {
            error "$path:$line_number: first column is [lindex $names 0], not $scale"
        }
    } on error {message options} {
        close $channel
        return -options $options $message
    }
    set handle wrdata[incr next_handle]
    array set tables [list \
        $handle,path $path $handle,channel $channel $handle,names $names \
        $handle,width [llength $names] $handle,line $line_number \
        $handle,rows 0 $handle,last_time -Inf $handle,ordered [expr {$scale eq "time"}]]
    return $handle
}

proc ::measure::wrdata::names {handle} {
    variable tables
    return $tables($handle,names)
}

proc ::measure::wrdata::rows {handle} {
    variable tables
    return $tables($handle,rows)
}

proc ::measure::wrdata::path {handle} {
    variable tables
    return $tables($handle,path)
}

# Column position by name
proc ::measure::wrdata::column_index {handle name} {
    variable tables
    set index [lsearch -exact $tables($handle,names) [normalise $name]]
    if {$index < 0} {
        error "$tables($handle,path): column $name missing"
    }
    return $index
}

# Read, check and return the next row
# Returns 0 at the end of the file. Every field of every row is checked,
# because a garbled field in a column that is not read must still fail.
proc ::measure::wrdata::next_row {handle rowName} {
    variable tables
    upvar 1 $rowName row
    set channel $tables($handle,channel)
    while {[gets $channel line] >= 0} {
        incr tables($handle,line)
        if {[catch {llength $line} count] || $count != $tables($handle,width)} {
            if {[string trim $line] eq ""} continue
            set where "$tables($handle,path):$tables($handle,line)"
            if {[string is list $line]} {
                error "$where: $count fields, header has $tables($handle,width)"
            }
            error "$where: line does not parse"
        }
        if {[catch {::tcl::mathop::+ {*}$line} sum] || $sum != $sum || abs($sum) > 1e300} {
            error "$tables($handle,path):$tables($handle,line): line does not parse as numbers"
        }
        set time [lindex $line 0]
        if {$tables($handle,ordered) && $time < $tables($handle,last_time)} {
            error "$tables($handle,path):$tables($handle,line): time goes backwards"
        }
        set tables($handle,last_time) $time
        incr tables($handle,rows)
        set row $line
        return 1
    }
    return 0
}

proc ::measure::wrdata::close_table {handle} {
    variable tables
    catch {close $tables($handle,channel)}
    array unset tables $handle,*
}

# Read whole columns into a dict of lists
proc ::measure::wrdata::read_columns {path names {scale time}} {
    set handle [open_table $path $scale]
    try {
        set indices {}
        foreach name $names {
            lappend indices [column_index $handle $name]
        }
        set columns [dict create]
        foreach name $names {
            dict set columns $name {}
        }
        while {[next_row $handle row]} {
            foreach name $names index $indices {
                dict lappend columns $name [lindex $row $index]
            }
        }
        if {[rows $handle] == 0} {
            error "$path: no data rows"
        }
    } finally {
        close_table $handle
    }
    return $columns
}
