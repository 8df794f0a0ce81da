# CDS core: a 40 um strip with the unit array below the two amplifiers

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

# Amplifier stack
# Port B's amplifier sits on the array, port A's above it upside down, so
# both face the channel between them, where their bias pins meet.
set lower_gap 6.0
set channel 10.6
set level_pitch 0.8

# Lines on metal4 past the amplifiers, at their x
set side_lines {outa -12.9 outb 12.9 vbn -13.65 vbnc -14.4 vbp -15.15 vbpc -15.9 cola -16.65 vref 13.65 colb 16.65}

# Levels below the lower amplifier, bottom first, each on metal3
set lower_levels {colb cola vref outb outa}

# Levels of the channel, bottom first: layer and net
# A vss line runs between each summing level and the next output level.
set channel_levels {
    metal3 outb metal3 sumb metal3 shieldb metal3 suma metal3 shielda metal3 outa
    metal4 vbpc metal4 vbp metal4 vbnc metal4 vbn metal4 vref
}

# Place a cell with its bounding box's lower-left corner at x y
proc place_cell {cell name x y flip} {
    box values 0 0 0 0
    set instance [getcell $cell]
    select cell $instance
    identify $name
    if {$flip} {upsidedown}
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
lassign [box values] array_x1 array_y1
ota_fc_draw
snap internal
units internal

# Read the OTA and its pins
load ota_fc
select top cell
lassign [box values] ota_x1 ota_y1 ota_x2 ota_y2
set ota_width [expr {($ota_x2 - $ota_x1) / 200.0}]
set ota_height [expr {($ota_y2 - $ota_y1) / 200.0}]
foreach net {inp inn out vbn vbnc vbp vbpc vdda vss} {
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    set ota_pin($net) [expr {(($x1 + $x2) / 2.0 - $ota_x1) / 200.0 - $ota_width / 2.0}]
    set pin_depth [expr {($ota_y2 - $y1) / 200.0}]
}
puts "cds_core: OTA $ota_width x $ota_height um"

# Place the array and the amplifiers
load cds_core -silent
snap internal
units internal
place_cell cds_array array [expr {$array_x1 / 200.0}] [expr {$array_y1 / 200.0}] 0
set lower_y [expr {$array_top + $lower_gap}]
set upper_y [expr {$lower_y + $ota_height + $channel}]
set core_top [expr {$upper_y + $ota_height}]
place_cell ota_fc ota_b [expr {-$ota_width / 2.0}] $lower_y 0
place_cell ota_fc ota_a [expr {-$ota_width / 2.0}] $upper_y 1
set pin_b [expr {$lower_y + $ota_height}]
set pin_a $upper_y

# Bring the array's upward tracks out to their side lines
set index 0
foreach net $lower_levels {
    set y [expr {$array_top + 1.6 + $index * $level_pitch}]
    incr index
    lassign [dict get $array_pins $net] layer x
    set side [dict get $side_lines $net]
    vwire metal2 $x $array_top [expr {$y + 0.24}] 0.3
    via v2 $x $y
    hwire metal3 $y $x $side 0.3
    via v3 $side $y
    set side_bottom($net) $y
}

# Lay out the channel levels
set index 0
foreach {layer net} $channel_levels {
    set level($net) [expr {$pin_b + 0.8 + $index * $level_pitch}]
    incr index
}

# Run the side lines up to their levels or the top edge
# The outputs end in the channel, the bias lines start there, and the
# inputs and vref run from the array to the top edge.
foreach {net x} $side_lines {
    set from [expr {([info exists side_bottom($net)] ? $side_bottom($net) : $level($net)) - 0.15}]
    set to [expr {[string match out* $net] ? $level($net) : $core_top}]
    vwire metal4 $x $from $to 0.3
}

# Join each amplifier output to its side line
foreach port {b a} {
    set net out$port
    set y $level($net)
    set x $ota_pin(out)
    via v3 [dict get $side_lines $net] $y
    hwire metal3 $y [dict get $side_lines $net] $x 0.3
    via v2 $x $y
    if {$port eq "b"} {
        vwire metal2 $x [expr {$pin_b - $pin_depth}] [expr {$y + 0.24}] 0.4
    } else {
        vwire metal2 $x [expr {$y - 0.24}] [expr {$pin_a + $pin_depth}] 0.4
    }
    label_port $net metal3 [expr {($x + [dict get $side_lines $net]) / 2.0}] $y
}

# Join each summing spine to its amplifier's inverting input
foreach port {b a} {
    set net sum$port
    set y $level($net)
    set spine $spine_x(sum$port)
    set x $ota_pin(inn)
    set drop [expr {$spine < 0 ? -11.5 : 11.5}]
    vwire metal5 $spine $array_top [expr {$y + 0.8}] 1.6
    hwire metal5 $y $spine $drop 1.6
    via v4 $drop $y
    via v3 $drop $y
    hwire metal3 $y $drop $x 0.3
    via v2 $x $y
    if {$port eq "b"} {
        vwire metal2 $x [expr {$pin_b - $pin_depth}] [expr {$y + 0.24}] 0.4
    } else {
        vwire metal2 $x [expr {$y - 0.24}] [expr {$pin_a + $pin_depth}] 0.4
    }
}

# Draw the shields of the summing levels and tie them to the vss pins
foreach net {shielda shieldb} {
    set y $level($net)
    hwire metal3 $y -12.5 12.5 0.3
    via v2 $ota_pin(vss) $y
}

# Join the bias pins of the two amplifiers and take each to its side line
set pin_nets {inp vref vbn vbn vbnc vbnc vbp vbp vbpc vbpc vdda vdda vss vss}
foreach {pin net} $pin_nets {
    set x $ota_pin($pin)
    vwire metal2 $x [expr {$pin_b - $pin_depth}] [expr {$pin_a + $pin_depth}] 0.4
    if {![info exists level($net)]} continue
    set y $level($net)
    via v2 $x $y
    via v3 $x $y
    set side [dict get $side_lines $net]
    hwire metal4 $y $x [expr {$side + ($side < $x ? -0.15 : 0.15)}] 0.3
}

# Tie the amplifiers' rails to the supply lines at the edges
# Each amplifier's rails span its width on metal1, vss at its outer end and
# vdda at the channel's side.
foreach {net y} [list vss $lower_y vdda $pin_b vdda $pin_a vss $core_top] {
    set sign [expr {$net eq "vss" ? -1 : 1}]
    set inner [expr {$y == $lower_y || $y == $pin_a ? $y + 0.35 : $y - 0.35}]
    hwire metal1 $inner [expr {$sign * $ota_width / 2.0}] [expr {$sign * 19.7}] 0.5
}
foreach net {vss vdda} sign {-1 1} {
    vwire metal1 [expr {$sign * 19.7}] $array_top $core_top 0.3
}

# Label the ports on metal in the top cell
# Ports that live inside the array get a short tab over their line.
foreach net $core_ports {
    if {$net in {outa outb}} continue
    if {[dict exists $side_lines $net] && ![string match out* $net]} {
        set x [dict get $side_lines $net]
        rect metal4 [expr {$x - 0.15}] [expr {$core_top - 0.6}] [expr {$x + 0.15}] $core_top
        label_port $net metal4 $x [expr {$core_top - 0.3}]
        continue
    }
    lassign [dict get $array_pins $net] layer x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.3}]
    label_port $net $layer $x $y
}

# Write the core
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cds_core: %.1f x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "cds_core: wrote $gds_path"
quit -noprompt
