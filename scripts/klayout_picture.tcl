# Layout picture through KLayout

set usage "usage: tclsh scripts/klayout_picture.tcl GDS PNG \[--size PIXELS\]"
set size 600
set files {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "--size"} {
        incr index
        set size [lindex $argv $index]
        if {![string is integer -strict $size] || $size < 100 || $size > 4000} {
            puts stderr "klayout_picture: --size needs a whole number of pixels from 100 to 4000"
            exit 2
        }
    } elseif {[string match -* $argument]} {
        puts stderr "klayout_picture: unknown option $argument\n$usage"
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

# Find KLayout's Python and the kit's layer properties
if {![info exists env(PYTHON_EXE)] || [auto_execok $env(PYTHON_EXE)] eq ""} {
    puts stderr "klayout_picture: PYTHON_EXE must name a Python with the klayout module"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "klayout_picture: PDK_ROOT is not set"
    exit 1
}
set properties [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
foreach path [list $gds_path $properties] {
    if {![file isfile $path]} {
        puts stderr "klayout_picture: no such file $path"
        exit 1
    }
}

# Draw every layer of the flattened layout on white
set program {
import sys
import klayout.lay as lay
gds, png, properties, size = sys.argv[1:5]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, int(size), int(size))
}
file delete $png_path
if {[catch {exec $env(PYTHON_EXE) -c $program $gds_path $png_path $properties $size 2>@1} message]} {
    puts stderr "klayout_picture: KLayout failed: $message"
    exit 1
}
if {![file isfile $png_path]} {
    puts stderr "klayout_picture: KLayout wrote no $png_path"
    exit 1
}

# Name the source in a text chunk after the header
set channel [open $png_path rb]
set data [read $channel]
close $channel
if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $data 12 15] ne "IHDR"} {
    puts stderr "klayout_picture: $png_path is not a PNG"
    exit 1
}
set header_end [expr {8 + 12 + 13}]
set text "Comment\0Drawn by scripts/klayout_picture.tcl from [file tail $gds_path]"
set chunk [binary format I [string length $text]]tEXt$text[binary format I [zlib crc32 tEXt$text]]
set channel [open $png_path wb]
puts -nonewline $channel [string range $data 0 $header_end-1]$chunk[string range $data $header_end end]
close $channel
puts "klayout_picture: wrote $png_path, $size x $size pixels, [file size $png_path] bytes"
