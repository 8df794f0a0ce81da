# Column load layout

if {![info exists gds_path]} {
    set gds_path [expr {[info exists env(COL_LOAD_GDS)] ? $env(COL_LOAD_GDS) : "build/layout/col_load.gds"}]
}
units microns
snap internal

# Half the slice pitch, rails and tracks
set width 20.0
set rail_height 0.7
set col_x [expr {$width / 2.0}]
set col_width 0.4
set line_width 0.3
set via_size 0.32

# Keep each device's thick-oxide outline this far inside the cell
# Any neighbour that keeps the same margin then sits at the 0.7 um HVI spacing.
set margin 0.35

# Devices left to right: name, finger w and l, fingers, gate pad side, gate net, strip nets
# Every finger is a copy of the bias generator's w = 2 um device (the vbn
# diode under the sink, the cascode replica under the cascode), so four
# fingers mirror its current by exactly 4.
set devices {
    cas   2 1 4 bottom vbnc {mid col mid col mid}
    sink  2 2 4 top    vbn  {vss mid vss mid vss}
}

# Draw in um
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    global via_size
    square metal1 $x $y $via_size
    square metal2 $x $y $via_size
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

proc snap_um {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Read the bounding box of one layer's paint inside a search box
proc paint_box {layer x1 y1 x2 y2} {
    select clear
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# Start from an empty cell
# A stale col_load.mag in the working folder would otherwise be read back in.
if {[cellname list exists col_load] ne "0"} {
    cellname delete col_load
}
cellname create col_load
load col_load -silent
units microns
snap internal

# Generate the devices and read their rings
foreach {name w l fingers pad gate_net nets} $devices {
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name w $w l $l nf $fingers guard 1 \
        topc [expr {$pad eq "top"}] botc [expr {$pad eq "bottom"}] viagb 100
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] - - rx ry
    set ring($name) [list $rx $ry]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set found($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    set outline($name) [list [expr {($x2 - $x1) / 2.0 - $rx}] [expr {($y2 - $y1) / 2.0 - $ry}]]
    select clear
}

# Pack the devices about the cell centre, each ring's metal1 side on the vss rail
set span 0.0
foreach {name w l fingers pad gate_net nets} $devices {
    set span [expr {$span + 2.0 * ([lindex $ring($name) 0] + [lindex $outline($name) 0])}]
}
set edge [expr {($width - $span) / 2.0}]
set vss_y [expr {$rail_height / 2.0}]
foreach {name w l fingers pad gate_net nets} $devices {
    lassign $ring($name) rx ry
    set over [lindex $outline($name) 0]
    set x [expr {$edge + $over + $rx}]
    set y [expr {$rail_height + $ry}]
    lassign $found($name) fx fy
    set dx [expr {$x - $fx}]
    set dy [expr {$y - $fy}]
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
    select clear
    set at($name) [list $x $y]
    set edge [expr {$edge + 2.0 * ($rx + $over)}]
}
select top cell
expand
select clear

# Check the margin at the sides and the bottom
foreach {name w l fingers pad gate_net nets} $devices {
    lassign $at($name) x y
    lassign $ring($name) rx ry
    lassign $outline($name) over_x over_y
    if {$x - $rx - $over_x < $margin || $x + $rx + $over_x > $width - $margin || $y - $ry - $over_y < $margin} {
        error "col_load: $name does not fit $width um with $margin um to each side"
    }
}

# Read each device's strips and gate pads from the placed cell
# Strips sit halfway between gates, and the outer ones as far outside.
foreach {name w l fingers pad gate_net nets} $devices {
    lassign $at($name) x y
    lassign $ring($name) rx ry
    lassign [paint_box mvnmos [expr {$x - $rx}] [expr {$y - 0.01}] [expr {$x + $rx}] [expr {$y + 0.01}]] g1 - g2 -
    set space [expr {($g2 - $g1 - $fingers * $l) / ($fingers - 1)}]
    set pitch [expr {$l + $space}]
    set strips($name) {}
    set gates($name) {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend strips($name) [expr {$g1 + $index * $pitch - $space / 2.0}]
    }
    for {set index 0} {$index < $fingers} {incr index} {
        lappend gates($name) [expr {$g1 + $index * $pitch + $l / 2.0}]
    }
    set first [lindex $strips($name) 0]
    lassign [paint_box metal1 [expr {$first - 0.01}] [expr {$y - $ry + 0.3}] [expr {$first + 0.01}] [expr {$y + $ry - 0.3}]] - t1 - t2
    set strip_span($name) [list $t1 $t2]
    lassign [paint_box metal1 [expr {$first - $space / 2.0}] [expr {$y - 0.01}] [expr {$first + $space / 2.0}] [expr {$y + 0.01}]] s1 - s2 -
    set strip_width($name) [expr {$s2 - $s1}]
    set gate_x [lindex $gates($name) 0]
    # Put each gate via on the pad's outer edge, away from the strips
    if {$pad eq "top"} {
        lassign [paint_box metal1 [expr {$gate_x - 0.01}] $t2 [expr {$gate_x + 0.01}] [expr {$y + $ry - 0.3}]] - p1 - p2
        set pad_y($name) [expr {$p1 + $via_size / 2.0}]
    } else {
        lassign [paint_box metal1 [expr {$gate_x - 0.01}] [expr {$y - $ry + 0.3}] [expr {$gate_x + 0.01}] $t1] - p1 - p2
        set pad_y($name) [expr {$p2 - $via_size / 2.0}]
    }
    set pad_span($name) [list $p1 $p2]
}

# Tracks inside the devices
# mid and col cross the strips where both devices' diffusions overlap.
set low [tcl::mathfunc::max {*}[lmap name [array names strip_span] {lindex $strip_span($name) 0}]]
set high [tcl::mathfunc::min {*}[lmap name [array names strip_span] {lindex $strip_span($name) 1}]]
set mid_y [snap_um [expr {$low + ($high - $low) / 4.0}]]
set col_y [snap_um [expr {$high - ($high - $low) / 4.0}]]
set top 0.0
foreach name [array names at] {
    set top [expr {max($top, [lindex $at($name) 1] + [lindex $ring($name) 1] + [lindex $outline($name) 1])}]
}
set height [expr {ceil(($top + $margin) * 10.0) / 10.0}]

# Vss rail across the cell
hwire metal1 $vss_y 0 $width $rail_height

# Join each device's gate pads and bring them to their shared line
foreach {name w l fingers pad gate_net nets} $devices {
    lassign $pad_span($name) p1 p2
    rect metal1 [lindex $gates($name) 0] $p1 [lindex $gates($name) end] $p2
    foreach x $gates($name) {
        via1 $x $pad_y($name)
    }
    hwire metal2 $pad_y($name) 0 $width $line_width
    set line_y($gate_net) $pad_y($name)
}

# Wire the strips by net
# Vss strips drop to the ring's bottom side, which lies on the rail.
foreach {name w l fingers pad gate_net nets} $devices {
    foreach x $strips($name) net $nets {
        switch $net {
            mid {via1 $x $mid_y}
            col {via1 $x $col_y}
            vss {vwire metal1 $x $vss_y [lindex $strip_span($name) 0] $strip_width($name)}
        }
    }
}
set mid_x [list]
foreach {name w l fingers pad gate_net nets} $devices {
    foreach x $strips($name) net $nets {
        if {$net eq "mid"} {lappend mid_x $x}
    }
}
hwire metal2 $mid_y [tcl::mathfunc::min {*}$mid_x] [tcl::mathfunc::max {*}$mid_x] $line_width

# Take col from the cascode's drains to its track, through the cell
hwire metal2 $col_y [lindex $strips(cas) 1] $col_x $line_width
via2 $col_x $col_y
vwire metal3 $col_x 0 $height $col_width

# Label the ports on metal in the top cell, in the schematic's order
set pins [list \
    col metal3 $col_x [expr {$height - 0.3}] \
    vbn metal2 0.3 $line_y(vbn) \
    vbnc metal2 0.3 $line_y(vbnc) \
    vss metal1 0.3 $vss_y]
foreach {net layer x y} $pins {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# Label the node between the devices
box values [format %.3fum [expr {[lindex $mid_x 0] - 0.1}]] [format %.3fum [expr {$mid_y - 0.1}]] \
    [format %.3fum [expr {[lindex $mid_x 0] + 0.1}]] [format %.3fum [expr {$mid_y + 0.1}]]
label mid c metal2

# Write the column load
puts [format "col_load: %.2f x %.2f um" $width $height]
puts [format "col_load: col on metal3 at x = %.3f um, vertical" $col_x]
foreach net {vbn vbnc} {
    puts [format "col_load: %s on metal2 at y = %.3f um, across" $net $line_y($net)]
}
puts [format "col_load: vss on metal1 from y = 0 to %.3f um, across" $rail_height]
select top cell
drc style drc(full)
drc check
drc catchup
puts "col_load: [drc list count total] DRC errors in Magic"
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "col_load: wrote $gds_path"
quit -noprompt
