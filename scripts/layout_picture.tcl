# Layout picture from GDS

# Drawn layers, bottom first
# The layer and datatype numbers are the drawing purposes in the kit's
# KLayout layer properties. The resistor body is on PolyRes rather than
# GatPoly, so it takes the poly colour. Metal2 and Cont are darker than the
# kit's colours, which vanish on white.
set drawn_layers {
    NWell    31 0 {38 140 107}  0.20
    Activ     1 0 {0 200 0}     0.45
    pSD      14 0 {204 184 153} 0.30
    GatPoly   5 0 {191 64 38}   0.65
    PolyRes 128 0 {191 64 38}   0.65
    Cont      6 0 {0 120 120}   0.90
    Metal1    8 0 {57 191 255}  0.45
    Via1     19 0 {60 60 230}   0.85
    Metal2   10 0 {120 120 160} 0.45
    Via2     29 0 {255 55 54}   0.85
    Metal3   30 0 {216 0 0}     0.35
}
set margin 10

# GDS record types
# Each record type has its name and the data type its body must carry
# (0 none, 1 bit array, 2 two-byte integer, 3 four-byte integer, 5 eight-byte
# real, 6 string).
set record_types {
    0x00 {HEADER 2}       0x01 {BGNLIB 2}      0x02 {LIBNAME 6}   0x03 {UNITS 5}
    0x04 {ENDLIB 0}       0x05 {BGNSTR 2}      0x06 {STRNAME 6}   0x07 {ENDSTR 0}
    0x08 {BOUNDARY 0}     0x09 {PATH 0}        0x0A {SREF 0}      0x0B {AREF 0}
    0x0C {TEXT 0}         0x0D {LAYER 2}       0x0E {DATATYPE 2}  0x0F {WIDTH 3}
    0x10 {XY 3}           0x11 {ENDEL 0}       0x12 {SNAME 6}     0x13 {COLROW 2}
    0x15 {NODE 0}         0x16 {TEXTTYPE 2}    0x17 {PRESENTATION 1}
    0x19 {STRING 6}       0x1A {STRANS 1}      0x1B {MAG 5}       0x1C {ANGLE 5}
    0x1F {REFLIBS 6}      0x20 {FONTS 6}       0x21 {PATHTYPE 2}  0x22 {GENERATIONS 2}
    0x23 {ATTRTABLE 6}    0x26 {ELFLAGS 1}     0x2A {NODETYPE 2}  0x2B {PROPATTR 2}
    0x2C {PROPVALUE 6}    0x2D {BOX 0}         0x2E {BOXTYPE 2}   0x2F {PLEX 3}
    0x30 {BGNEXTN 3}      0x31 {ENDEXTN 3}     0x36 {FORMAT 2}    0x37 {MASK 6}
    0x38 {ENDMASKS 0}
}
set element_kinds {BOUNDARY PATH SREF AREF TEXT NODE BOX}
set element_fields {LAYER DATATYPE WIDTH XY SNAME COLROW STRANS MAG ANGLE PATHTYPE BGNEXTN ENDEXTN
    TEXTTYPE PRESENTATION STRING ELFLAGS PLEX NODETYPE BOXTYPE PROPATTR PROPVALUE}

# Decode an eight-byte GDS real
# The format is excess-64 base 16 with a 56-bit mantissa, not IEEE.
proc gds_real {bytes} {
    binary scan $bytes Wu word
    set exponent [expr {($word >> 56) & 0x7F}]
    set mantissa [expr {$word & 0xFFFFFFFFFFFFFF}]
    set value [expr {double($mantissa) / 2.0**56 * 16.0**($exponent - 64)}]
    return [expr {$word >> 63 ? -$value : $value}]
}

proc gds_string {bytes} {
    return [string trimright $bytes \0]
}

# Read one record body by its data type
proc record_values {datatype body} {
    switch -- $datatype {
        2 { binary scan $body S* values }
        3 { binary scan $body I* values }
        5 {
            set values {}
            for {set offset 0} {$offset < [string length $body]} {incr offset 8} {
                lappend values [gds_real [string range $body $offset $offset+7]]
            }
        }
        6 { set values [gds_string $body] }
        1 { binary scan $body Su values }
        default { set values {} }
    }
    return $values
}

# Affine transforms
# A transform is {a b c d tx ty}, mapping x, y to a*x + b*y + tx, c*x + d*y + ty.
proc placement {origin_x origin_y reflected magnification angle} {
    set radians [expr {$angle * acos(-1) / 180.0}]
    set cosine [expr {cos($radians)}]
    set sine [expr {sin($radians)}]

    # Snap right angles, so that rotated copies land on the grid
    if {abs($cosine) < 1e-12} { set cosine 0.0 }
    if {abs($sine) < 1e-12} { set sine 0.0 }

    set flip [expr {$reflected ? -1.0 : 1.0}]
    return [list [expr {$magnification * $cosine}] [expr {-$flip * $magnification * $sine}] \
                [expr {$magnification * $sine}] [expr {$flip * $magnification * $cosine}] \
                [expr {double($origin_x)}] [expr {double($origin_y)}]]
}

proc compose {outer inner} {
    lassign $outer pa pb pc pd px py
    lassign $inner ca cb cc cd cx cy
    return [list [expr {$pa * $ca + $pb * $cc}] [expr {$pa * $cb + $pb * $cd}] \
                [expr {$pc * $ca + $pd * $cc}] [expr {$pc * $cb + $pd * $cd}] \
                [expr {$pa * $cx + $pb * $cy + $px}] [expr {$pc * $cx + $pd * $cy + $py}]]
}

proc transform_points {transform points} {
    lassign $transform a b c d tx ty
    set result {}
    foreach {x y} $points {
        lappend result [expr {$a * $x + $b * $y + $tx}] [expr {$c * $x + $d * $y + $ty}]
    }
    return $result
}

# Outline of a path as one quadrilateral a segment
# Inner joints are extended by half the width, which closes every
# right-angle bend. Ends follow the path type: 0 flush, 1 and 2 half the
# width (round ends are drawn square), 4 the given extensions.
proc path_outline {points width pathtype begin_extension end_extension} {
    set half [expr {abs($width) / 2.0}]
    switch -- $pathtype {
        0 { set begin 0.0; set end 0.0 }
        1 - 2 { set begin $half; set end $half }
        4 { set begin $begin_extension; set end $end_extension }
    }
    set last [expr {[llength $points] / 2 - 2}]
    set quads {}
    for {set segment 0} {$segment <= $last} {incr segment} {
        lassign [lrange $points [expr {2 * $segment}] [expr {2 * $segment + 3}]] x0 y0 x1 y1
        set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
        if {$length == 0} continue
        set ux [expr {($x1 - $x0) / $length}]
        set uy [expr {($y1 - $y0) / $length}]
        set back [expr {$segment == 0 ? $begin : $half}]
        set ahead [expr {$segment == $last ? $end : $half}]
        set sx [expr {$x0 - $ux * $back}]
        set sy [expr {$y0 - $uy * $back}]
        set ex [expr {$x1 + $ux * $ahead}]
        set ey [expr {$y1 + $uy * $ahead}]
        set nx [expr {-$uy * $half}]
        set ny [expr {$ux * $half}]
        lappend quads [list [expr {$sx + $nx}] [expr {$sy + $ny}] [expr {$ex + $nx}] [expr {$ey + $ny}] \
                           [expr {$ex - $nx}] [expr {$ey - $ny}] [expr {$sx - $nx}] [expr {$sy - $ny}]]
    }
    return $quads
}

# Check and store one finished element
proc finish_element {element where} {
    global shapes references cell_name layer_index
    set kind [dict get $element kind]
    if {$kind in {TEXT NODE BOX}} return
    if {![dict exists $element XY]} {
        error "$where: $kind without XY"
    }
    set points [dict get $element XY]
    set count [expr {[llength $points] / 2}]

    switch -- $kind {
        BOUNDARY - PATH {
            foreach field {LAYER DATATYPE} {
                if {![dict exists $element $field]} {
                    error "$where: $kind without $field"
                }
            }
            set key [dict get $element LAYER]/[dict get $element DATATYPE]
            if {![dict exists $layer_index $key]} return
            set layer [dict get $layer_index $key]
            if {$kind eq "BOUNDARY"} {
                if {$count < 3} {
                    error "$where: BOUNDARY with $count points"
                }
                lappend shapes($cell_name) $layer $points
                return
            }
            if {$count < 2} {
                error "$where: PATH with $count points"
            }
            set width [expr {[dict exists $element WIDTH] ? [dict get $element WIDTH] : 0}]
            set pathtype [expr {[dict exists $element PATHTYPE] ? [dict get $element PATHTYPE] : 0}]
            if {$pathtype ni {0 1 2 4}} {
                error "$where: PATH of unknown path type $pathtype"
            }
            set begin [expr {[dict exists $element BGNEXTN] ? [dict get $element BGNEXTN] : 0}]
            set end [expr {[dict exists $element ENDEXTN] ? [dict get $element ENDEXTN] : 0}]
            foreach quad [path_outline $points $width $pathtype $begin $end] {
                lappend shapes($cell_name) $layer $quad
            }
        }
        SREF - AREF {
            if {![dict exists $element SNAME]} {
                error "$where: $kind without SNAME"
            }
            set flags [expr {[dict exists $element STRANS] ? [dict get $element STRANS] : 0}]
            if {$flags & 0x0006} {
                error "$where: absolute magnification or angle is not supported"
            }
            set magnification [expr {[dict exists $element MAG] ? [dict get $element MAG] : 1.0}]
            set angle [expr {[dict exists $element ANGLE] ? [dict get $element ANGLE] : 0.0}]
            set reflected [expr {($flags & 0x8000) != 0}]
            lassign $points x0 y0 x1 y1 x2 y2
            if {$kind eq "SREF"} {
                if {$count != 1} {
                    error "$where: SREF with $count points"
                }
                lappend references($cell_name) [dict get $element SNAME] \
                    [placement $x0 $y0 $reflected $magnification $angle]
                return
            }

            # Step an array by its column and row vectors, which are
            # already in the parent's coordinates
            if {![dict exists $element COLROW] || [llength [dict get $element COLROW]] != 2} {
                error "$where: AREF without COLROW"
            }
            if {$count != 3} {
                error "$where: AREF with $count points"
            }
            lassign [dict get $element COLROW] columns rows
            if {$columns < 1 || $rows < 1} {
                error "$where: AREF of $columns columns and $rows rows"
            }
            for {set column 0} {$column < $columns} {incr column} {
                for {set row 0} {$row < $rows} {incr row} {
                    set x [expr {$x0 + $column * ($x1 - $x0) / double($columns) + $row * ($x2 - $x0) / double($rows)}]
                    set y [expr {$y0 + $column * ($y1 - $y0) / double($columns) + $row * ($y2 - $y0) / double($rows)}]
                    lappend references($cell_name) [dict get $element SNAME] \
                        [placement $x $y $reflected $magnification $angle]
                }
            }
        }
    }
}

# Read the structures of a GDS stream
# Returns the metres per database unit. Fills cells with the structure
# names, and shapes and references by name with layer indices and points,
# and placed structures and transforms.
proc read_gds {path} {
    global record_types element_kinds element_fields cells shapes references cell_name
    if {![file isfile $path]} {
        error "$path: no such GDS file"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set name [file tail $path]

    set cells {}
    set cell_name ""
    set in_structure 0
    set element {}
    set metres ""
    set position 0
    set ended 0
    while {$position < $size} {
        # Check the record's frame
        if {$position + 4 > $size} {
            error "$name: truncated record header at byte $position"
        }
        binary scan $data @${position}Sucucu length type datatype
        set where "$name byte $position"
        if {$position == 0 && ($length != 6 || $type != 0 || $datatype != 2)} {
            error "$name: not a GDS stream, it does not begin with a HEADER record"
        }
        if {$length < 4 || $length % 2} {
            error "$where: record length $length is not valid"
        }
        if {$position + $length > $size} {
            error "$where: truncated, the record of $length bytes runs past the end of the file"
        }
        set code [format 0x%02X $type]
        if {![dict exists $record_types $code]} {
            error "$where: unknown record type $code"
        }
        lassign [dict get $record_types $code] record expected
        if {$datatype != $expected} {
            error "$where: $record carries data type $datatype, not $expected"
        }
        set body [string range $data $position+4 [expr {$position + $length - 1}]]
        set unit [lindex {1 1 2 4 4 8 1} $expected]
        if {[string length $body] % $unit || ($expected == 0 && $body ne "")} {
            error "$where: $record body of [string length $body] bytes is not valid"
        }
        set values [record_values $datatype $body]
        incr position $length

        # Follow structures and elements
        if {$record in $element_kinds} {
            if {!$in_structure || $element ne ""} {
                error "$where: $record outside a structure or inside another element"
            }
            set element [dict create kind $record]
        } elseif {$record in $element_fields} {
            if {$element eq ""} {
                error "$where: $record outside an element"
            }
            dict set element $record $values
        } else {
            switch -- $record {
                UNITS {
                    if {[llength $values] != 2 || [lindex $values 1] <= 0} {
                        error "$where: UNITS must hold two positive reals"
                    }
                    set metres [lindex $values 1]
                }
                BGNSTR {
                    if {$in_structure} {
                        error "$where: BGNSTR inside a structure"
                    }
                    set in_structure 1
                    set cell_name ""
                }
                STRNAME {
                    if {!$in_structure || $values eq ""} {
                        error "$where: STRNAME outside a structure or empty"
                    }
                    if {$values in $cells} {
                        error "$where: structure $values is defined twice"
                    }
                    set cell_name $values
                    lappend cells $cell_name
                    set shapes($cell_name) {}
                    set references($cell_name) {}
                }
                ENDEL {
                    if {$element eq ""} {
                        error "$where: ENDEL outside an element"
                    }
                    if {$cell_name eq ""} {
                        error "$where: element in a structure without STRNAME"
                    }
                    finish_element $element $where
                    set element {}
                }
                ENDSTR {
                    if {!$in_structure || $element ne ""} {
                        error "$where: ENDSTR outside a structure or inside an element"
                    }
                    set in_structure 0
                }
                ENDLIB {
                    if {$in_structure} {
                        error "$where: ENDLIB inside a structure"
                    }
                    set ended 1
                    break
                }
            }
        }
    }

    if {!$ended} {
        error "$name: truncated, the stream ends at byte $size without ENDLIB"
    }
    if {$metres eq ""} {
        error "$name: no UNITS record"
    }
    if {[llength $cells] == 0} {
        error "$name: no structures"
    }
    return $metres
}

# Find the one structure that no other places
proc top_cell {} {
    global cells references
    set placed {}
    foreach name $cells {
        foreach {child transform} $references($name) {
            if {$child ni $cells} {
                error "structure $name places $child, which is not defined"
            }
            lappend placed $child
        }
    }
    set tops {}
    foreach name $cells {
        if {$name ni $placed} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        error "expected one top structure, found [llength $tops]: [join $tops {, }]"
    }
    return [lindex $tops 0]
}

# Flatten a structure into the polygons of each layer
proc flatten {name transform path} {
    global shapes references polygons
    if {$name in $path} {
        error "structure $name places itself through [join $path { > }]"
    }
    lappend path $name
    foreach {layer points} $shapes($name) {
        lappend polygons($layer) [transform_points $transform $points]
    }
    foreach {child placement} $references($name) {
        flatten $child [compose $transform $placement] $path
    }
}

# Fill spans and polygons into the layer masks
# Pixels are sampled at their centres. A span or polygon too thin to cover
# a centre still marks the one pixel or row under its middle, so that narrow
# wires and contacts stay visible.
proc paint_span {row left right bit} {
    global masks width
    set first [expr {int(ceil($left - 0.5))}]
    set last [expr {int(ceil($right - 0.5)) - 1}]
    if {$first > $last} {
        set first [expr {int(floor(($left + $right) / 2.0))}]
        set last $first
    }
    if {$first < 0} { set first 0 }
    if {$last >= $width} { set last [expr {$width - 1}] }
    for {set column $first} {$column <= $last} {incr column} {
        lset masks($row) $column [expr {[lindex $masks($row) $column] | $bit}]
    }
}

proc paint_polygon {points bit} {
    global height

    # Collect the sloped edges
    set edges {}
    set top Inf
    set bottom -Inf
    set count [llength $points]
    for {set index 0} {$index < $count} {incr index 2} {
        lassign [lrange $points $index $index+1] x0 y0
        set next [expr {($index + 2) % $count}]
        lassign [lrange $points $next $next+1] x1 y1
        if {$y0 < $top} { set top $y0 }
        if {$y0 > $bottom} { set bottom $y0 }
        if {$y0 != $y1} {
            lappend edges $x0 $y0 $x1 $y1
        }
    }

    # Choose the scan lines
    set first [expr {int(ceil($top - 0.5))}]
    set last [expr {int(ceil($bottom - 0.5)) - 1}]
    set scans {}
    if {$first <= $last} {
        for {set row $first} {$row <= $last} {incr row} {
            lappend scans $row [expr {$row + 0.5}]
        }
    } elseif {$top < $bottom} {
        set middle [expr {($top + $bottom) / 2.0}]
        lappend scans [expr {int(floor($middle))}] $middle
    }

    # Fill between crossings, even-odd
    foreach {row y} $scans {
        if {$row < 0 || $row >= $height} continue
        set crossings {}
        foreach {x0 y0 x1 y1} $edges {
            if {($y0 <= $y && $y < $y1) || ($y1 <= $y && $y < $y0)} {
                lappend crossings [expr {$x0 + ($y - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
            }
        }
        foreach {left right} [lsort -real $crossings] {
            paint_span $row $left $right $bit
        }
    }
}

# Blend the layers of one mask over white
proc mask_colour {mask} {
    global drawn_layers
    set colour {255.0 255.0 255.0}
    set bit 1
    foreach {layer gds_layer gds_datatype rgb opacity} $drawn_layers {
        if {$mask & $bit} {
            set colour [lmap base $colour over $rgb {expr {$base * (1.0 - $opacity) + $over * $opacity}}]
        }
        set bit [expr {$bit << 1}]
    }
    return [binary format c3 [lmap value $colour {expr {int(round($value))}}]]
}

# Write one PNG chunk with its CRC
proc png_chunk {channel type data} {
    puts -nonewline $channel [binary format I [string length $data]]
    puts -nonewline $channel $type$data
    puts -nonewline $channel [binary format I [zlib crc32 $type$data]]
}

# Arguments
set usage "usage: tclsh scripts/layout_picture.tcl GDS PNG \[--width N\]"
set width 900
set files {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "--width"} {
        incr index
        set width [lindex $argv $index]
        if {![string is integer -strict $width] || $width < 4 * $margin || $width > 20000} {
            puts stderr "layout_picture: --width needs a whole number of pixels from [expr {4 * $margin}] to 20000"
            exit 2
        }
    } elseif {[string match -* $argument]} {
        puts stderr "layout_picture: unknown option $argument\n$usage"
        exit 2
    } else {
        lappend files $argument
    }
}
if {[llength $files] != 2} {
    puts stderr $usage
    exit 2
}
lassign $files gds_path png_path

try {
    # Read and flatten
    set layer_index [dict create]
    set bit 0
    foreach {layer gds_layer gds_datatype rgb opacity} $drawn_layers {
        dict set layer_index $gds_layer/$gds_datatype $bit
        incr bit
    }
    set metres [read_gds $gds_path]
    set top [top_cell]
    puts "layout_picture: read [llength $cells] structures from [file tail $gds_path], top structure $top"
    flatten $top {1.0 0.0 0.0 1.0 0.0 0.0} {}

    # Bound the drawing
    set left Inf
    set right -Inf
    set low Inf
    set high -Inf
    set shape_count 0
    foreach layer [array names polygons] {
        foreach points $polygons($layer) {
            incr shape_count
            foreach {x y} $points {
                if {$x < $left} { set left $x }
                if {$x > $right} { set right $x }
                if {$y < $low} { set low $y }
                if {$y > $high} { set high $y }
            }
        }
    }
    if {$shape_count == 0} {
        error "[file tail $gds_path]: no shapes on the drawn layers"
    }
    if {$right <= $left || $high <= $low} {
        error "[file tail $gds_path]: the drawing has no area"
    }
    set microns_wide [expr {($right - $left) * $metres * 1e6}]
    set microns_high [expr {($high - $low) * $metres * 1e6}]
    puts [format "layout_picture: %d shapes over %d of the drawn layers, %.2f x %.2f um" \
              $shape_count [array size polygons] $microns_wide $microns_high]

    # Scale to the width, keeping the aspect
    set scale [expr {($width - 2.0 * $margin) / ($right - $left)}]
    set height [expr {int(ceil(($high - $low) * $scale - 1e-6)) + 2 * $margin}]
    for {set row 0} {$row < $height} {incr row} {
        set masks($row) [lrepeat $width 0]
    }

    # Fill each layer
    foreach layer [lsort -integer [array names polygons]] {
        set bit [expr {1 << $layer}]
        foreach points $polygons($layer) {
            set pixels {}
            foreach {x y} $points {
                lappend pixels [expr {$margin + ($x - $left) * $scale}] [expr {$margin + ($high - $y) * $scale}]
            }
            paint_polygon $pixels $bit
        }
        puts "layout_picture: filled [lindex $drawn_layers [expr {5 * $layer}]]"
    }

    # Colour the rows
    set colours(0) [mask_colour 0]
    set image ""
    for {set row 0} {$row < $height} {incr row} {
        append image \0
        foreach mask $masks($row) {
            if {![info exists colours($mask)]} {
                set colours($mask) [mask_colour $mask]
            }
            append image $colours($mask)
        }
    }

    # Write the PNG
    set comment [format "Drawn by scripts/layout_picture.tcl from %s, %.2f x %.2f um" \
                     [file tail $gds_path] $microns_wide $microns_high]
    set channel [open $png_path wb]
    puts -nonewline $channel "\x89PNG\r\n\x1a\n"
    png_chunk $channel IHDR [binary format IIccccc $width $height 8 2 0 0 0]
    png_chunk $channel tEXt "Comment\0$comment"
    png_chunk $channel IDAT [zlib compress $image 9]
    png_chunk $channel IEND ""
    close $channel
    puts "layout_picture: wrote $png_path, $width x $height pixels, [file size $png_path] bytes"
} on error {message} {
    puts stderr "layout_picture: $message"
    exit 1
}
