# StrongARM comparator layout

if {![info exists gds_path]} {
    set gds_path [expr {[info exists env(CMP_SA_GDS)] ? $env(CMP_SA_GDS) : "build/layout/cmp_sa.gds"}]
}
units microns
snap internal

# Slice pitch and centre line
set width 40.0
set centre [expr {$width / 2.0}]
set gap 1.0

# Placement, bottom row first
# Each row lists its devices left to right: name, generator, w, l, gate,
# left strip, right strip, and where it sits (packed about the centre line,
# or at a fixed x). Devices marked top align their ring with the row's top.
# Every row mirrors about the centre line with m and p exchanged. The input
# pair is a common-centroid quad (inp1 and inp2 on one diagonal) between
# dummies whose terminals all sit on vss.
set rows {
    tail 1.6 {
        tail     nfet  4  0.5  clk   vss     tail    packed  bottom
    }
    lower 2.0 {
        dummyll  nfet  4  4    vss   vss     vss     packed  bottom
        inn2     nfet  4  4    inn   integp  tail    packed  bottom
        inp2     nfet  4  4    inp   tail    integm  packed  bottom
        dummylr  nfet  4  4    vss   vss     vss     packed  bottom
    }
    upper 1.0 {
        dummyul  nfet  4  4    vss   vss     vss     packed  bottom
        inp1     nfet  4  4    inp   integm  tail    packed  bottom
        inn1     nfet  4  4    inn   tail    integp  packed  bottom
        dummyur  nfet  4  4    vss   vss     vss     packed  bottom
    }
    latch 2.6 {
        cmpn     nfet  1  0.5  outm  vss     cmp     4.0     bottom
        latchnm  nfet  4  2    outp  integm  outm    packed  bottom
        latchnp  nfet  4  2    outm  outp    integp  packed  bottom
        dummyn   nfet  1  0.5  outp  dummy   vss     36.0    bottom
    }
    reset 2.6 {
        cmpp     pfet  2  0.5  outm  vddl    cmp     4.0     bottom
        resetim  pfet  1  0.5  clk   vdda    integm  packed  top
        resetom  pfet  1  0.5  clk   vdda    outm    packed  top
        latchpm  pfet  4  2    outp  vdda    outm    packed  bottom
        latchpp  pfet  4  2    outm  outp    vdda    packed  bottom
        resetop  pfet  1  0.5  clk   outp    vdda    packed  top
        resetip  pfet  1  0.5  clk   integp  vdda    packed  top
        dummyp   pfet  2  0.5  outp  dummy   vddl    36.0    bottom
    }
}

# Trunks on metal3 and pins
set trunk_x {vss 1.5 clk 7.0 clkr 33.0 inp 14.0 inn 26.0}
set trunk_width 0.4
set track_width 0.3
set rail_height 1.0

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

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc snap_um {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Read the selection's bounding box inside a search box
proc paint_box {layer x1 y1 x2 y2} {
    select clear
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# Start from an empty cell
# A stale cmp_sa.mag in the working folder would otherwise be read back in.
if {[cellname list exists cmp_sa] ne "0"} {
    cellname delete cmp_sa
}
cellname create cmp_sa
load cmp_sa -silent
units microns
snap internal

# Generate every device away from the drawing
# Rings carry metal1 on their left and right sides only, because vias on all
# four sides crowd the corners. The ties, the vss lines and the vdda rail
# meet those sides.
set parking 0
foreach {row gap_below devices} $rows {
    foreach {name type w l gate_net left right x align} $devices {
        incr parking 30
        box values ${parking}um -200um ${parking}um -200um
        magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l nf 1 guard 1 \
            viagl 100 viagr 100
        lassign [cellname list property [instance list celldef $name] FIXED_BBOX] - - rx2 ry2
        set ring($name) [list $rx2 $ry2]
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set found($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        set outline($name) [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
        select clear
        set device($name) [list $type $gate_net $left $right $row]
    }
}

# Stack the rows
# A row's band runs from its lowest ring line to the tallest ring above it.
set band_top 0.0
foreach {row gap_below devices} $rows {
    if {$row eq "tail"} {
        set bottom $gap_below
    } else {
        set bottom [expr {$band_top + $gap_below}]
    }
    set tallest 0.0
    foreach {name type w l gate_net left right x align} $devices {
        set tallest [expr {max($tallest, 2.0 * [lindex $ring($name) 1])}]
    }
    set band($row) [list $bottom [expr {$bottom + $tallest}]]
    set band_top [expr {$bottom + $tallest}]

    # Pack the centre devices outwards from the centre line
    set packed {}
    foreach {name type w l gate_net left right x align} $devices {
        if {$x eq "packed"} {lappend packed $name}
    }
    set span [expr {$gap * ([llength $packed] - 1)}]
    foreach name $packed {
        set span [expr {$span + 2.0 * [lindex $ring($name) 0]}]
    }
    set edge [expr {$centre - $span / 2.0}]
    foreach name $packed {
        set half [lindex $ring($name) 0]
        set column($name) [expr {$edge + $half}]
        set edge [expr {$edge + 2.0 * $half + $gap}]
    }

    # Move each device to its place
    foreach {name type w l gate_net left right x align} $devices {
        if {$x ne "packed"} {set column($name) $x}
        set half_y [lindex $ring($name) 1]
        if {$align eq "top"} {
            set y [expr {$bottom + $tallest - $half_y}]
        } else {
            set y [expr {$bottom + $half_y}]
        }
        set x [snap_um $column($name)]
        set y [snap_um $y]
        lassign $found($name) fx fy
        select cell $name
        set dx [expr {$x - $fx}]
        set dy [expr {$y - $fy}]
        move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
        move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
        select clear
        set at($name) [list $x $y]
    }
}
select top cell
expand
select clear

# Read each device's strips and gate pads from the placed cell
foreach name [array names at] {
    lassign $at($name) x y
    lassign $ring($name) hx hy
    lassign [paint_box metal1 [expr {$x + 0.01}] [expr {$y - 0.01}] [expr {$x + $hx - 0.3}] [expr {$y + 0.01}]] s1 - s2 -
    set strip_offset [expr {($s1 + $s2) / 2.0 - $x}]
    set strip($name,left) [expr {$x - $strip_offset}]
    set strip($name,right) [expr {$x + $strip_offset}]
    set strip($name,half) [expr {($s2 - $s1) / 2.0}]
    lassign [paint_box metal1 [expr {$x + $strip_offset - 0.01}] [expr {$y - $hy + 0.3}] \
        [expr {$x + $strip_offset + 0.01}] [expr {$y + $hy - 0.3}]] - t1 - t2
    set strip($name,span) [list $t1 $t2]
    lassign [paint_box metal1 [expr {$x - 0.01}] [expr {$y + 0.01}] [expr {$x + 0.01}] [expr {$y + $hy - 0.3}]] - p1 - p2
    set pad_offset [expr {$p1 - $y}]
    set pad_height [expr {$p2 - $p1}]
    # Via centres on each gate pad, grown away from the diffusion
    set gate($name,top) [expr {$y + $pad_offset + 0.16}]
    set gate($name,bottom) [expr {$y - $pad_offset - 0.16}]
    set gate($name,top_edge) [expr {$y + $pad_offset + $pad_height}]
    set gate($name,bottom_edge) [expr {$y - $pad_offset - $pad_height}]
}

proc strip_x {name side} {
    global strip
    return $strip($name,$side)
}

proc gate_y {name side} {
    global gate
    return $gate($name,$side)
}

proc centre_y {name} {
    global at
    return [lindex $at($name) 1]
}

proc centre_x {name} {
    global at
    return [lindex $at($name) 0]
}

proc ring_line {name side} {
    global at ring
    lassign $at($name) x y
    lassign $ring($name) hx hy
    switch $side {
        left {return [expr {$x - $hx}]}
        right {return [expr {$x + $hx}]}
        bottom {return [expr {$y - $hy}]}
        top {return [expr {$y + $hy}]}
    }
}

# Tie each strip on the body net to its ring side
# Dummies get one metal1 plate over strips and gate, down to the ring.
foreach name [array names device] {
    lassign $device($name) type gate_net left_net right_net row
    set body [expr {$type eq "nfet" ? "vss" : "vdda"}]
    if {$name in {cmpp dummyp}} {set body vddl}
    lassign $strip($name,span) t1 t2
    set y [centre_y $name]
    set half [expr {min(0.6, ($t2 - $t1) / 2.0 - 0.05)}]
    if {$gate_net eq "vss" && $left_net eq "vss" && $right_net eq "vss"} {
        rect metal1 [expr {[strip_x $name left] - $strip($name,half)}] [ring_line $name bottom] \
            [expr {[strip_x $name right] + $strip($name,half)}] $gate($name,top_edge)
        continue
    }
    if {$left_net eq $body} {
        rect metal1 [ring_line $name left] [expr {$y - $half}] [expr {[strip_x $name left] + $strip($name,half)}] [expr {$y + $half}]
    }
    if {$right_net eq $body} {
        rect metal1 [expr {[strip_x $name right] - $strip($name,half)}] [expr {$y - $half}] [ring_line $name right] [expr {$y + $half}]
    }
}

# Supply rails
# Rails run the full width on metal1, so abutted slices share them.
set reset_top [lindex $band(reset) 1]
set vdda_y [expr {$reset_top + $rail_height / 2.0 - 0.15}]
set vddl_y [expr {$vdda_y + $rail_height + 0.5}]
set height [expr {$vddl_y + $rail_height / 2.0}]
set vss_y [expr {$rail_height / 2.0}]
hwire metal1 $vss_y 0 $width $rail_height
hwire metal1 $vdda_y 0 $width $rail_height
hwire metal1 $vddl_y 0 $width $rail_height

# Shared n-well of the vdda devices
set well {}
foreach name {resetim resetom latchpm latchpp resetop resetip} {
    lassign $at($name) x y
    lassign $outline($name) hx hy
    lappend well [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
}
set wx1 [tcl::mathfunc::min {*}[lmap part $well {lindex $part 0}]]
set wy1 [tcl::mathfunc::min {*}[lmap part $well {lindex $part 1}]]
set wx2 [tcl::mathfunc::max {*}[lmap part $well {lindex $part 2}]]
set wy2 [tcl::mathfunc::max {*}[lmap part $well {lindex $part 3}]]
rect nwell $wx1 $wy1 $wx2 $wy2

# Vss lines on the nfet rows' ring lines, joined by edge trunks
# The quad rows get a line on both ring lines, so the tracks that cross
# the lower row above and below its centre see the same metal around them.
set vss_left [dict get $trunk_x vss]
set vss_right [expr {$width - $vss_left}]
rect metal1 [ring_line tail left] $rail_height [ring_line tail right] [expr {[ring_line tail bottom] + 0.3}]
set vss_lines [list [lindex $band(lower) 0] [lindex $band(lower) 1] \
    [lindex $band(upper) 0] [lindex $band(upper) 1] [lindex $band(latch) 0]]
foreach y $vss_lines {
    hwire metal1 $y $vss_left $vss_right 0.4
    foreach x [list $vss_left $vss_right] {
        stack $x $y
    }
}
foreach x [list $vss_left $vss_right] {
    stack $x $vss_y
    vwire metal3 $x $vss_y [lindex $band(latch) 0] $trunk_width
}

# Clock: tail gate and the four reset gates, on two mirrored trunks
set clk_left [dict get $trunk_x clk]
set clk_right [dict get $trunk_x clkr]
set y_clk_tail [gate_y tail bottom]
set y_clk_reset [gate_y resetim bottom]
via1 [centre_x tail] $y_clk_tail
hwire metal2 $y_clk_tail $clk_left $clk_right $track_width
foreach name {resetim resetom resetop resetip} {
    via1 [centre_x $name] $y_clk_reset
}
hwire metal2 $y_clk_reset $clk_left $clk_right $track_width
foreach x [list $clk_left $clk_right] {
    via2 $x $y_clk_tail
    via2 $x $y_clk_reset
    vwire metal3 $x $y_clk_tail $y_clk_reset $trunk_width
}
vwire metal3 $clk_left 0 $y_clk_tail $trunk_width

# Tail: pair sources to the tail device's drain
set x_tail [strip_x tail right]
set y_tail_drain [expr {[centre_y tail] + 1.0}]
stack $x_tail $y_tail_drain
foreach {row left_name right_name} {lower inn2 inp2 upper inp1 inn1} {
    set y [centre_y $left_name]
    via1 [strip_x $left_name right] $y
    via1 [strip_x $right_name left] $y
    hwire metal2 $y [strip_x $left_name right] [strip_x $right_name left] $track_width
    via2 $x_tail $y
}
vwire metal3 $x_tail $y_tail_drain [centre_y inp1] $trunk_width

# Inputs: gate pads to the input trunks
set x_inp [dict get $trunk_x inp]
set x_inn [dict get $trunk_x inn]
set inputs [list inp inp1 top $x_inp inp inp2 bottom $x_inp inn inn1 top $x_inn inn inn2 top $x_inn]
foreach {net name side x} $inputs {
    set y [gate_y $name $side]
    via1 [centre_x $name] $y
    hwire metal2 $y [centre_x $name] $x $track_width
    via2 $x $y
}
vwire metal3 $x_inp 0 [gate_y inp1 top] $trunk_width
vwire metal3 $x_inn 0 [gate_y inn1 top] $trunk_width

# Integrating nodes: pair drains, latch sources and reset drains
# Each side's trunk runs under its reset device's drain. In the lower row
# both tracks cross the quad, integm's below the centre and integp's above.
# integm's sits 0.1 um nearer the centre because the two nodes then extract
# within 0.02 fF of each other; the offset moves by about 11 mV per fF of
# difference, and at 1 um each way integm carried 0.05 fF more.
set x_integm [strip_x resetim right]
set x_integp [strip_x resetip left]
set integrating [list \
    $x_integm inp1 left -1.0  $x_integm inp2 right -0.9  $x_integm latchnm left -1.0 \
    $x_integp inn1 right -1.0  $x_integp inn2 left 1.0  $x_integp latchnp right -1.0]
foreach {x name side offset} $integrating {
    set y [expr {[centre_y $name] + $offset}]
    via1 [strip_x $name $side] $y
    hwire metal2 $y [strip_x $name $side] $x $track_width
    via2 $x $y
}
foreach {x name} [list $x_integm resetim $x_integp resetip] {
    set y [centre_y $name]
    stack $x $y
    vwire metal3 $x [expr {[centre_y inp2] - 1.0}] $y $trunk_width
}

# Latch outputs
# Drains meet on metal3 columns; the cross-coupled gates and the inverter
# gates are metal1 columns through the channel, tied by one metal2 track each.
set channel_low [lindex $band(latch) 1]
set channel_high [lindex $band(reset) 0]
set channel_mid [expr {($channel_low + $channel_high) / 2.0}]
set outputs {
    outm latchnm latchpm resetom right latchnp latchpp cmpn cmpp 0.4
    outp latchnp latchpp resetop left latchnm latchpm dummyn dummyp -0.4
}
foreach {net nmos pmos reset side gate_n gate_p inverter_n inverter_p offset} $outputs {
    set x [strip_x $nmos [expr {$side eq "right" ? "right" : "left"}]]
    set y_n [expr {[centre_y $nmos] + 0.5}]
    set y_p [expr {[lindex $strip($pmos,span) 0] + 0.5}]
    stack $x $y_n
    stack $x $y_p
    vwire metal3 $x $y_n $y_p $trunk_width

    # Reset drain to the latch drain
    set y_r [centre_y $reset]
    set x_r [strip_x $reset [expr {$side eq "right" ? "right" : "left"}]]
    via1 $x_r $y_r
    via1 $x $y_r
    hwire metal2 $y_r $x_r $x $track_width

    # Gate columns
    set y_track [expr {$channel_mid + $offset}]
    set ends {}
    foreach {lower upper} [list $gate_n $gate_p $inverter_n $inverter_p] {
        set xg [centre_x $lower]
        vwire metal1 $xg $gate($lower,top_edge) $gate($upper,bottom_edge) 0.3
        via1 $xg $y_track
        lappend ends $xg
    }
    via2 $x $y_track
    hwire metal2 $y_track [lindex $ends 0] [lindex $ends 1] $track_width
}

# Output inverters
# The dummy inverter is drawn as the cmp inverter is; only cmp leaves the cell.
foreach {net nmos pmos side} {cmp cmpn cmpp right dummy dummyn dummyp left} {
    set x [strip_x $nmos $side]
    set y_n [centre_y $nmos]
    set y_p [centre_y $pmos]
    stack $x $y_n
    stack $x $y_p
    set end [expr {$net eq "cmp" ? $height : $y_p}]
    vwire metal3 $x $y_n $end $trunk_width
}

# Vddl to the inverter rings
foreach {name side} {cmpp left dummyp right} {
    set x [ring_line $name $side]
    set y [expr {[ring_line $name top] - 0.3}]
    via1 $x $y
    via1 $x $vddl_y
    vwire metal2 $x $y $vddl_y $track_width
}

# Label the ports on metal in the top cell, in the schematic's order
set pins [list \
    inp metal3 $x_inp 0.3 \
    inn metal3 $x_inn 0.3 \
    clk metal3 $clk_left 0.3 \
    cmp metal3 [strip_x cmpn right] [expr {$height - 0.3}] \
    vdda metal1 $centre $vdda_y \
    vddl metal1 $centre $vddl_y \
    vss metal1 $centre $vss_y]
foreach {net layer x y} $pins {
    box values [format %.3fum [expr {$x - 0.15}]] [format %.3fum [expr {$y - 0.15}]] \
        [format %.3fum [expr {$x + 0.15}]] [format %.3fum [expr {$y + 0.15}]]
    label $net c $layer
    port make
}

# Label the probed inner nets
set probes [list \
    integm metal3 $x_integm [centre_y latchnm] \
    integp metal3 $x_integp [centre_y latchnp] \
    tail metal3 $x_tail [expr {([centre_y inp2] + [centre_y inp1]) / 2.0}] \
    outm metal3 [strip_x latchnm right] $channel_mid \
    outp metal3 [strip_x latchnp left] $channel_mid]
foreach {net layer x y} $probes {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $net c $layer
}

# Write the comparator
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cmp_sa: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
drc style drc(full)
drc check
drc catchup
puts "cmp_sa: [drc list count total] DRC errors in Magic"
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "cmp_sa: wrote $gds_path"
quit -noprompt
