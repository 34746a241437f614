# Trim DAC extraction, merged

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build layout trim_dac_extract]
set output [file join $root build layout trim_dac_merged.spice]
file delete -force $work $output
file mkdir $work

# Inner nets and a point on each one's Metal3 trunk between two vias, in um.
# The layout labels only its ports, and the column's oxide probes name these
# nets.
set inner_labels {
    unit_gate 1.0 2.25
    fold 165.8 1.55
    diode_source 167.4 2.95
    group0 168.2 3.65
    group1 169.0 4.35
    group2 169.8 5.05
    group3 170.6 5.75
    group4 171.4 6.45
    group5 172.2 7.15
}

proc fail {message} {
    puts stderr "trim_dac extract: $message"
    exit 1
}

# Read a SPICE number with its scale suffix
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.e]+?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number suffix]} {
        fail "cannot read the value $text"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Take the port order from the schematic
set handle [open [file join $root analog trim_dac.spice]]
set schematic [read $handle]
close $handle
if {![regexp -line {^\.subckt\s+trim_dac\s+(.*)$} $schematic -> ports]} {
    fail "no .subckt trim_dac line in the schematic"
}
set ports [regexp -all -inline {\S+} $ports]

# Read and flatten the layout
drc off
gds read [file join $root build layout trim_dac.gds]
load trim_dac
select top cell
flatten trim_dac_flat
load trim_dac_flat

# Name the inner nets
foreach {net x y} $inner_labels {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c m3
}

# Extract with capacitance and merge parallel devices
cd $work
extract do local
extract all
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -o [file join $work trim_dac_flat.spice]
cd $root

# Rewrite each merged device. Magic writes a group as one unit with M=k, and
# the kit draws an m-copy device's width and length mismatch once at one
# unit's size, so each group becomes one device of k fingers whose width and
# junctions are the group's sum.
set handle [open [file join $work trim_dac_flat.spice]]
set lines [split [read $handle] \n]
close $handle
set body {}
set devices 0
set nets {}
set capacitors {}
foreach line $lines {
    switch -regexp -- $line {
        {^\s*$} - {^\*} continue
        {^C} {
            lassign [regexp -all -inline {\S+} $line] name first second value
            if {$value eq "" || [string match *#* "$first $second"]} { fail "cannot read the capacitor: $line" }
            lappend capacitors [list {*}[lsort [list $first $second]] $value]
            continue
        }
        {^X} {}
        default { fail "cannot read the line: $line" }
    }
    set words [regexp -all -inline {\S+} $line]
    if {![regexp {^sg13_(hv|lv)_(nmos|pmos)$} [lindex $words 5]]} { fail "[lindex $words 0] is no MOS device" }
    set fingers 1
    set parameters {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        if {$key eq "M"} {
            set fingers $value
        } else {
            dict set parameters $key $value
        }
    }
    if {![string is integer -strict $fingers]} {
        fail "[lindex $words 0] merges unequal widths (M=$fingers)"
    }
    if {$fingers > 1} {
        if {[dict exists $parameters ng]} { fail "[lindex $words 0] merges devices that have fingers already" }
        foreach key {w ad as pd ps} {
            dict set parameters $key [format %.6g [expr {$fingers * [spice_value [dict get $parameters $key]]}]]
        }
        dict set parameters ng $fingers
    }

    # Drop the kit's schematic estimates of overlap and fringe, which the
    # extraction now gives, since Magic leaves pre_layout at its default of 1
    dict set parameters pre_layout 0
    foreach net [lrange $words 1 4] {
        if {[string match *#* $net]} { fail "[lindex $words 0] has the unnamed net $net" }
        dict set nets $net 1
    }
    set text [lrange $words 0 5]
    dict for {key value} $parameters { lappend text $key=$value }
    lappend body [join $text]
    incr devices
}

# Check that every port and inner net reached a device. nbias is a lone pin
# with no use inside, so it is left out.
set names $ports
foreach {net x y} $inner_labels { lappend names $net }
foreach net $names {
    if {$net ne "nbias" && ![dict exists $nets $net]} { fail "no device on $net" }
}

# Write the capacitors in the order of their nets. Magic lists them in an
# order that changes from run to run, and ngspice's results then differ in
# their last digits, enough to flip a marginal operating point.
set index 0
foreach capacitor [lsort -index 1 [lsort -index 0 $capacitors]] {
    lappend body "C$index [join $capacitor]"
    incr index
}

# Write the netlist
set handle [open $output.partial w]
puts $handle "* trim_dac, extracted by Magic with parallel devices merged"
puts $handle ".subckt trim_dac $ports"
puts $handle [join $body \n]
puts $handle ".ends trim_dac"
close $handle
file rename -force $output.partial $output
puts "trim_dac extract: $devices devices, written to build/layout/trim_dac_merged.spice"
quit -noprompt
