# Trim DAC layout

set root [file normalize [file join [file dirname [info script]] ..]]

# Unit array, top row first. Digits are the trim bit of the unit's group
# (bit k switches 2^k units) and D is the dummy. Every group is point
# symmetric about the centre, so each group's centroid lies there.
set array_table {
    5 4 5 4 4 5 4 5
    4 5 5 5 5 5 5 4
    5 5 2 3 3 2 5 5
    4 5 3 0 1 3 5 4
    4 5 3 1 D 3 5 4
    5 5 2 3 3 2 5 5
    4 5 5 5 5 5 5 4
    5 4 5 4 4 5 4 5
}

# Switch rows, bottom band first, as gate net and device count
set switch_table {
    {{vddl 16}}
    {{vddl 16}}
    {{vddl 16}}
    {{vddl 16}}
    {{t5 16}}
    {{t5 16}}
    {{t4 16}}
    {{t0 1} {t1 2} {t2 4} {t3 8}}
}

# Routing channel under each band, bottom track first
set channel_nets {vss fold unit_gate diode_source group0 group1 group2 group3 group4 group5}
set mirror_nets {vdda unit_gate fold tail_fine}

# Pitches and places in um
set band_height 9.3
set track_pitch 0.7
set device_rise 7.8
set tap_rise 0.9
set unit_pitch 10.0
set switch_pitch 1.4
set mirror_pitch 5.0
set diode_left 3.0
set array_left 83.0
set switch_left 174.0
set channel_right 196.5
set trunk_left 165.0
set trunk_pitch 0.8
set gate_trunk_x 1.0
set mirror_left 90.0
set mirror_base -14.47
set mirror_rise 7.97

# Device kinds: generator, parameters, drain and source strip offset,
# strip top, gate track bottom and top
set kinds {
    unit   {sg13_hv_nmos {w 0.5 l 8} 4.19 0.0 0.23 0.52}
    dummy  {sg13_hv_nmos {w 0.5 l 8 viagate 0} 4.19 0.0 0.23 0.52}
    switch {sg13_lv_nmos {w 0.3 l 0.13} 0.255 -0.1 0.13 0.42}
    mirror {sg13_hv_pmos {w 8 l 2} 1.19 -3.9 3.98 4.27}
}

# Drawing helpers
proc number {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [number $x1] [number $y1] [number $x2] [number $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 beside Via2, joined on Metal2
proc stack {x y} {
    via1 [expr {$x - 0.45}] $y
    rect m2 [expr {$x - 0.6}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    via2 $x $y
}

proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc trunk {x y1 y2} {
    rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.105}] [expr {$x + 0.15}] [expr {$y2 + 0.105}]
}

proc pin {layer name x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Tap strip of diffusion, contact and metal along x at height y
proc tap_strip {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

proc band_base {band} {
    return [expr {$band * $::band_height}]
}

proc channel_y {band net} {
    set index [lsearch -exact $::channel_nets $net]
    return [expr {[band_base $band] + 0.5 + $index * $::track_pitch}]
}

proc mirror_y {net} {
    set index [lsearch -exact $::mirror_nets $net]
    return [expr {$::mirror_base + 0.5 + $index * $::track_pitch}]
}

# Place one device with its origin at x, y and drop its drain and source
# strips to their tracks
proc place {kind x y drain_y source_y} {
    global cells kinds
    lassign [dict get $kinds $kind] generator parameters offset strip_top
    getcell [dict get $cells $kind] child 0 0 parent [number $x] [number $y]
    foreach side {-1 1} track_y [list $drain_y $source_y] {
        set strip_x [expr {$x + $side * $offset}]
        rect m1 [expr {$strip_x - 0.13}] [expr {$track_y - 0.105}] \
            [expr {$strip_x + 0.13}] [expr {$y + $strip_top}]
        via1 $strip_x $track_y
    }
}

proc gate_track {kind x1 x2 y} {
    lassign [dict get $::kinds $kind] generator parameters offset strip_top bottom top
    rect m2 $x1 [expr {$y + $bottom}] $x2 [expr {$y + $top}]
}

# Generate the device cells
load trim_dac
set cells {}
foreach {kind spec} $kinds {
    lassign $spec generator parameters
    set common {nf 1 m 1 guard 0 botc 0 viasrc 0 viadrn 0 doports 0}
    dict set cells $kind [magic::gencell_makecell sg13g2::$generator {*}$common {*}$parameters]
}
load trim_dac
puts "trim_dac: device cells [dict values $cells]"

# Unit array and diode bands
set rows [expr {[llength $array_table] / 8}]
for {set band 0} {$band < $rows} {incr band} {
    set y [expr {[band_base $band] + $device_rise}]
    set tap_y [expr {$y + $tap_rise}]
    set right [expr {$array_left + 8 * $unit_pitch}]

    # Lay the tracks and the tap metal
    foreach net $channel_nets {
        track [expr {$gate_trunk_x - 0.5}] $channel_right [channel_y $band $net]
    }
    gate_track unit [expr {$gate_trunk_x - 0.15}] $right $y
    rect m1 [expr {$gate_trunk_x - 0.5}] [expr {$tap_y - 0.13}] $channel_right [expr {$tap_y + 0.13}]

    # Draw the substrate ties
    tap_strip hvpsd hvpsc $diode_left $right $tap_y
    tap_strip psd psc $switch_left $channel_right $tap_y
    stack $trunk_left $tap_y

    # Tie the tracks to their trunks
    via2 $gate_trunk_x [expr {$y + 0.375}]
    via2 $gate_trunk_x [channel_y $band unit_gate]
    foreach net $channel_nets {
        if {$net eq "unit_gate"} continue
        via2 [expr {$trunk_left + $trunk_pitch * [lsearch -exact $channel_nets $net]}] \
            [channel_y $band $net]
    }

    # Draw the diode's units
    for {set column 0} {$column < 8} {incr column} {
        set x [expr {$diode_left + $unit_pitch * ($column + 0.5)}]
        place unit $x $y [channel_y $band unit_gate] [channel_y $band diode_source]
    }

    # Draw the array's units from the table
    set first [expr {($rows - 1 - $band) * 8}]
    foreach entry [lrange $array_table $first [expr {$first + 7}]] column {0 1 2 3 4 5 6 7} {
        set x [expr {$array_left + $unit_pitch * ($column + 0.5)}]
        if {$entry eq "D"} {
            place dummy $x $y [channel_y $band vss] [channel_y $band vss]
            rect m1 [expr {$x - 0.5}] [expr {$y + 0.4}] [expr {$x + 0.5}] [expr {$y + $tap_rise}]
        } else {
            place unit $x $y [channel_y $band fold] [channel_y $band group$entry]
        }
    }
}

# Switch bands
set top_edge [band_base $rows]
set gate_trunks {t4 198.0 t5 198.8 vddl 199.6}
set gate_spans {}
for {set band 0} {$band < $rows} {incr band} {
    set y [expr {[band_base $band] + $device_rise}]
    set column 0
    foreach group [lindex $switch_table $band] {
        lassign $group gate count
        set drain [expr {$gate eq "vddl" ? "diode_source" : "group[string index $gate 1]"}]
        set start [expr {$switch_left + $switch_pitch * ($column + 0.5)}]
        for {set unit 0} {$unit < $count} {incr unit} {
            set x [expr {$switch_left + $switch_pitch * ($column + 0.5)}]
            place switch $x $y [channel_y $band $drain] [channel_y $band vss]
            incr column
        }
        set end [expr {$x + 0.3}]
        set gate_y [expr {$y + 0.275}]

        # Take the gate to its trunk, or up to the top edge
        if {[dict exists $gate_trunks $gate]} {
            set trunk_x [dict get $gate_trunks $gate]
            gate_track switch [expr {$start - 0.3}] [expr {$trunk_x + 0.15}] $y
            via2 $trunk_x $gate_y
            dict lappend gate_spans $gate $gate_y
        } else {
            gate_track switch [expr {$start - 0.3}] $end $y
            set middle [expr {($start + $x) / 2.0}]
            via2 $middle $gate_y
            trunk $middle $gate_y [expr {$top_edge - 0.105}]
            pin m3 $gate [expr {$middle - 0.15}] [expr {$top_edge - 0.6}] \
                [expr {$middle + 0.15}] $top_edge
        }
    }
}

# Channel trunks
set bottom [channel_y 0 vss]
set top [expr {[band_base [expr {$rows - 1}]] + $device_rise + $tap_rise}]
foreach net $channel_nets {
    if {$net eq "unit_gate"} continue
    set x [expr {$trunk_left + $trunk_pitch * [lsearch -exact $channel_nets $net]}]
    trunk $x [expr {$net eq "fold" ? [mirror_y fold] : $bottom}] $top
}
trunk $gate_trunk_x [mirror_y unit_gate] [expr {$top - $tap_rise + 0.375}]
pin m3 vss [expr {$trunk_left - 0.15}] $top [expr {$trunk_left + 0.15}] [expr {$top + 0.6}]

# Switch gate trunks
dict for {gate spans} $gate_spans {
    set x [dict get $gate_trunks $gate]
    trunk $x [tcl::mathfunc::min {*}$spans] [expr {$top_edge - 0.105}]
    pin m3 $gate [expr {$x - 0.15}] [expr {$top_edge - 0.6}] [expr {$x + 0.15}] $top_edge
}

# Mirror and fixed PMOS row: name, drain, gate
set mirror_table {
    feed unit_gate pbias
    fixed1 tail_fine pbias
    fixed2 tail_fine pbias
    fixed3 tail_fine pbias
    fold_out1 tail_fine fold
    fold_diode fold fold
    fold_out2 tail_fine fold
}
set y [expr {$mirror_base + $mirror_rise}]
set index 0
foreach {name drain gate} $mirror_table {
    set x [expr {$mirror_left + $mirror_pitch * $index}]
    place mirror $x $y [mirror_y $drain] [mirror_y vdda]
    incr index
}
set last [expr {$mirror_left + $mirror_pitch * ($index - 1)}]

# Join the PMOS gates in two groups
set fold_left [expr {$mirror_left + $mirror_pitch * 4 - 1.0}]
gate_track mirror [expr {$mirror_left - 1.0}] [expr {$fold_left - 3.0}] $y
pin m2 pbias [expr {$mirror_left - 1.0}] [expr {$y + 3.98}] [expr {$mirror_left}] [expr {$y + 4.27}]
gate_track mirror $fold_left [expr {$trunk_left + $trunk_pitch + 0.15}] $y
via2 [expr {$trunk_left + $trunk_pitch}] [expr {$y + 4.125}]

# Lay the mirror tracks
foreach net $mirror_nets {
    track [expr {$gate_trunk_x - 0.5}] [expr {$trunk_left + $trunk_pitch + 0.15}] [mirror_y $net]
}
via2 $gate_trunk_x [mirror_y unit_gate]
via2 [expr {$trunk_left + $trunk_pitch}] [mirror_y fold]
pin m2 vdda [expr {$gate_trunk_x - 0.5}] [expr {[mirror_y vdda] - 0.15}] \
    [expr {$gate_trunk_x + 0.5}] [expr {[mirror_y vdda] + 0.15}]
pin m2 tail_fine [expr {$gate_trunk_x - 0.5}] [expr {[mirror_y tail_fine] - 0.15}] \
    [expr {$gate_trunk_x + 0.5}] [expr {[mirror_y tail_fine] + 0.15}]

# Tie the n-well to vdda
set well_tap_y [expr {$y + 4.8}]
set well_left [expr {$mirror_left - 4.0}]
set well_right [expr {$last + 2.5}]
rect nwell $well_left [expr {$y - 4.715}] $well_right [expr {$well_tap_y + 0.8}]
tap_strip hvnsd hvnsc [expr {$mirror_left - 2.0}] [expr {$last + 1.5}] $well_tap_y
rect m1 [expr {$mirror_left - 2.63}] [expr {$well_tap_y - 0.13}] [expr {$last + 1.5}] [expr {$well_tap_y + 0.13}]
rect m1 [expr {$mirror_left - 2.63}] [mirror_y vdda] [expr {$mirror_left - 2.37}] $well_tap_y
via1 [expr {$mirror_left - 2.5}] [mirror_y vdda]

# nbias has no use inside, so its pin is a lone piece of metal
pin m2 nbias [expr {$mirror_left - 3.0}] [expr {$y + 5.2}] [expr {$mirror_left - 2.0}] [expr {$y + 5.5}]

# Write the GDS
file mkdir [file join $root build layout]
select top cell
puts "trim_dac: bounding box [box values] um"
gds write [file join $root build layout trim_dac.gds]
puts "trim_dac: wrote build/layout/trim_dac.gds"
quit -noprompt
