# Layout picture tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder picture]
set generator [file join $project_root scripts layout_picture.tcl]

# GDS records
proc record {type datatype {body ""}} {
    return [binary format Scc [expr {4 + [string length $body]}] $type $datatype]$body
}

proc name_record {type name} {
    if {[string length $name] % 2} {
        append name \0
    }
    return [record $type 6 $name]
}

proc xy {args} {
    return [record 0x10 3 [binary format I* $args]]
}

# Write the units as their GDS bytes, 1e-3 um and 1e-9 m a database unit
proc library {args} {
    set stream [record 0x00 2 [binary format S 600]]
    append stream [record 0x01 2 [binary format S12 [lrepeat 12 0]]]
    append stream [name_record 0x02 test]
    append stream [record 0x03 5 [binary format H32 3E4189374BC6A7EF3944B82FA09B5A53]]
    append stream {*}$args
    append stream [record 0x04 0]
    return $stream
}

proc structure {name args} {
    set text [record 0x05 2 [binary format S12 [lrepeat 12 0]]]
    append text [name_record 0x06 $name] {*}$args [record 0x07 0]
    return $text
}

proc boundary {layer x1 y1 x2 y2} {
    return [record 0x08 0][record 0x0D 2 [binary format S $layer]][record 0x0E 2 [binary format S 0]][xy $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1][record 0x11 0]
}

# Place a structure; angle and magnification are GDS real bytes in hex
proc sref {name x y args} {
    set options [dict merge {flags 0 angle "" magnification ""} $args]
    set text [record 0x0A 0][name_record 0x12 $name][record 0x1A 1 [binary format S [dict get $options flags]]]
    if {[dict get $options magnification] ne ""} {
        append text [record 0x1B 5 [binary format H16 [dict get $options magnification]]]
    }
    if {[dict get $options angle] ne ""} {
        append text [record 0x1C 5 [binary format H16 [dict get $options angle]]]
    }
    append text [xy $x $y] [record 0x11 0]
    return $text
}

proc write_binary {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# Run the generator and return its status and output
proc draw {args} {
    global generator
    set status 0
    try {
        set output [exec [info nameofexecutable] $generator {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# Read a PNG's chunks, checking each CRC
proc read_png {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "$path: no PNG signature"
    }
    set chunks {}
    set position 8
    while {$position < [string length $data]} {
        binary scan $data @${position}Iu length
        set type [string range $data $position+4 $position+7]
        set body [string range $data $position+8 [expr {$position + 7 + $length}]]
        binary scan $data @[expr {$position + 8 + $length}]Iu crc
        if {$crc != [zlib crc32 $type$body]} {
            error "$path: bad CRC on $type"
        }
        lappend chunks $type $body
        incr position [expr {12 + $length}]
    }
    return $chunks
}

proc chunk_types {chunks} {
    return [dict keys $chunks]
}

proc image_size {chunks} {
    binary scan [dict get $chunks IHDR] IIcucucucucu width height depth colour compression filter interlace
    return [list $width $height $depth $colour $interlace]
}

proc comment {chunks} {
    lassign [split [dict get $chunks tEXt] \0] keyword text
    return [list $keyword $text]
}

# Return the RGB of pixels given as column and row
proc pixels {chunks args} {
    lassign [image_size $chunks] width
    set image [zlib decompress [dict get $chunks IDAT]]
    set stride [expr {1 + 3 * $width}]
    set result {}
    foreach {column row} $args {
        binary scan $image @[expr {$row * $stride}]cu filter
        if {$filter != 0} {
            error "row $row has filter $filter"
        }
        binary scan $image @[expr {$row * $stride + 1 + 3 * $column}]cu3 rgb
        lappend result $rgb
    }
    return $result
}

# Colours over white
# Metal1 alone, GatPoly alone, Metal1 over GatPoly, Metal2, Metal3.
set white {255 255 255}
set metal1 {166 226 255}
set poly {213 131 114}
set metal1_over_poly {143 158 177}
set metal2 {194 194 212}
set metal3 {241 166 166}

# Bar and its turned copy
# A 10 x 2 um Metal1 bar, placed as drawn and turned 90 degrees about
# 20, 0 um, spans 20 x 10 um. At 220 pixels, a 10 pixel margin leaves
# 10 pixels a micron, so x, y um is column 10 + 10x and row 110 - 10y.
set bar_cell [structure bar [boundary 8 0 0 10000 2000]]
set turned [library $bar_cell [structure top [sref bar 0 0] [sref bar 20000 0 angle 425A000000000000]]]
set turned_gds [write_binary [file join $folder turned.gds] $turned]
set turned_png [file join $folder turned.png]

test picture-1.1 {the bar and its turned copy fill a 220 x 120 RGB picture} -body {
    lassign [draw $turned_gds $turned_png --width 220] status output
    puts $output
    set chunks [read_png $turned_png]
    list $status [chunk_types $chunks] [image_size $chunks]
} -result {0 {IHDR tEXt IDAT IEND} {220 120 8 2 0}}

test picture-1.2 {the comment names the generator, the GDS file and its size} -body {
    comment [read_png $turned_png]
} -result {Comment {Drawn by scripts/layout_picture.tcl from turned.gds, 20.00 x 10.00 um}}

test picture-1.3 {inside and outside the bar, at its edges} -body {
    pixels [read_png $turned_png] 60 100 60 60 10 100 9 100 109 109 110 109 60 90 60 89 60 110
} -result [list $metal1 $white $metal1 $white $metal1 $white $metal1 $white $white]

test picture-1.4 {the turned copy stands at the right edge} -body {
    pixels [read_png $turned_png] 200 30 191 20 189 20 209 15 160 100 200 105
} -result [list $metal1 $metal1 $white $metal1 $white $metal1]

test picture-1.5 {the margin stays white} -body {
    pixels [read_png $turned_png] 0 0 219 119 5 100 215 30
} -result [list $white $white $white $white]

# Array, path, mirrored copy and a thin bar
# A 1 um GatPoly dot is placed in three columns 4 um apart and two rows
# 2 um apart, and once mirrored and doubled at 16, 12 um (x 16 to 18,
# y 10 to 12 um). A 1 um Metal2 path runs from 0, 6 to 12, 6 and up to
# 12, 12 um. A Metal1 square covers half of the first dot. Two Metal3 bars
# 40 nm thin, one lying at y 3.06 um and one standing at x 14.06 um, fall
# between pixel centres. The drawing spans 20 x 12 um.
set dot_cell [structure dot [boundary 5 0 0 1000 1000]]
set array_element [record 0x0B 0][name_record 0x12 dot][record 0x1A 1 [binary format S 0]]
append array_element [record 0x13 2 [binary format SS 3 2]] [xy 0 0 12000 0 0 4000] [record 0x11 0]
set path_element [record 0x09 0][record 0x0D 2 [binary format S 10]][record 0x0E 2 [binary format S 0]]
append path_element [record 0x21 2 [binary format S 0]] [record 0x0F 3 [binary format I 1000]]
append path_element [xy 0 6000 12000 6000 12000 12000] [record 0x11 0]
set mixed [library $dot_cell [structure top $array_element $path_element \
    [sref dot 16000 12000 flags 0x8000 magnification 4120000000000000] \
    [boundary 8 500 0 1500 1000] [boundary 30 14000 3060 20000 3100] [boundary 30 14060 7000 14100 9000]]]
set mixed_gds [write_binary [file join $folder mixed.gds] $mixed]
set mixed_png [file join $folder mixed.png]

test picture-2.1 {the mixed drawing fills 220 x 140 pixels} -body {
    lassign [draw $mixed_gds $mixed_png --width 220] status output
    puts $output
    list $status [image_size [read_png $mixed_png]]
} -result {0 {220 140 8 2 0}}

test picture-2.2 {the array places three columns 4 um apart and two rows 2 um apart} -body {
    pixels [read_png $mixed_png] 95 125 55 125 75 125 35 125 115 125 55 105 95 105 55 115 55 95
} -result [list $poly $poly $white $white $white $poly $poly $white $white]

test picture-2.3 {Metal1 is blended over GatPoly, not under it} -body {
    pixels [read_png $mixed_png] 17 125 12 125 22 125
} -result [list $metal1_over_poly $poly $metal1]

test picture-2.4 {the path keeps its width and closes its bend} -body {
    pixels [read_png $mixed_png] 70 70 70 65 70 74 70 64 70 75 133 73 130 20 134 20 135 20
} -result [list $metal2 $metal2 $metal2 $white $white $metal2 $metal2 $metal2 $white]

test picture-2.5 {the mirrored copy is doubled and hangs below its origin} -body {
    pixels [read_png $mixed_png] 185 25 175 15 195 15 185 35
} -result [list $poly $poly $white $white]

test picture-2.6 {bars thinner than a pixel keep one row or column} -body {
    pixels [read_png $mixed_png] 160 99 160 98 160 100 150 50 149 50 151 50
} -result [list $metal3 $white $white $metal3 $white $white]

test picture-2.7 {the width option scales the picture, keeping its aspect} -body {
    set wide_png [file join $folder wide.png]
    lassign [draw $mixed_gds $wide_png --width 420] status
    set chunks [read_png $wide_png]
    list $status [image_size $chunks] [pixels $chunks 180 130]
} -result [list 0 {420 260 8 2 0} [list $metal2]]

# Broken inputs
test picture-3.1 {a missing GDS file fails} -body {
    lassign [draw [file join $folder nowhere.gds] [file join $folder nowhere.png]] status output
    list $status [string match {*nowhere.gds: no such GDS file*} $output] \
        [file exists [file join $folder nowhere.png]]
} -result {1 1 0}

test picture-3.2 {a truncated GDS file fails} -body {
    set path [write_binary [file join $folder cut.gds] [string range $turned 0 end-20]]
    lassign [draw $path [file join $folder cut.png]] status output
    list $status [string match {*cut.gds*truncated*} $output] [file exists [file join $folder cut.png]]
} -result {1 1 0}

test picture-3.3 {a GDS file cut before ENDLIB fails} -body {
    set path [write_binary [file join $folder open.gds] [string range $turned 0 end-4]]
    lassign [draw $path [file join $folder open.png]] status output
    list $status [string match {*open.gds: truncated, the stream ends at byte * without ENDLIB*} $output]
} -result {1 1}

test picture-3.4 {an unknown record type fails} -body {
    set garbled $turned
    set position [expr {[string first [record 0x0D 2 [binary format S 8]] $garbled] + 2}]
    set garbled [string replace $garbled $position $position [binary format c 0x77]]
    set path [write_binary [file join $folder garbled.gds] $garbled]
    lassign [draw $path [file join $folder garbled.png]] status output
    list $status [string match {*garbled.gds byte *: unknown record type 0x77*} $output]
} -result {1 1}

test picture-3.5 {a file that is not a GDS stream fails} -body {
    set path [write_text [file join $folder text.gds] "this is not a stream\n"]
    lassign [draw $path [file join $folder text.png]] status output
    list $status [string match {*text.gds: not a GDS stream*} $output]
} -result {1 1}

test picture-3.6 {a placement of an undefined structure fails} -body {
    set path [write_binary [file join $folder orphan.gds] [library [structure top [sref ghost 0 0]]]]
    lassign [draw $path [file join $folder orphan.png]] status output
    list $status [string match {*structure top places ghost, which is not defined*} $output]
} -result {1 1}

test picture-3.7 {a stream with nothing on the drawn layers fails} -body {
    set path [write_binary [file join $folder blank.gds] [library [structure top [boundary 63 0 0 1000 1000]]]]
    lassign [draw $path [file join $folder blank.png]] status output
    list $status [string match {*blank.gds: no shapes on the drawn layers*} $output]
} -result {1 1}

test picture-3.8 {a width that is not a number fails} -body {
    lassign [draw $turned_gds [file join $folder bad.png] --width wide] status output
    list $status [string match {*--width needs a whole number*} $output]
} -result {2 1}

# Committed pictures
foreach {number block} {1 comparator 2 trim_dac} {
    test picture-4.$number "the $block picture is a PNG under 100 kB drawn from its GDS" -body {
        set path [file join $project_root doc ${block}_layout.png]
        set chunks [read_png $path]
        list [expr {[file size $path] < 100000}] [chunk_types $chunks] [lindex [image_size $chunks] 0] \
            [string match "Drawn by scripts/layout_picture.tcl from $block.gds, *" [lindex [comment $chunks] 1]]
    } -result {1 {IHDR tEXt IDAT IEND} 900 1}
}

file delete -force $folder
cleanupTests
