# Comparator layout

# Snap to the 5 nm grid, because several generator offsets are off the
# lambda grid
drc off
snap internal
file mkdir build/layout
file delete -force build/layout/comparator.gds build/layout/comparator.partial.gds
cellname rename (UNNAMED) comparator
load comparator
units microns

# The generators push the box, so one must exist before the first device
box values 0 0 0 0

# Paint one rectangle, in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a device from the kit's generator with its origin at x, y
proc place {device x y parameters {orientation 0}} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$parameters]
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
}

# Label a port on metal
proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make $index
}

# Draw a tap strip of the given contact and diffusion, metal1 over it
proc tap {contact diffusion x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect $contact $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# Each pair device is two units of two 5 um fingers, and each mirror device
# two single 4 um fingers. The offsets below are the generators' own: a pair
# unit has diffusion columns at 0 and 0.88 um either side and gate pads at
# 0.44 um, a mirror unit its columns at 0.69 um, and a 10.3 um bridge piece
# its heads at 5.39 um.
set pair_unit {w 5 l 0.5 nf 2 guard 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0}
set pair_dummy {w 5 l 0.5 nf 1 guard 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0}
set mirror_unit {w 4 l 1 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0}

# Fold the 31 um bridge into three series pieces of 10.3 um. The two extra
# pairs of heads add what the 0.1 um left off the bodies takes away.
set bridge_piece {w 0.5 l 10.3 bar 0 guard 0 doports 0}
set bridge_head 5.39

# Rows and buses. out1 carries the decision, so its wiring is kept shortest:
# the out1 devices sit inside each pair and out1 drops between the wells.
set row 10.0
set pitch 2.8
set out1_bus {13.6 13.9}
set mirror_bus {5.6 6.0}
set mirror_row 3.1
set mirror_centre 20.1
set vss_bus {0.2 0.5}
set out1_jumper {6.2 6.5}
set bridge_rows {14.8 16.3 17.8}
set bridge_left 1.2
set mirror_riser {0.25 0.55}

# Draw one PMOS pair in its own well as dummy, B, A, A, B, dummy. The A
# devices drain up into out1, the B devices down into the mirror bus, and
# the outer diffusions of every unit are the common source.
proc pair_row {origin gate_a gate_b tail index_a index_b index_tail} {
    global row pitch out1_bus mirror_bus pair_unit pair_dummy
    set centres {}
    for {set unit 0} {$unit < 4} {incr unit} {
        lappend centres [expr {$origin + 6.0 + $unit*$pitch}]
    }
    set roles {b a a b}
    set dummy_left [expr {$origin + 3.64}]
    set dummy_right [expr {$origin + 6.0 + 3*$pitch + 2.36}]

    # place units and dummies
    foreach x $centres {
        place sg13_hv_pmos $x $row $pair_unit
    }
    place sg13_hv_pmos $dummy_left $row $pair_dummy
    place sg13_hv_pmos $dummy_right $row $pair_dummy

    # well taps on tail
    set tap_left [expr {$origin + 2.22}]
    set tap_right [expr {$dummy_right + 1.26}]
    tap hvnsc hvnsd $tap_left [expr {$row - 2.43}] [expr {$tap_left + 0.16}] [expr {$row + 2.43}]
    tap hvnsc hvnsd $tap_right [expr {$row - 2.43}] [expr {$tap_right + 0.16}] [expr {$row + 2.43}]
    rect nwell [expr {$tap_left - 0.69}] [expr {$row - 3.12}] [expr {$tap_right + 0.85}] [expr {$row + 3.12}]

    # short the dummies to the tail
    foreach x [list $dummy_left $dummy_right] {
        rect metal1 [expr {$x - 0.57}] [expr {$row - 2.80}] [expr {$x + 0.57}] [expr {$row + 2.80}]
    }

    # join the sources, dummies and taps on metal1 plates
    set first [lindex $centres 0]
    set last [lindex $centres end]
    rect metal1 [expr {$tap_left - 0.05}] [expr {$row - 2.43}] [expr {$first - 0.75}] [expr {$row + 2.43}]
    rect metal1 [expr {$last + 0.75}] [expr {$row - 2.43}] [expr {$tap_right + 0.21}] [expr {$row + 2.43}]
    set plates [list [expr {($tap_left + $first - 0.75)/2}] [expr {($last + 0.75 + $tap_right + 0.16)/2}]]
    foreach x [lrange $centres 0 end-1] {
        rect metal1 [expr {$x + 0.75}] [expr {$row - 2.43}] [expr {$x + $pitch - 0.75}] [expr {$row + 2.43}]
        lappend plates [expr {$x + $pitch/2}]
    }

    # tail bus across the middle of the row
    foreach x $plates {
        rect via1 [expr {$x - 0.1}] [expr {$row - 0.3}] [expr {$x + 0.1}] [expr {$row + 0.3}]
    }
    rect metal2 [expr {$tap_left - 0.05}] [expr {$row - 0.35}] [expr {$tap_right + 0.21}] [expr {$row + 0.35}]
    port_label $tail metal2 [expr {$tap_left}] [expr {$row - 0.35}] [expr {$tap_left + 0.16}] [expr {$row + 0.35}] $index_tail

    # drains on metal2, A up to out1 and B down to the mirror bus
    foreach x $centres role $roles {
        if {$role eq "a"} {
            rect via1 [expr {$x - 0.1}] [expr {$row + 0.8}] [expr {$x + 0.1}] [expr {$row + 2.3}]
            rect metal2 [expr {$x - 0.13}] [expr {$row + 0.75}] [expr {$x + 0.13}] [lindex $out1_bus 1]
        } else {
            rect via1 [expr {$x - 0.1}] [expr {$row - 2.3}] [expr {$x + 0.1}] [expr {$row - 0.8}]
            rect metal2 [expr {$x - 0.13}] [lindex $mirror_bus 0] [expr {$x + 0.13}] [expr {$row - 0.75}]
        }
    }

    # Gate A bus over the top pads, gate B bus under the bottom pads. Pads
    # left off a bus grow by 0.04 um to the minimum metal1 area.
    set a_left [expr {[lindex $centres 1] - 0.67}]
    set a_right [expr {[lindex $centres 2] + 0.67}]
    rect metal1 $a_left [expr {$row + 3.02}] $a_right [expr {$row + 3.32}]
    set b_left [expr {$first - 0.67}]
    set b_right [expr {$last + 0.67}]
    rect metal1 $b_left [expr {$row - 3.32}] $b_right [expr {$row - 3.02}]
    foreach x $centres role $roles {
        foreach side {-1 1} {
            set pad_left [expr {$x + $side*0.44 - 0.23}]
            set pad_right [expr {$x + $side*0.44 + 0.23}]
            if {$role eq "a"} {
                rect metal1 $pad_left [expr {$row + 2.64}] $pad_right [expr {$row + 3.04}]
                rect metal1 $pad_left [expr {$row - 2.84}] $pad_right [expr {$row - 2.64}]
            } else {
                rect metal1 $pad_left [expr {$row - 3.04}] $pad_right [expr {$row - 2.64}]
                rect metal1 $pad_left [expr {$row + 2.64}] $pad_right [expr {$row + 2.84}]
            }
        }
    }
    port_label $gate_a metal1 $a_left [expr {$row + 3.02}] [expr {$a_left + 0.3}] [expr {$row + 3.32}] $index_a
    port_label $gate_b metal1 $b_left [expr {$row - 3.32}] [expr {$b_left + 0.3}] [expr {$row - 3.02}] $index_b
    puts "pair on $tail drawn: $gate_a inside, $gate_b outside"
    return $centres
}

# coarse pair, xpix inside and xhold outside
set coarse [pair_row 0.0 pix hold tail_coarse 3 4 7]

# fine pair, xvref inside and xfine outside
set fine [pair_row 19.8 vref fine tail_fine 6 5 8]

# out1 bus over both pairs
rect metal2 [expr {[lindex $coarse 1] - 0.13}] [lindex $out1_bus 0] [expr {[lindex $fine 2] + 0.13}] [lindex $out1_bus 1]
port_label out1 metal2 [expr {$mirror_centre - 0.15}] [lindex $out1_bus 0] [expr {$mirror_centre + 0.15}] [lindex $out1_bus 1] 9

# mirror bus under each pair, the coarse one out to the riser
rect metal2 [lindex $mirror_riser 0] [lindex $mirror_bus 0] [expr {[lindex $coarse 3] + 0.13}] [lindex $mirror_bus 1]
rect metal2 [expr {[lindex $fine 0] - 0.13}] [lindex $mirror_bus 0] [expr {[lindex $fine 3] + 0.13}] [lindex $mirror_bus 1]

# Draw the mirror load under the gap between the wells as dummy, diode,
# load, load, diode, dummy, each device a pair of single fingers whose
# drains face the centre, so that the devices and their drain sides share
# a centroid and the load drains sit under the out1 drop.
set mirror_x {}
for {set unit 0} {$unit < 6} {incr unit} {
    lappend mirror_x [expr {$mirror_centre + ($unit - 2.5)*2.4}]
}
foreach x $mirror_x {
    place sg13_hv_nmos $x $mirror_row $mirror_unit
}
set diode_drains [list [expr {[lindex $mirror_x 1] + 0.69}] [expr {[lindex $mirror_x 4] - 0.69}]]
set load_drains [list [expr {[lindex $mirror_x 2] + 0.69}] [expr {[lindex $mirror_x 3] - 0.69}]]
set sources [list [expr {[lindex $mirror_x 1] - 0.69}] [expr {[lindex $mirror_x 2] - 0.69}] \
    [expr {[lindex $mirror_x 3] + 0.69}] [expr {[lindex $mirror_x 4] + 0.69}]]
set column_bottom [expr {$mirror_row - 2.025}]
set column_top [expr {$mirror_row + 1.835}]
set pad_top [expr {$mirror_row + 2.205}]

# substrate taps at both ends of the mirror row
set ptap_left [expr {[lindex $mirror_x 0] - 1.67}]
set ptap_right [expr {[lindex $mirror_x end] + 1.51}]
tap hvpsc hvpsd $ptap_left $column_bottom [expr {$ptap_left + 0.16}] $column_top
tap hvpsc hvpsd $ptap_right $column_bottom [expr {$ptap_right + 0.16}] $column_top

# vss bus under the row, fed by the sources, dummies and taps
rect metal1 [expr {$ptap_left - 0.05}] [lindex $vss_bus 0] [expr {$ptap_right + 0.21}] [lindex $vss_bus 1]
foreach x $sources {
    rect metal1 [expr {$x - 0.13}] [lindex $vss_bus 0] [expr {$x + 0.13}] [expr {$column_bottom + 0.1}]
}
foreach x [list [lindex $mirror_x 0] [lindex $mirror_x end]] {
    rect metal1 [expr {$x - 0.82}] [lindex $vss_bus 0] [expr {$x + 0.82}] $pad_top
}
foreach x [list $ptap_left $ptap_right] {
    rect metal1 [expr {$x - 0.05}] [lindex $vss_bus 0] [expr {$x + 0.21}] [expr {$column_bottom + 0.1}]
}
port_label vss metal1 $ptap_left [lindex $vss_bus 0] [expr {$ptap_left + 0.16}] [lindex $vss_bus 1] 2
puts "mirror load drawn"

# mirror gate bus over the pads, joined to both mirror buses
set gate_left [expr {[lindex $coarse 3] - 0.2}]
set gate_right [expr {[lindex $fine 0] + 0.2}]
rect metal1 $gate_left [lindex $mirror_bus 0] $gate_right [lindex $mirror_bus 1]
foreach x [lrange $mirror_x 1 4] {
    rect metal1 [expr {$x - 0.48}] [expr {$pad_top - 0.16}] [expr {$x + 0.48}] [lindex $mirror_bus 1]
}
foreach x [list [expr {$gate_left + 0.15}] [expr {$gate_right - 0.15}]] {
    rect via1 [expr {$x - 0.1}] [expr {[lindex $mirror_bus 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $mirror_bus 1] - 0.1}]
}

# diode drains up into the gate bus
foreach x $diode_drains {
    rect via1 [expr {$x - 0.1}] [expr {$mirror_row + 0.3}] [expr {$x + 0.1}] [expr {$mirror_row + 1.7}]
    rect metal2 [expr {$x - 0.13}] [expr {$mirror_row + 0.25}] [expr {$x + 0.13}] [lindex $mirror_bus 1]
    rect via1 [expr {$x - 0.1}] [expr {[lindex $mirror_bus 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $mirror_bus 1] - 0.1}]
}

# load drains up to a jumper and out1 down between the wells to meet it
foreach x $load_drains {
    rect via1 [expr {$x - 0.1}] [expr {$mirror_row + 0.3}] [expr {$x + 0.1}] [expr {$mirror_row + 1.7}]
    rect metal2 [expr {$x - 0.13}] [expr {$mirror_row + 0.25}] [expr {$x + 0.13}] [lindex $out1_jumper 1]
}
rect metal2 [expr {[lindex $load_drains 0] - 0.13}] [lindex $out1_jumper 0] [expr {[lindex $load_drains 1] + 0.13}] [lindex $out1_jumper 1]
rect metal2 [expr {$mirror_centre - 0.15}] [lindex $out1_jumper 0] [expr {$mirror_centre + 0.15}] [lindex $out1_bus 1]

# Stack the bridge pieces over the out1 bus. The lowest piece's right head
# drops onto out1, the top piece's left head rises from the mirror bus,
# and metal2 straps join the other heads in series. A head alone is under
# the minimum metal2 area.
set head_left $bridge_left
set head_right [expr {$bridge_left + 2*$bridge_head}]
foreach y $bridge_rows {
    place rhigh [expr {$bridge_left + $bridge_head}] $y $bridge_piece 90
}
lassign $bridge_rows first_piece middle_piece top_piece
rect metal2 [expr {$head_left - 0.185}] $first_piece [expr {$head_left + 0.185}] $middle_piece
rect metal2 [expr {$head_right - 0.185}] $middle_piece [expr {$head_right + 0.185}] $top_piece
rect metal2 [expr {$head_right - 0.185}] [lindex $out1_bus 0] [expr {$head_right + 0.185}] [expr {$first_piece + 0.18}]
rect metal2 [lindex $mirror_riser 0] [expr {$top_piece - 0.18}] $head_left [expr {$top_piece + 0.18}]
rect metal2 [lindex $mirror_riser 0] [lindex $mirror_bus 0] [lindex $mirror_riser 1] [expr {$top_piece + 0.18}]

# Tie the substrate over the bridge to vss, through a riser beyond the fine pair
set bridge_tap [expr {$top_piece + 1.2}]
set vss_riser [expr {[lindex $fine end] + 4.9}]
tap hvpsc hvpsd [expr {$head_left - 0.2}] $bridge_tap [expr {$head_right + 0.2}] [expr {$bridge_tap + 0.16}]
rect metal1 [expr {$head_right + 0.2}] [expr {$bridge_tap - 0.05}] [expr {$vss_riser + 0.3}] [expr {$bridge_tap + 0.21}]
rect metal1 $vss_riser [lindex $vss_bus 0] [expr {$vss_riser + 0.3}] [expr {$bridge_tap + 0.21}]
rect metal1 [expr {$ptap_right + 0.21}] [lindex $vss_bus 0] $vss_riser [lindex $vss_bus 1]
puts "bridge drawn"

# vdda feeds nothing in the block, so its port is a pad in the corner
rect metal1 [lindex $mirror_riser 0] [lindex $vss_bus 0] [expr {[lindex $mirror_riser 0] + 1.0}] [lindex $vss_bus 1]
port_label vdda metal1 [lindex $mirror_riser 0] [lindex $vss_bus 0] [expr {[lindex $mirror_riser 0] + 1.0}] [lindex $vss_bus 1] 1

# Copy each pSD shape of the rhigh cells to nSD (7/0) and EXTBlock (111/0).
# Magic writes neither for rhigh, and the kit's rules want both identical
# to its pSD, or the resistor is no device.
proc record_type {record} {
    binary scan $record @2cu type
    return $type
}

proc record_value {record} {
    binary scan $record @4S value
    return $value
}

proc add_rhigh_implants {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set output ""
    set structure ""
    set element {}
    set copies 0
    set ended 0
    set position 0
    while {$position < [string length $data] && !$ended} {
        if {[binary scan $data @${position}Su length] != 1 || $length < 4} {
            error "$path: unreadable GDS record at byte $position"
        }
        set record [string range $data $position [expr {$position + $length - 1}]]
        incr position $length
        set type [record_type $record]
        if {$type == 6} {
            set structure [string trimright [string range $record 4 end] "\0"]
        } elseif {$type == 4} {
            set ended 1
        }

        # collect each element up to its ENDEL
        if {$type in {8 9 10 11 12 21 45}} {
            set element [list $record]
            continue
        }
        if {[llength $element] == 0} {
            append output $record
            continue
        }
        lappend element $record
        if {$type != 17} continue
        append output [join $element ""]

        # copy a pSD boundary of an rhigh cell
        set layer ""
        set datatype ""
        foreach part $element {
            switch [record_type $part] {
                13 { set layer [record_value $part] }
                14 { set datatype [record_value $part] }
            }
        }
        if {[string match rhigh_* $structure] && [record_type [lindex $element 0]] == 8
            && $layer == 14 && $datatype == 0} {
            foreach implant {7 111} {
                foreach part $element {
                    if {[record_type $part] == 13} {
                        set part [binary format SccS 6 13 2 $implant]
                    }
                    append output $part
                }
                incr copies
            }
        }
        set element {}
    }
    if {!$ended} {
        error "$path: the GDS ends without ENDLIB"
    }
    if {$copies == 0} {
        error "$path: no pSD shape of an rhigh cell to copy"
    }
    set channel [open $path wb]
    puts -nonewline $channel $output
    close $channel
    puts "rhigh implants: [expr {$copies/2}] pSD shapes copied to nSD and EXTBlock"
}

# Write the GDS under a working name and move it into place only once the
# implants are in, so that a failed run leaves no GDS for make to accept.
select top cell
gds write build/layout/comparator.partial.gds
add_rhigh_implants build/layout/comparator.partial.gds
file rename -force build/layout/comparator.partial.gds build/layout/comparator.gds
puts "written build/layout/comparator.gds"
quit -noprompt
