# CDS core: two amplifiers around one common-centroid unit array

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir cds_array.tcl]
source [file join $layout_dir ota_fc.tcl]
if {![info exists gds_path]} {
    set gds_path [expr {[info exists env(CDS_CORE_GDS)] ? $env(CDS_CORE_GDS) : "build/layout/cds_core.gds"}]
}

# Ports in the schematic's order
set core_ports {
    cola colb outa outb vref az azb
    ta5 ta5b ta4 ta4b ta3 ta3b ta2 ta2b ta1 ta1b ta0 ta0b tah tahb
    tb5 tb5b tb4 tb4b tb3 tb3b tb2 tb2b tb1 tb1b tb0 tb0b tbh tbhb
    vbn vbnc vbp vbpc vdda vss
}

# Level lines between the OTAs and the array, top first
# Shared lines run from one OTA's pin to the other's, below the summing
# spines, so no metal4 line crosses a spine.
set levels {sum out vref vdda vss vbn vbnc vbp vbpc}
set level_pitch 1.2

# Metal1 lanes that carry OTA nets up to the bus, at |x| from the centre
set lanes {out 3.5 vref 4.5 vdda 5.5 vss 6.5}
set ota_inset 8.0

# Place a cell with its bounding box's lower-left corner at x y
proc place_cell {cell name x y flip} {
    box values 0 0 0 0
    set instance [getcell $cell]
    select cell $instance
    identify $name
    if {$flip} {sideways}
    lassign [box values] x1 y1
    set dx [expr {[um $x] - $x1}]
    set dy [expr {[um $y] - $y1}]
    if {$dx >= 0} {move e ${dx}i} else {move w [expr {-$dx}]i}
    if {$dy >= 0} {move n ${dy}i} else {move s [expr {-$dy}]i}
    select clear
}

# Draw the cells
cds_array_draw
snap internal
load cds_array
select top cell
set array_box [box values]
ota_fc_draw
snap internal
units internal

# Read the OTA pins
load ota_fc
select top cell
lassign [box values] ota_x1 ota_y1 ota_x2 ota_y2
set ota_width [expr {($ota_x2 - $ota_x1) / 200.0}]
set ota_height [expr {($ota_y2 - $ota_y1) / 200.0}]
foreach net {inp inn out vbn vbnc vbp vbpc vdda vss} {
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    set ota_pin($net) [list [expr {(($x1 + $x2) / 2.0 - $ota_x1) / 200.0}] [expr {($x2 - $x1) / 200.0}]]
}
puts "cds_core: OTA $ota_width x $ota_height um"

# Place the array and the two OTAs
# The OTA of port B is the mirror image of port A's.
load cds_core -silent
snap internal
units internal
lassign $array_box array_x1 array_y1
place_cell cds_array array [expr {$array_x1 / 200.0}] [expr {$array_y1 / 200.0}] 0
set level_top [expr {$array_bottom - 1.5}]
set ota_top [expr {$level_top - ([llength $levels] - 1) * $level_pitch - 1.5}]
set ota_bottom [expr {$ota_top - $ota_height}]
place_cell ota_fc ota_a [expr {-$ota_inset - $ota_width}] $ota_bottom 0
place_cell ota_fc ota_b $ota_inset $ota_bottom 1
snap internal

# Net of each OTA pin for each port
set ota_nets {inp vref inn sum out out vbn vbn vbnc vbnc vbp vbp vbpc vbpc vdda vdda vss vss}
set index 0
foreach level $levels {
    set level_y($level) [expr {$level_top - $index * $level_pitch}]
    incr index
}

# Bring each OTA pin up to its level line
foreach port {a b} {
    foreach {pin net} $ota_nets {
        lassign $ota_pin($pin) offset width
        if {$port eq "a"} {
            set x [expr {-$ota_inset - $ota_width + $offset}]
        } else {
            set x [expr {$ota_inset + $ota_width - $offset}]
        }
        set y $level_y($net)
        vwire metal2 $x $ota_top [expr {$y + 0.24}] $width
        via_stack $x $y 2 4
        lappend level_pins($net,$port) $x
    }
}

# Draw the level lines
# Port lines end at the summing spine or at the port's own lane; shared
# lines join both OTAs and carry a lane of their own on each side, so the
# two summing spines and output lanes see the same neighbours.
foreach net $levels {
    set y $level_y($net)
    if {$net eq "sum" || $net eq "out"} {
        foreach port {a b} sign {-1 1} {
            set x [lindex $level_pins($net,$port) 0]
            if {$net eq "sum"} {
                set end [expr {$sign * $spine_x}]
                vwire metal4 $end $array_bottom [expr {$y - 0.25}] 0.8
            } else {
                set end [expr {$sign * [dict get $lanes out]}]
                via_stack $end $y 1 4
                vwire metal1 $end $y [dict get $array_line_y out$port] 0.3
                via v1 $end [dict get $array_line_y out$port]
            }
            hwire metal4 $y $x $end 0.5
        }
        continue
    }
    set xs [concat $level_pins($net,a) $level_pins($net,b)]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    if {[dict exists $lanes $net]} {
        foreach sign {-1 1} {
            set lane [expr {$sign * [dict get $lanes $net]}]
            via_stack $lane $y 1 4
            vwire metal1 $lane $y [dict get $array_line_y $net] 0.3
            via v1 $lane [dict get $array_line_y $net]
        }
    }
    hwire metal4 $y [expr {$left - 0.5}] $right 0.5
    set level_end($net) [expr {$left - 0.5}]
}

# Label the ports on metal in the top cell
# Ports that live on the array's bus get a short metal2 tab over the line.
foreach net $core_ports {
    if {[info exists level_end($net)]} {
        label_port $net metal4 [expr {$level_end($net) + 0.2}] $level_y($net)
    } else {
        lassign [dict get $array_pins $net] layer x y
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
        label_port $net $layer $x $y
    }
}

# Write the core
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cds_core: %.1f x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "cds_core: wrote $gds_path"
quit -noprompt
