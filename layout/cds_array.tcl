# CDS capacitor array and switches

# Unit placement, top row first
# Each code is a capacitor letter and its port. Every row holds one port, so
# its three top plates share one track. Port rows run A B B A down the strip
# and each port's rows mirror about the centre, with the reversed row at the
# mirror position, so every group of each port has its centroid at the
# centre and both ports fill the three columns alike. The single units (the
# bridge, bit 0, the half step and the bank dummy) sit in the four centre
# rows, mirrored between the ports. The ring is dummy units with both plates
# on vss, which LVS drops.
set placement {
    D   D   D   D   D
    D   5a  4a  5a  D
    D   5b  4b  5b  D
    D   Sb  Fb  Sb  D
    D   Sa  Fa  Sa  D
    D   5a  4a  5a  D
    D   5b  4b  5b  D
    D   Sb  Fb  Sb  D
    D   Sa  Fa  Sa  D
    D   5a  4a  5a  D
    D   5b  4b  5b  D
    D   3b  2b  3b  D
    D   3a  2a  3a  D
    D   5a  4a  5a  D
    D   5b  4b  5b  D
    D   Sb  Fb  Sb  D
    D   Sa  Fa  Sa  D
    D   5a  4a  5a  D
    D   5b  4b  5b  D
    D   3b  2b  3b  D
    D   3a  2a  3a  D
    D   5a  4a  5a  D
    D   5b  4b  5b  D
    D   Sb  Fb  Sb  D
    D   Sa  Fa  Sa  D
    D   5a  4a  5a  D
    D   5b  4b  5b  D
    D   5b  4b  5b  D
    D   5a  4a  5a  D
    D   1a  0a  Ha  D
    D   Hb  0b  1b  D
    D   1b  Mb  Cb  D
    D   Ca  Ma  1a  D
    D   5a  4a  5a  D
    D   5b  4b  5b  D
    D   5b  4b  5b  D
    D   5a  4a  5a  D
    D   Sa  Fa  Sa  D
    D   Sb  Fb  Sb  D
    D   5b  4b  5b  D
    D   5a  4a  5a  D
    D   3a  2a  3a  D
    D   3b  2b  3b  D
    D   5b  4b  5b  D
    D   5a  4a  5a  D
    D   Sa  Fa  Sa  D
    D   Sb  Fb  Sb  D
    D   5b  4b  5b  D
    D   5a  4a  5a  D
    D   3a  2a  3a  D
    D   3b  2b  3b  D
    D   5b  4b  5b  D
    D   5a  4a  5a  D
    D   Sa  Fa  Sa  D
    D   Sb  Fb  Sb  D
    D   5b  4b  5b  D
    D   5a  4a  5a  D
    D   Sa  Fa  Sa  D
    D   Sb  Fb  Sb  D
    D   5b  4b  5b  D
    D   5a  4a  5a  D
    D   D   D   D   D
}

# Plate nets of each capacitor letter, top plate first
set plates {
    S {sum% col%}
    F {sum% out%}
    C {sum% bridge%}
    5 {bridge% bit5%}
    4 {bridge% bit4%}
    3 {bridge% bit3%}
    2 {bridge% bit2%}
    1 {bridge% bit1%}
    0 {bridge% bit0%}
    H {bridge% bith%}
    M {bridge% vref}
    D {vss vss}
}
set unit_length {H 2.65 C 2.0}

# Columns: centre, and whether the unit is flipped
# The active columns sit 1.34 um (the kit's MiM cap to metal3 spacing) plus
# their plate margins apart. The outer active columns turn their top plates
# outwards and each dummy column turns its contact side to the strip's edge,
# so the array mirrors and abutted strips keep that spacing too.
set columns {-16.42 1 -8.1 0 0.0 0 8.1 1 16.42 0}
set row_pitch 6.9

# Top-plate spines on metal5 over the dummy columns: bridge outside, sum inside
# The bridge capacitor's top plate reaches its summing spine on metal5 over
# its own row, so the bridge track of that row does not take it.
set spines {bridgea -18.35 suma -14.6 bridgeb 18.35 sumb 14.6}

# Bottom-plate tracks on metal2 under each column: column, first x, step, nets
# A vss track runs between the column lines, the output lines and the bit
# lines of the two ports.
set tracks {
    1 -6.3  -0.6 {vss bit5a bit3a bit1a vss cola vss colb vss bit5b bit3b bit1b bithb vss}
    1 -17.4 -0.6 {vss bridgea vss}
    2 2.1   -0.6 {vss outa vss outb vss bit4a bit2a bit0a vss bit4b bit2b bit0b}
    2 3.4   0.6  {vref}
    3 6.3   0.6  {vss bit5a bit3a bit1a bitha vss bit5b bit3b bit1b vss colb vss cola vss}
    3 17.4  0.6  {vss bridgeb vss}
}

# Tracks that leave the array at its top, for the amplifiers and the inputs
set upward {1,cola 3,colb 2,outa 2,outb 2,vref}

# Bus lines on metal3 below the array, top first
set buses {
    vss outa vss outb vss cola vss colb vss
    bit5a bit4a bit3a bit2a bit1a bit0a bitha vss
    bit5b bit4b bit3b bit2b bit1b bit0b bithb vss vref
}
set bus_pitch 0.8

# Switch slots, left to right, and their rows, top first
# Each slot holds one bit's four switches, one a row, at one x: the bit line
# drops through the slot over every drain, and the two gate lines rise from
# the bottom. The end slot holds the autozero switch in the column rows and
# the bridge reset in the reference rows. Port B's bit lines pass port A's
# rows beside their slots, two of them under the summing spines, so those
# two are the bits that stay on vref while port B holds its code.
set slot_x {-17.5 -12.5 -7.5 -2.5 2.5 7.5 12.5 17.5}
set slots {
    a {end 5 4 3 2 1 0 h}
    b {h 5 1 2 3 4 0 end}
}
set switch_rows {
    coln nfet col  t
    colp pfet col  tb
    refn nfet vref tb
    refp pfet vref t
}
set switch_width {5 2 4 2 end 4}
set row_gap 1.6
set gate_offset {t -0.9 tb -1.5}
set gate_pass {t 1.6 tb 2.2}
set bit_pass 2.4

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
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

# Draw a via with metal around it
# Metal5 is at least 1.6 um wide, so the via4 pad takes that width.
proc via {kind x y} {
    array set layers {
        v1 {metal1 metal2 0.26 0.1 0.1}
        v2 {metal2 metal3 0.28 0.1 0.1}
        v3 {metal3 metal4 0.32 0.1 0.1}
        v4 {metal4 metal5 1.18 0.1 0.21}
    }
    lassign $layers($kind) lower upper size lower_pad upper_pad
    set half [expr {$size / 2.0}]
    foreach layer [list $lower $upper] pad [list $lower_pad $upper_pad] {
        set reach [expr {$half + $pad}]
        rect $layer [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]
    }
    rect [string map {v via} $kind] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal up to another
proc via_stack {x y from to} {
    foreach kind [lrange {v1 v2 v3 v4} [expr {$from - 1}] [expr {$to - 2}]] {
        via $kind $x $y
    }
}

proc label_port {net layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c $layer
    port make
}

# Nets of a unit code as {top bottom}
proc unit_nets {code} {
    global plates
    lassign [dict get $plates [string index $code 0]] top bottom
    set port [string index $code 1]
    return [list [string map [list % $port] $top] [string map [list % $port] $bottom]]
}

# Bounding box of the paint of one layer inside a search box
proc paint_box {layer x1 y1 x2 y2} {
    select clear
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select area $layer
    set found [select bbox]
    select clear
    return [lmap value $found {expr {$value / 200.0}}]
}

# Take a slot line from its bus line past the rest of the bus on metal4
proc drop {x from to} {
    via v3 $x $from
    vwire metal4 $x $from $to 0.3
    via_stack $x $to 2 4
}

# Place a generated cell with its centre at x y
proc place_centre {name x y flip} {
    select cell $name
    if {$flip} {sideways}
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[um $x] - ($x1 + $x2) / 2}]
    set dy [expr {[um $y] - ($y1 + $y2) / 2}]
    if {$dx >= 0} {move e ${dx}i} else {move w [expr {-$dx}]i}
    if {$dy >= 0} {move n ${dy}i} else {move s [expr {-$dy}]i}
    select clear
}

proc cds_array_draw {} {
    global placement plates unit_length columns row_pitch spines tracks upward buses bus_pitch
    global slot_x slots switch_rows switch_width row_gap gate_offset gate_pass bit_pass
    global array_pins array_top array_bottom spine_x

    load cds_array -silent
    snap internal
    units internal
    set array_pins [dict create]

    # Read the table
    set rows [list]
    foreach line [split [string trim $placement] "\n"] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    set row_count [llength $rows]
    puts "cds_array: $row_count rows of [llength [lindex $rows 0]] units"
    set column_count [expr {[llength $columns] / 2}]

    # Read the unit from the generator
    # The cell's box is the bottom plate. Its fixed box ends 0.2 um past the
    # MiM cap on the contact side, where the bottom-plate margin begins.
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe w 5 l 5 nx 1 ny 1
    set probe [instance list celldef probe]
    select cell probe
    delete
    load $probe
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] ux1 uy1 ux2 uy2
    lassign [lmap value [cellname list property $probe FIXED_BBOX] {expr {$value / 200.0}}] fx1 - fx2 -
    load cds_array
    set half_x [expr {($ux2 - $ux1) / 2.0}]
    set half_y [expr {($uy2 - $uy1) / 2.0}]
    set top_x [expr {($fx1 + $fx2) / 2.0}]
    set via_x [expr {($fx2 + $ux2) / 2.0}]

    # Rows and the channel above each
    # The top-plate track runs 0.3 um above the bottom-plate contacts of its
    # own row, and a vss shield runs between it and the row above.
    for {set row 0} {$row < $row_count} {incr row} {
        set row_y($row) [expr {-$row * $row_pitch}]
    }
    set track_dy [expr {$half_y + 0.44}]
    set shield_dy [expr {$track_dy + 0.65}]
    set pad_dy [expr {$half_y + 0.75}]

    # Place the units
    set column_x [list]
    foreach {x flip} $columns {lappend column_x $x}
    for {set row 0} {$row < $row_count} {incr row} {
        for {set column 0} {$column < $column_count} {incr column} {
            set code [lindex $rows $row $column]
            set x [lindex $columns [expr {2 * $column}]]
            set flip [lindex $columns [expr {2 * $column + 1}]]
            set y $row_y($row)
            set letter [string index $code 0]
            set length [expr {[dict exists $unit_length $letter] ? [dict get $unit_length $letter] : 5}]
            box values 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C${row}_$column w 5 l $length nx 1 ny 1
            place_centre C${row}_$column $x $y $flip
            set side [expr {$flip ? -1 : 1}]
            lassign [unit_nets $code] top bottom
            if {$top eq "vss"} {
                # Short the dummy's top plate to its bottom-plate contact
                rect metal4 [expr {$x + $side * 1.2}] [expr {$y - 0.5}] [expr {$x + $side * ($half_x - 0.3)}] [expr {$y + 0.5}]
                continue
            }
            set unit_top($row,$column) $top
            lappend bottoms $column [expr {$x + $side * $via_x}] $y $bottom
            set unit_side($row,$column) $side
        }
    }
    puts "cds_array: units placed"

    # Draw the top-plate tracks
    # A row's units rise on metal4 into the channel above, and its track runs
    # out to its port's side, where a via4 climbs to the spine.
    set first_row 1
    set last_row [expr {$row_count - 2}]
    foreach {net x} $spines {set spine_x($net) $x}
    for {set row $first_row} {$row <= $last_row} {incr row} {
        set y $row_y($row)
        set track_y [expr {$y + $track_dy}]
        set stubs [list]
        set nets [list]
        foreach key [array names unit_top $row,*] {
            set column [lindex [split $key ,] 1]
            set side $unit_side($row,$column)
            set stub_x [expr {[lindex $column_x $column] + $side * $top_x}]
            set top $unit_top($key)
            if {[string index [lindex $rows $row $column] 0] eq "C"} {
                set hop_x [expr {[lindex $column_x $column] - $side * ($half_x - $top_x)}]
                rect metal4 $hop_x [expr {$y - 0.5}] $stub_x [expr {$y + 0.5}]
                via v4 $hop_x $y
                hwire metal5 $y $hop_x $spine_x($top) 1.6
                continue
            }
            vwire metal4 $stub_x $y [expr {$track_y + 0.2}] 1.0
            lappend stubs $stub_x
            lappend nets $top
        }
        set nets [lsort -unique $nets]
        if {[llength $nets] != 1} {error "cds_array: row $row has top nets $nets"}
        set net [lindex $nets 0]
        set spine $spine_x($net)
        set far [expr {$spine < 0 ? [tcl::mathfunc::max {*}$stubs] + 0.5 : [tcl::mathfunc::min {*}$stubs] - 0.5}]
        hwire metal4 $track_y $far $spine 0.4
        via v4 $spine [expr {$y + $pad_dy}]

        # Shield the track from the row above, from the inner spine's pad to
        # the far dummy column, where it ties to that row's dummy
        set sign [expr {$spine < 0 ? 1 : -1}]
        set inner [expr {abs($spine_x(suma))}]
        set start [expr {-$sign * ($inner - 1.0)}]
        set end [expr {$sign * [lindex $columns 8]}]
        set shield_y [expr {$y + $shield_dy}]
        hwire metal4 $shield_y $start [expr {$end - $sign * 0.8}] 0.3
        vwire metal4 [expr {$end - $sign * 1.2}] [expr {$shield_y - 0.15}] [expr {$y + $row_pitch - $half_y + 1.0}] 0.8
    }

    # Tie the dummies together
    # A vss line runs down each edge over the dummies' contacts, and a bar
    # joins each dummy row.
    set top_y [expr {$row_y(0) + $half_y}]
    set bottom_y [expr {$row_y([expr {$row_count - 1}]) - $half_y}]
    set edge [expr {[lindex $columns 8] + $half_x - 0.25}]
    foreach sign {-1 1} {
        vwire metal4 [expr {$sign * $edge}] $bottom_y $top_y 0.4
    }
    foreach row [list 0 [expr {$row_count - 1}]] {
        hwire metal4 $row_y($row) [expr {-$edge}] $edge 1.0
    }
    puts "cds_array: top plates routed"

    # Tie each bottom plate to its track
    # A via2 lands in the plate's contact margin, and a metal1 jumper runs
    # under the tracks to the unit's own.
    foreach {column start step nets} $tracks {
        set index 0
        foreach net $nets {
            set x [expr {$start + $index * $step}]
            incr index
            if {$net eq "vss"} {
                lappend shields $x
                continue
            }
            dict set track_x $column,$net $x
        }
    }
    foreach {column x y net} $bottoms {
        if {![dict exists $track_x $column,$net]} {error "cds_array: no track for $net in column $column"}
        set to [dict get $track_x $column,$net]
        set from $x
        via v2 $from $y
        via v1 $from $y
        hwire metal1 $y $from $to 0.3
        via v1 $to $y
        set key $column,$net
        if {![info exists reach($key)] || $y > $reach($key)} {set reach($key) $y}
    }

    # Draw the tracks down to the bus
    set bus_top [expr {$bottom_y - 3.0}]
    set index 0
    foreach net $buses {
        set y [expr {$bus_top - $index * $bus_pitch}]
        incr index
        if {$net eq "vss"} {
            lappend shield_lines $y
        } else {
            set bus_y($net) $y
        }
    }
    set bus_bottom [expr {$bus_top - ($index - 1) * $bus_pitch}]
    dict for {key x} $track_x {
        lassign [split $key ,] column net
        set y [expr {$reach($key) + 0.24}]
        if {$key in $upward} {set y $top_y}
        if {[string match bridge* $net]} {
            # Climb to the spine just below the array
            set low [expr {$bottom_y - 1.6}]
            vwire metal2 $x $y [expr {$low - 0.24}] 0.3
            via_stack $x $low 2 5
            lappend bus_x($net) $x
            continue
        }
        vwire metal2 $x $y [expr {$bus_y($net) - 0.24}] 0.3
        via v2 $x $bus_y($net)
        lappend bus_x($net) $x
        lappend verticals $x [expr {$bus_y($net) - 0.24}] $y $net
        if {$key in $upward} {dict set array_pins $net [list metal2 $x $top_y]}
    }

    # Tie the shield tracks to vss at both ends of the array
    foreach x $shields {
        vwire metal2 $x $top_y $bus_bottom 0.3
        lappend verticals $x $bus_bottom $top_y vss
    }
    puts "cds_array: bottom plates routed"

    # Place the switches
    # Every device of a row sits on the row's ring line, so its strips share
    # the row's lowest micron and its rail runs straight. Port B's group sits
    # below port A's.
    set y [expr {$bus_bottom - 3.0}]
    set parking 0
    foreach port {a b} {
        foreach {row type shared gate} $switch_rows {
            set width_of [list]
            set tallest 0.0
            foreach bit [dict get $slots $port] {
                set width 1
                if {[dict exists $switch_width $bit]} {set width [dict get $switch_width $bit]}
                if {$bit eq "end" && $shared eq "vref"} {set width 1}
                set name $row$port$bit
                incr parking 2000
                box values $parking -200000 $parking -200000
                magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $width l 0.5 nf 1 \
                    guard 1 topc 1 botc 0 full_metal 1 viagb 100
                set fy2 [expr {[lindex [cellname list property [instance list celldef $name] FIXED_BBOX] 3] / 200.0}]
                set tallest [expr {max($tallest, 2.0 * $fy2)}]
                lappend width_of $name $fy2
                set size($name) $width
            }
            set ring_y [expr {$y - $tallest}]
            set index 0
            foreach {name fy2} $width_of {
                set x [lindex $slot_x $index]
                incr index
                place_centre $name $x [expr {$ring_y + $fy2}] 0
                set device($name) [list $x $ring_y $type $size($name)]
            }
            set row_ring($row$port) $ring_y
            set row_top($row$port) $y
            set y [expr {$ring_y - $row_gap}]
        }
        set group_bottom($port) [expr {$y + $row_gap}]
        set y [expr {$y - 5.0}]
    }
    set switch_bottom [expr {$y + 5.0 - 3.0}]
    select top cell
    expand
    select clear

    # Read each device's drain strip and gate pad from the placed cell
    # The strips of every width share the span from 0.66 um to 1.66 um above
    # the ring line, so the row's vias sit at 1.16 um.
    foreach name [array names device] {
        lassign $device($name) x ring_y type
        set sd_y [expr {$ring_y + 1.16}]
        lassign [paint_box metal1 [expr {$x + 0.05}] [expr {$sd_y - 0.05}] [expr {$x + 0.9}] [expr {$sd_y + 0.05}]] s1 - s2 -
        set strip [expr {($s1 + $s2) / 2.0 - $x}]
        lassign [paint_box metal1 [expr {$x - 0.02}] [expr {$sd_y + 0.6}] [expr {$x + 0.02}] [expr {$sd_y + [lindex $device($name) 3] + 0.1}]] - g1 - g2
        set pin($name) [list [expr {$x - $strip}] [expr {$x + $strip}] $sd_y [expr {($g1 + $g2) / 2.0}]]
    }

    # Wire each slot
    # The shared side climbs to its row's metal3 line, the drain takes the
    # slot's line, and the gate steps left on metal1 to its gate line. The
    # end slot's autozero switch reaches the summing spine above its left
    # strip, and its bridge reset reaches the bridge spine on metal4 below.
    set edge_x 19.6
    foreach port {a b} {
        set index 0
        foreach bit [dict get $slots $port] {
            set x [lindex $slot_x $index]
            incr index
            foreach {row type shared gate} $switch_rows {
                set name $row$port$bit
                lassign $pin($name) left right sd_y gate_y
                if {$bit eq "end"} {
                    set gate_net [expr {$type eq "nfet" ? "az" : "azb"}]
                    set kind [expr {$type eq "nfet" ? "t" : "tb"}]
                } else {
                    set gate_net t$port$bit[expr {$gate eq "tb" ? "b" : ""}]
                    set kind $gate
                }
                set gate_x [expr {$x + [dict get $gate_offset $kind]}]
                hwire metal1 $gate_y $x $gate_x 0.23
                via v1 $gate_x $gate_y
                lappend gate_taps($port,$gate_net) $gate_x $gate_y $kind $x
                lappend rails($type) $row_ring($row$port)
                # The end slots mirror, so each port's bridge spine sits over
                # its outer strip and its summing spine beside it.
                if {$bit eq "end"} {
                    lassign [expr {$port eq "a" ? [list $left $right] : [list $right $left]}] outer inner
                }
                if {$bit eq "end" && $shared eq "col"} {
                    via_stack $inner $sd_y 1 4
                    set spine $spine_x(sum$port)
                    hwire metal4 $sd_y $inner $spine 0.6
                    via v4 $spine $sd_y
                    set spine_end(sum$port) $sd_y
                    lappend drains(out$port) $outer $sd_y
                } elseif {$bit eq "end"} {
                    via_stack $inner $sd_y 1 3
                    lappend row_taps($row$port) $inner $sd_y
                    via v1 $outer $sd_y
                    set low [expr {$row_ring($row$port) - 0.8}]
                    vwire metal2 $outer [expr {$sd_y + 0.24}] $low 0.3
                    via_stack $outer $low 2 5
                    set spine_end(bridge$port) $low
                } else {
                    via_stack $left $sd_y 1 3
                    lappend row_taps($row$port) $left $sd_y
                    lappend drains(bit$bit$port) $right $sd_y
                }
            }
        }
    }

    # Draw the row lines and tie them to the bus through metal4 risers
    set riser {cola -1.0 colb 1.0 vref -3.75}
    foreach port {a b} {
        foreach {row type shared gate} $switch_rows {
            set net [expr {$shared eq "col" ? "col$port" : "vref"}]
            set xs [lmap {x y} $row_taps($row$port) {set x}]
            set y [lindex $row_taps($row$port) 1]
            set rx [dict get $riser $net]
            lappend xs $rx
            hwire metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.4
            via v3 $rx $y
            vwire metal4 $rx $y $bus_y($net) 0.4
            via v3 $rx $bus_y($net)
            lappend bus_x($net) $rx
        }
    }

    # Drop each bit line from its bus line through its drains
    # Port B's lines pass port A's rows beside their slots and step across
    # below them. Port B's output passes on metal4.
    set drop_y [expr {$bus_bottom - 1.0}]
    set jog_b [expr {$group_bottom(a) - 2.0}]
    set jog_t [expr {$group_bottom(a) - 3.0}]
    set jog_tb [expr {$group_bottom(a) - 4.0}]
    foreach {net taps} [array get drains] {
        set x [lindex $taps 0]
        set low [expr {[tcl::mathfunc::min {*}[lmap {tx ty} $taps {set ty}]] - 0.24}]
        foreach {tx ty} $taps {via v1 $tx $ty}
        if {[string index $net end] eq "a"} {
            drop $x $bus_y($net) $drop_y
            vwire metal2 $x $drop_y $low 0.2
            lappend bus_x($net) $x
            lappend verticals $x $low $drop_y $net
            continue
        }
        if {$net eq "outb"} {
            set pass [expr {$x - 0.9}]
            via_stack $x $jog_b 2 4
            hwire metal4 $jog_b $x $pass 0.5
            vwire metal4 $pass $jog_b $bus_y($net) 0.5
            via v3 $pass $bus_y($net)
        } else {
            set pass [expr {$x - 0.395 + $bit_pass}]
            drop $pass $bus_y($net) $drop_y
            vwire metal2 $pass $drop_y $jog_b 0.3
            via v2 $pass $jog_b
            hwire metal3 $jog_b $pass $x 0.3
            via v2 $x $jog_b
            lappend verticals $pass $jog_b $drop_y $net
        }
        vwire metal2 $x $jog_b $low 0.2
        lappend verticals $x $low $jog_b $net
        lappend bus_x($net) $pass
    }

    # Run the gate lines to the bottom edge
    # Port A's lines step right below its rows, to pass port B's slots.
    foreach key [array names gate_taps] {
        lassign [split $key ,] port net
        set taps $gate_taps($key)
        lassign $taps x - kind slot
        set top [expr {[tcl::mathfunc::max {*}[lmap {tx ty tk ts} $taps {set ty}]] + 0.24}]
        if {$port eq "a"} {
            set jog [expr {$kind eq "t" ? $jog_t : $jog_tb}]
            set pass [expr {$slot + [dict get $gate_pass $kind]}]
            vwire metal2 $x $top $jog 0.2
            via v2 $x $jog
            hwire metal3 $jog $x $pass 0.3
            via v2 $pass $jog
            lappend verticals $x $jog $top $net
            set x $pass
            set top $jog
        }
        vwire metal2 $x $top $switch_bottom 0.2
        lappend verticals $x $switch_bottom $top $net
        if {[string match az* $net]} {
            lappend az_x($net) $x
        } else {
            dict set array_pins $net [list metal2 $x [expr {$switch_bottom + 0.3}]]
        }
    }

    # Join the autozero gates of the two end slots along the bottom
    foreach net {az azb} y [list [expr {$switch_bottom + 0.6}] [expr {$switch_bottom + 1.5}]] {
        set xs $az_x($net)
        foreach x $xs {via v2 $x $y}
        hwire metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.3
        dict set array_pins $net [list metal2 [lindex $xs 0] [expr {$switch_bottom + 0.3}]]
    }

    # Check that no two vertical metal2 lines of different nets meet
    foreach {x1 low1 high1 net1} $verticals {
        foreach {x2 low2 high2 net2} $verticals {
            if {$net1 eq $net2 || abs($x1 - $x2) >= 0.45} continue
            if {min($high1, $high2) > max($low1, $low2)} {
                error "cds_array: $net1 at $x1 meets $net2 at $x2"
            }
        }
    }

    # Draw the bus lines
    foreach net [array names bus_x] {
        if {[string match bridge* $net]} continue
        set xs $bus_x($net)
        hwire metal3 $bus_y($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.3
    }
    foreach y $shield_lines {
        hwire metal3 $y [expr {-$edge_x}] $edge_x 0.3
        foreach x $shields {via v2 $x $y}
    }

    # Draw the rails
    # Each row's ring bottoms join on metal1, to a vss line down the left
    # edge and a vdda line down the right edge, both on metal1 under the
    # whole strip.
    set rail_x 19.7
    foreach type {nfet pfet} sign {-1 1} {
        foreach y [lsort -unique -real $rails($type)] {
            hwire metal1 $y [expr {$sign * $rail_x}] [expr {-$sign * ($rail_x - 0.7)}] 0.23
        }
    }
    foreach net {vss vdda} sign {-1 1} {
        vwire metal1 [expr {$sign * $rail_x}] $switch_bottom $top_y 0.3
        dict set array_pins $net [list metal1 [expr {$sign * $rail_x}] [expr {$switch_bottom + 0.3}]]
    }
    via_stack [expr {-$rail_x + 0.05}] [expr {$bottom_y - 1.0}] 1 4

    # Join the n-wells of each PMOS row across the strip
    foreach port {a b} {
        foreach {row type shared gate} $switch_rows {
            if {$type ne "pfet"} continue
            rect nwell [expr {-$edge_x - 0.4}] [expr {$row_ring($row$port) - 0.5}] [expr {$edge_x + 0.4}] [expr {$row_top($row$port) + 0.6}]
        }
    }

    # Run the spines down the sides
    # Each summing spine ends below its own autozero switch, and each bridge
    # spine below its own bridge reset.
    foreach {net x} $spines {
        vwire metal5 $x [expr {$spine_end($net) - 1.0}] [expr {$top_y + 0.5}] 1.6
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "cds_array: %.1f x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    set array_top $top_y
    set array_bottom $switch_bottom
}
