# Routed controller nets and cells

foreach name {FLOW_RESULTS FLOW_MEASURE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "opens: $name is not set"
    }
}
source $::env(FLOW_MEASURE)
read_db [file join $::env(FLOW_RESULTS) 6_final.odb]
set block [ord::get_db_block]
set scale [expr {double([$block getDefUnits])}]

# Collect each signal net's terminals and wire shapes
proc box_of {layer shape} {
    return [list [$layer getName] [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
}

set nets [dict create]
set shape_count 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set items {}
    foreach iterm [$net getITerms] {
        set boxes {}
        foreach geometry [$iterm getGeometries] {
            lassign $geometry layer rect
            lappend boxes [box_of $layer $rect]
        }
        if {[llength $boxes] == 0} {
            error "opens: [[$iterm getInst] getName]/[[$iterm getMTerm] getName] has no pin shapes"
        }
        lappend items [list term $boxes]
    }
    foreach bterm [$net getBTerms] {
        set boxes {}
        foreach pin [$bterm getBPins] {
            foreach box [$pin getBoxes] {
                lappend boxes [box_of [$box getTechLayer] $box]
            }
        }
        if {[llength $boxes] == 0} {
            error "opens: port [$bterm getName] has no pin shapes"
        }
        lappend items [list term $boxes]
    }

    # Give a via its boxes on both metals, placed at its own origin
    set wire [$net getWire]
    if {$wire ne "NULL"} {
        set walker [odb::dbWirePathItr]
        set path [odb::dbWirePath]
        set piece [odb::dbWirePathShape]
        $walker begin $wire
        while {[$walker getNextPath $path]} {
            while {[$walker getNextShape $piece]} {
                set shape [$piece cget -shape]
                incr shape_count
                if {![$shape isVia]} {
                    lappend items [list wire [list [box_of [$shape getTechLayer] $shape]]]
                    continue
                }
                set via [$shape getTechVia]
                if {$via eq "NULL"} {
                    set via [$shape getVia]
                }
                lassign [$shape getViaXY] x y
                set boxes {}
                foreach box [$via getBoxes] {
                    lappend boxes [list [[$box getTechLayer] getName] \
                                       [expr {$x + [$box xMin]}] [expr {$y + [$box yMin]}] \
                                       [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]]
                }
                lappend items [list wire $boxes]
            }
        }
        $walker -delete
    }
    dict set nets [$net getName] $items
}
puts "opens: [dict size $nets] signal nets, $shape_count wire shapes"

# Trace them
set open [::measure::flow::open_nets $nets]
foreach net $open {
    puts "opens: $net is open"
}
puts "open_nets = [llength $open]"

# Count the cells without fill
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / $scale / $scale}]
}
set core [$block getCoreArea]
puts [format "opens: core %.2f x %.2f um" [expr {[$core dx] / $scale}] [expr {[$core dy] / $scale}]]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
