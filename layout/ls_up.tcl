# Trim level shifter layout

if {![info exists gds_path]} {
    set gds_path [expr {[info exists env(LS_UP_GDS)] ? $env(LS_UP_GDS) : "build/layout/ls_up.gds"}]
}
units microns
snap internal

# Cell outline
# Half the slice pitch, so two shifters sit side by side. Rows mirror about
# their rails: vss and its p-tap on the bottom edge, vdda and the n-well on
# the top edge.
set width 20.0
set height 7.3
set rail_height 0.8

# Devices: name, generator, finger width, length, fingers, column, drain
# strip, and the y of the diffusion edge that faces the channel
# The w = 3 devices are two fingers of 1.5 um, which keeps the cell under
# 7.5 um tall and halves their drain capacitance. The thin NMOS sits 0.2 um
# lower than the rest, which clears its strips from the via on its gate.
set devices {
    inn    nfet_01v8       0.5   0.3  1  thin    right   2.4
    inp    pfet_01v8       1     0.3  1  thin    right   4.75
    pdn_b  nfet_g5v0d10v5  1.5   0.5  2  left    middle  2.6
    pup_b  pfet_g5v0d10v5  0.42  1    1  left    right   4.75
    pdn    nfet_g5v0d10v5  1.5   0.5  2  right   middle  2.6
    pup    pfet_g5v0d10v5  0.42  1    1  right   left    4.75
    outn   nfet_g5v0d10v5  1.5   0.5  1  out     right   2.6
    outp   pfet_g5v0d10v5  1.5   0.5  2  out     middle  4.75
    outbn  nfet_g5v0d10v5  1.5   0.5  1  outb    right   2.6
    outbp  pfet_g5v0d10v5  1.5   0.5  2  outb    middle  4.75
}

# Drain column of each inverter, x in um
# The thin-oxide inverter sits in its own VDDL well at the left. The 5 V
# devices start 2 um past that well, the HV to LV n-well spacing, and the
# cell's right edge carries the vdda well so that the next cell's VDDL well
# is 2.2 um away.
set columns {thin 3.8 left 8.5 right 11.5 out 14.5 outb 17.5}
set vddl_well {2.2 4.3}
set vdda_well_left 6.35

# Metal2 tracks between the rows, bottom to top, each with its taps
# A gate tap drops a via onto the device's first pad; a drain tap meets the
# column's metal3.
set tracks {
    in      {gate inn  gate pdn_b}
    inb     {drain thin  gate pdn}
    latchb  {drain left  gate pup  gate outn}
    latch   {drain right  gate pup_b  gate outbn}
}

# Track of the in pin, x in um
# out and outb leave on their drain columns.
set in_x 5.5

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
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

# Paint a tap strip with a row of contacts along its length, up to metal1
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
        rect locali [expr {$x1 + 0.04}] [expr {$ym - 0.085}] [expr {$x2 - 0.04}] [expr {$ym + 0.085}]
        rect viali [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
        rect metal1 [expr {$x1 + 0.06}] [expr {$ym - 0.145}] [expr {$x2 - 0.06}] [expr {$ym + 0.145}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
        rect locali [expr {$xm - 0.085}] [expr {$y1 + 0.04}] [expr {$xm + 0.085}] [expr {$y2 - 0.04}]
        rect viali [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
        rect metal1 [expr {$xm - 0.145}] [expr {$y1 + 0.06}] [expr {$xm + 0.145}] [expr {$y2 - 0.06}]
    }
}

# Read the bounding box of one layer's paint on a search line or box
proc paint_box {layer x1 y1 x2 y2} {
    select clear
    box values [format %.3fum [expr {$x1 - 0.005}]] [format %.3fum [expr {$y1 - 0.005}]] \
        [format %.3fum [expr {$x2 + 0.005}]] [format %.3fum [expr {$y2 + 0.005}]]
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc snap_um {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Start from an empty cell
if {[cellname list exists ls_up] ne "0"} {
    cellname delete ls_up
}
cellname create ls_up
load ls_up -silent
units microns
snap internal

# Generate every device away from the cell
# Gate pads face the channel between the rows: NMOS pads on top, PMOS below.
set parking 0
foreach {name generator w l fingers column drain edge} $devices {
    incr parking 10
    box values ${parking}um -50um ${parking}um -50um
    set pads [expr {[string match n* $generator] ? "topc 1 botc 0" : "topc 0 botc 1"}]
    magic::gencell sky130::sky130_fd_pr__$generator $name w $w l $l nf $fingers guard 0 {*}$pads
    select cell $name
    set parked($name) [box values]
    select clear
}
select top cell
expand
select clear

# Read strips and pads from each parked device
# Strips span the diffusion, so a line just inside the metal's edge away
# from the pads crosses every strip and no pad.
foreach {name generator w l fingers column drain edge} $devices {
    lassign $parked($name) x1 y1 x2 y2
    set nmos [string match n* $generator]
    lassign [paint_box metal1 $x1 $y1 $x2 $y2] - m1 - m2
    set y_line [expr {$nmos ? $m1 + 0.05 : $m2 - 0.05}]
    lassign [paint_box metal1 $x1 $y_line $x2 $y_line] s1 - s2 -
    lassign [paint_box metal1 $s1 $y_line [expr {$s1 + 0.3}] $y_line] - - s1_right -
    set strip_width [expr {$s1_right - $s1}]
    set pitch [expr {($s2 - $s1 - $strip_width) / $fingers}]
    set first [expr {$s1 + $strip_width / 2.0}]
    lassign [paint_box metal1 $first $y1 $first $y2] - t1 - t2
    set gate_x [expr {$first + $pitch / 2.0}]
    lassign [paint_box metal1 $gate_x $y1 $gate_x $y2] - p1 - p2
    lassign [paint_box metal1 $gate_x [expr {($p1 + $p2) / 2.0}] [expr {$first + $pitch}] [expr {($p1 + $p2) / 2.0}]] - - pad_right -

    # Move the drain strip onto its column and the diffusion onto its row
    set index [dict get {left 0 middle 1 right 1} $drain]
    set dx [snap_um [expr {[dict get $columns $column] - ($first + $index * $pitch)}]]
    set dy [snap_um [expr {$edge - ($nmos ? $t2 : $t1)}]]
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
    select clear

    set strips($name) {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend strips($name) [expr {$first + $strip * $pitch + $dx}]
    }
    set drain_x($name) [lindex $strips($name) $index]
    set strip_half($name) [expr {$strip_width / 2.0}]
    set span($name) [list [expr {$t1 + $dy}] [expr {$t2 + $dy}]]
    set pad($name) [list [expr {$gate_x + $dx}] [expr {$p1 + $dy}] [expr {$p2 + $dy}] \
        [expr {$pad_right - $gate_x}] [expr {$pitch * ($fingers - 1)}]]
}

# Rails and taps
# vss and vdda run the full width on metal1 and vddl on metal2 over the
# PMOS row, so abutted cells share all three.
set vss_y [expr {$rail_height / 2.0}]
set vdda_y [expr {$height - $rail_height / 2.0}]
set vddl_y [expr {$height - 1.25}]
hwire metal1 $vss_y 0 $width $rail_height
hwire metal1 $vdda_y 0 $width $rail_height
hwire metal2 $vddl_y 0 $width 0.4

# The p-tap stops 0.185 um inside the cell, the growth of the thick-oxide
# marker around it, so the marker meets the neighbour's at the cell edge.
# At 0.47 um tall it gives the marker its 0.84 um minimum width.
tap mvpsubdiff mvpsubdiffcont 0.185 0.185 [expr {$width - 0.185}] 0.655
tap mvnsubdiff mvnsubdiffcont [expr {$vdda_well_left + 0.4}] [expr {$height - 0.72}] \
    [expr {$width - 0.4}] [expr {$height - 0.38}]

# Wells
# The VDDL well closes 0.85 um below the top edge, so mirrored rows keep
# their VDDL wells 1.7 um apart.
lassign $vddl_well well_left well_right
rect nwell $vdda_well_left 3.3 $width $height
rect nwell $well_left 4.35 $well_right [expr {$height - 0.85}]
lassign $span(inp) t1 t2
tap nsubdiff nsubdiffcont [expr {$well_left + 0.2}] $t1 [expr {$well_left + 0.54}] $t2
set x_tap [expr {$well_left + 0.37}]
vwire metal1 $x_tap $t1 [expr {$vddl_y + 0.16}] 0.32
via1 $x_tap $vddl_y

# Join each gate's fingers, and tie sources to their rail
foreach {name generator w l fingers column drain edge} $devices {
    lassign $pad($name) x p1 p2 half reach
    rect metal1 [expr {$x - $half}] $p1 [expr {$x + $reach + $half}] $p2
    lassign $span($name) t1 t2
    foreach x_strip $strips($name) {
        if {$x_strip == $drain_x($name)} continue
        set x1 [expr {$x_strip - $strip_half($name)}]
        set x2 [expr {$x_strip + $strip_half($name)}]
        if {[string match n* $generator]} {
            rect metal1 $x1 $rail_height $x2 $t1
        } elseif {$name eq "inp"} {
            vwire metal1 $x_strip $t2 [expr {$vddl_y + 0.16}] 0.32
            via1 $x_strip $vddl_y
        } else {
            rect metal1 $x1 $t2 $x2 [expr {$height - $rail_height}]
        }
    }
}

# Gate columns of the three inverters on metal1
foreach {nmos pmos} {inn inp outn outp outbn outbp} {
    lassign $pad($nmos) x - top half
    rect metal1 [expr {$x - $half}] $top [expr {$x + $half}] [lindex $pad($pmos) 1]
}

# Drain columns on metal3, stacked down to each strip
set stacks {}
foreach {name generator w l fingers column drain edge} $devices {
    lassign $span($name) t1 t2
    set y [expr {[string match n* $generator] ? $t2 - 0.25 : $t1 + 0.25}]
    dict lappend stacks $column $drain_x($name) $y
}
dict for {column points} $stacks {
    lassign $points x y_n - y_p
    foreach y [list $y_n $y_p] {
        via1 $x $y
        via2 $x $y
    }
    vwire metal3 $x $y_n $y_p 0.4
}

# Channel tracks on metal2
# Tracks run at even steps from the NMOS pad line to the PMOS pad line, so
# the outer two land on pads without a jog.
set n_line [expr {([lindex $pad(pdn) 1] + [lindex $pad(pdn) 2]) / 2.0}]
set p_line [expr {([lindex $pad(pup) 1] + [lindex $pad(pup) 2]) / 2.0}]
set step [expr {($p_line - $n_line) / ([llength $tracks] / 2 - 1)}]
set index 0
foreach {net taps} $tracks {
    set y [expr {$n_line + $index * $step}]
    set track_y($net) $y
    incr index
    set xs {}
    foreach {kind target} $taps {
        if {$kind eq "drain"} {
            set x [dict get $columns $target]
            via2 $x $y
        } else {
            lassign $pad($target) x p1 p2
            set pad_y [expr {($p1 + $p2) / 2.0}]
            if {abs($pad_y - $y) > 0.01} {vwire metal1 $x $pad_y $y 0.23}
            via1 $x $y
        }
        lappend xs $x
    }
    hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.2
}

# Bring in up to metal3 beside the thin inverter
via2 $in_x $track_y(in)
vwire metal3 $in_x [expr {$track_y(in) - 0.5}] [expr {$track_y(in) + 0.5}] 0.3

# Label the ports in the schematic's order
set middle [expr {($track_y(inb) + $track_y(latchb)) / 2.0}]
set pins [list \
    in metal3 $in_x $track_y(in) \
    out metal3 [dict get $columns out] $middle \
    outb metal3 [dict get $columns outb] $middle \
    vdda metal1 [expr {$width / 2.0}] $vdda_y \
    vddl metal2 [expr {$width / 2.0}] $vddl_y \
    vss metal1 [expr {$width / 2.0}] $vss_y]
foreach {net layer x y} $pins {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# Write the shifter
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ls_up: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
drc style drc(full)
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    puts "ls_up: $why ([llength $boxes])"
}
puts "ls_up: $errors DRC errors in Magic"
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "ls_up: wrote $gds_path"
quit -noprompt
