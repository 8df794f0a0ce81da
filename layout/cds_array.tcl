# CDS capacitor array and switches

# Unit placement, top row first
# Each code is a capacitor letter and the port of its top plate; a second
# port letter sets the port of the bottom plate where it differs (Fba would
# be a Cf unit of port A on the summing node of port B).
# Every group of two or more units is point-symmetric about the centre, so
# its centroid is the centre. Port A takes the left half of the first row
# inside the ring, the right half of the next and so on, and the right half
# mirrors the left with the ports swapped, so a linear gradient in either
# direction moves both gains alike. The single units (Cb, bit 0, the half
# step and the bank dummy) sit at the centre, mirrored between the ports.
# The ring is dummy units with both plates on vss, which LVS drops.
set placement {
    D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D
    D  5a 4a 5a 4a 5a 5a Sa Fa Sa Sb Fb Sb 5b 5b 4b 5b 4b 5b D
    D  5b 4b 5b 4b 5b 5b Sb Fb Sb Sa Fa Sa 5a 5a 4a 5a 4a 5a D
    D  4a 5a 3a 5a 2a 3a Sa Fa Sa Sb Fb Sb 3b 2b 5b 3b 5b 4b D
    D  4b 5b 3b 5b 2b 3b Sb Fb Sb Sa Fa Sa 3a 2a 5a 3a 5a 4a D
    D  5a 4a 5a 4a 5a 5a 1a Ma Ca Cb Mb 1b 5b 5b 4b 5b 4b 5b D
    D  5b 4b 5b 4b 5b 5b 1b Hb 0b 0a Ha 1a 5a 5a 4a 5a 4a 5a D
    D  4a 5a 3a 5a 2a 3a Sa Fa Sa Sb Fb Sb 3b 2b 5b 3b 5b 4b D
    D  4b 5b 3b 5b 2b 3b Sb Fb Sb Sa Fa Sa 3a 2a 5a 3a 5a 4a D
    D  5a 4a 5a 4a 5a 5a Sa Fa Sa Sb Fb Sb 5b 5b 4b 5b 4b 5b D
    D  5b 4b 5b 4b 5b 5b Sb Fb Sb Sa Fa Sa 5a 5a 4a 5a 4a 5a D
    D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D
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

# Switches of one port, from the centre outwards: width, the two switched
# nets, and the gates of the NMOS and the PMOS
set switches {
    4 sum%   out%   az   azb
    1 vref   bridge% az  azb
    2 col%   bit5%  t%5  t%5b
    2 vref   bit5%  t%5b t%5
    2 col%   bit4%  t%4  t%4b
    2 vref   bit4%  t%4b t%4
    1 col%   bit3%  t%3  t%3b
    1 vref   bit3%  t%3b t%3
    1 col%   bit2%  t%2  t%2b
    1 vref   bit2%  t%2b t%2
    1 col%   bit1%  t%1  t%1b
    1 vref   bit1%  t%1b t%1
    1 col%   bit0%  t%0  t%0b
    1 vref   bit0%  t%0b t%0
    1 col%   bith%  t%h  t%hb
    1 vref   bith%  t%hb t%h
}

# Bus lines below the array, top first; a pair is split at the centre line
# Each bridge line runs between two shield lines on vss, so both bridges
# see the same neighbours and neither sees a column line.
set buses {
    vss vref shield bridgea shield bridgeb shield cola colb outa outb
    bit5a bit5b bit4a bit4b bit3a bit3b bit2a bit2b bit1a bit1b bit0a bit0b bitha bithb
    vdda az azb
    {ta5 tb5} {ta5b tb5b} {ta4 tb4} {ta4b tb4b} {ta3 tb3} {ta3b tb3b}
    {ta2 tb2} {ta2b tb2b} {ta1 tb1} {ta1b tb1b} {ta0 tb0} {ta0b tb0b} {tah tbh} {tahb tbhb}
}

# Unit cell of the kit's generator, relative to its centre
set unit_half {3.43 2.70}

# Plate length of each letter that is not a whole unit
set unit_length {H 2.65}
set top_centre -0.73

# Pitches and channels
# Bottom-plate tracks are metal3 islands joined to the plates through
# metal2, so the kit's 1.34 um spacing from metal3 to a MiM cap and its
# 0.4 um spacing to wide metal3 apply to them. Each column channel is
# sized for the widest column.
set row_pitch 8.4
set track_pitch 0.8
set track_width 0.4
set track_gap_plate 3.95
set track_gap_capm 4.7
set track_gap_sum 7.2
set centre_gap 9.4
set spine_x 1.5
set bus_pitch 0.8
set device_pitch 5.4
set switch_inner 9.0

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

# Draw a via with 0.1 um of metal around it
proc via {kind x y} {
    array set layers {v1 {metal1 metal2 0.26} v2 {metal2 metal3 0.28} v3 {metal3 metal4 0.32}}
    lassign $layers($kind) lower upper size
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.1}]
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect [string map {v via} $kind] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal up to another
proc via_stack {x y from to} {
    set kinds {v1 v2 v3}
    foreach kind [lrange $kinds [expr {$from - 1}] [expr {$to - 2}]] {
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
    set letter [string index $code 0]
    set top_port [string index $code 1]
    set bottom_port [string index $code 2]
    if {$bottom_port eq ""} {set bottom_port $top_port}
    lassign [dict get $plates $letter] top bottom
    return [list [string map [list % $top_port] $top] [string map [list % $bottom_port] $bottom]]
}

# Whether a summing top plate meets a foreign net in the unit beside it
proc exposed {nets others} {
    if {![regexp {^sum([ab])$} [lindex $nets 0] -> port]} {return 0}
    foreach net $others {
        if {$net ni [list vss sum$port col$port out$port]} {return 1}
    }
    return 0
}

# Same net in the other port
proc mirrored {net} {
    if {[regexp {^(sum|col|out|bridge|bit[0-5h])([ab])$} $net -> stem port]} {
        return $stem[string map {a b b a} $port]
    }
    if {[regexp {^t([ab])(.*)$} $net -> port rest]} {
        return t[string map {a b b a} $port]$rest
    }
    return $net
}

# Place one unit capacitor with its centre at x y
# Units right of the centre line are flipped, so the array mirrors. A
# shorter plate keeps the unit's width and contacts, centred on the row.
proc place_unit {name x y flip length} {
    global unit_half
    lassign $unit_half hx hy
    set hy [expr {$hy - (5.0 - $length) / 2.0}]
    box values [um [expr {$x - $hx}]] [um [expr {$y - $hy}]] [um [expr {$x - $hx}]] [um [expr {$y - $hy}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 5 l $length nx 1 ny 1
    if {$flip < 0} {
        select cell $name
        sideways
    }
    select clear
}

# Place one switch transistor with its origin at x y
proc place_device {name type width x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $width l 0.5 nf 1 \
        guard 1 topc 1 botc 0 full_metal 1 viagb 100
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    set dx [expr {[um $x] + [lindex $fixed 0]}]
    set dy [expr {[um $y] + [lindex $fixed 1]}]
    select cell $name
    if {$dx >= 0} {move e ${dx}i} else {move w [expr {-$dx}]i}
    if {$dy >= 0} {move n ${dy}i} else {move s [expr {-$dy}]i}
    select clear
}

# Centre of a row track slot in the channel above a row
# The outer slots keep 0.4 um from the metal4 contact strips of the units.
proc slot_y {top_y slot} {
    global row_pitch
    set upper [expr {$top_y + $row_pitch - 3.29}]
    set lower [expr {$top_y + 3.41}]
    switch $slot {
        upper {return $upper}
        lower {return $lower}
        middle {return [expr {($upper + $lower) / 2.0}]}
    }
}

# Whether a row track reaches over a column
proc covers {kind columns column side} {
    if {[llength $columns] == 0} {return 0}
    set low [tcl::mathfunc::min {*}$columns]
    set high [tcl::mathfunc::max {*}$columns]
    if {($kind eq "sum") == ($side eq "left")} {
        return [expr {$column >= $low}]
    }
    return [expr {$column <= $high}]
}

# Route one switch transistor to the bus lines above it
# The lanes run on metal1 so they can pass under the metal3 column tracks
# that land on the same bus lines from above.
proc route_device {name type width x side nets line_y y_base} {
    lassign $nets source drain gate
    set y [expr {$y_base + $width / 2.0 + ($type eq "nfet" ? 0.925 : 0.95)}]
    place_device $name $type $width $x $y
    set y_sd [expr {$y - $width / 2.0 + 0.12}]
    set y_gate [expr {$y + $width / 2.0 + ($type eq "nfet" ? 0.12 : 0.14)}]
    set ends [list]
    foreach {net strip lane} [list $source [expr {-$side * 0.395}] [expr {-$side * 0.9}] \
                                   $drain [expr {$side * 0.395}] [expr {$side * 0.9}]] {
        set strip_x [expr {$x + $strip}]
        set lane_x [expr {$x + $lane}]
        rect metal1 [expr {$strip_x - 0.23}] [expr {$y_sd - 0.23}] [expr {$strip_x + 0.23}] [expr {$y_sd + 0.23}]
        hwire metal1 $y_sd $strip_x $lane_x 0.46
        lappend ends $net $lane_x $y_sd
    }
    lappend ends $gate $x $y_gate
    foreach {net lane_x from_y} $ends {
        if {[dict exists $line_y $net]} {
            set to_y [dict get $line_y $net]
            vwire metal1 $lane_x $from_y $to_y 0.3
            via v1 $lane_x $to_y
        } else {
            lappend ::loose_ends $net $lane_x $from_y
        }
    }

    # Tie the guard ring to the rail below
    via v1 $x [expr {$y_base + 0.115}]
}

proc cds_array_draw {} {
    global placement switches buses unit_half unit_length top_centre
    global row_pitch track_pitch track_width track_gap_plate track_gap_capm track_gap_sum centre_gap
    global spine_x bus_pitch device_pitch switch_inner array_pins loose_ends

    lassign $unit_half hx hy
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
    set column_count [llength [lindex $rows 0]]
    set half_columns [expr {$column_count / 2}]
    foreach row $rows {
        if {[llength $row] != $column_count} {error "placement rows differ in length"}
    }
    puts "cds_array: $row_count x $column_count units"

    # Collect the bottom nets of each column
    # Right-half channels order their tracks as the mirror of the left.
    for {set column 0} {$column < $column_count} {incr column} {
        set nets [list]
        foreach row $rows {
            lappend nets [lindex [unit_nets [lindex $row $column]] 1]
        }
        if {$column < $half_columns} {
            set column_nets($column) [lsort -unique $nets]
        } else {
            set mirror_nets [lsort -unique [lmap net $nets {mirrored $net}]]
            set column_nets($column) [lmap net $mirror_nets {mirrored $net}]
        }
    }
    set widest 0
    for {set column 0} {$column < $column_count} {incr column} {
        set widest [expr {max($widest, [llength $column_nets($column)])}]
    }
    set channel [expr {$widest * $track_pitch - ($track_pitch - $track_width)}]

    # Column centres and orientation
    # Left-half units keep the generator's orientation, with the
    # bottom-plate contact towards their channel; right-half units flip.
    # The centre gap keeps every bank track 8 um, the extractor's side
    # halo, from the summing spines. A channel that carries bit or bridge
    # tracks keeps a wider gap to a column of summing units, because the
    # bottom-plate jumpers that end in it couple into the summing plates
    # next to them.
    set inner_x [expr {-($centre_gap + $channel + $track_gap_plate)}]
    set x $inner_x
    for {set column [expr {$half_columns - 1}]} {$column >= 0} {incr column -1} {
        if {$column < $half_columns - 1} {
            set gap $track_gap_capm
            set next [expr {$column + 1}]
            set summing [lsearch -all -inline -regexp [lmap row $rows {lindex [unit_nets [lindex $row $next]] 0}] {^sum}]
            set banked [lsearch -all -inline -regexp $column_nets($column) {^(bit|bridge)}]
            if {[llength $summing] && [llength $banked]} {set gap $track_gap_sum}
            set x [expr {$x - ($track_gap_plate + $channel + $gap)}]
        }
        set mirror [expr {$column_count - 1 - $column}]
        set column_x($column) $x
        set column_x($mirror) [expr {-$x}]
        set column_flip($column) 1
        set column_flip($mirror) -1
    }
    for {set row 0} {$row < $row_count} {incr row} {
        set row_y($row) [expr {-$row * $row_pitch}]
    }
    for {set column 0} {$column < $column_count} {incr column} {
        set flip $column_flip($column)
        set index 0
        foreach net $column_nets($column) {
            set track($column,$net) [expr {$column_x($column) + $flip * ($track_gap_plate + $track_width / 2.0 + $index * $track_pitch)}]
            incr index
        }
    }

    # Ports of each half-row
    for {set row 1} {$row < $row_count - 1} {incr row} {
        set left [expr {$row % 2 ? "a" : "b"}]
        set right [expr {$row % 2 ? "b" : "a"}]
        set sum_track($row,left) sum$left
        set sum_track($row,right) sum$right
        set bridge_track($row,left) bridge$left
        set bridge_track($row,right) bridge$right
    }

    # Bus lines
    set bus_top [expr {$row_y([expr {$row_count - 1}]) - $hy - 2.0}]
    set line_y [dict create]
    set shield_y [list]
    set index 0
    foreach pair $buses {
        set y [expr {$bus_top - $index * $bus_pitch}]
        if {$pair eq "shield"} {
            lappend shield_y $y
        } else {
            foreach net $pair {dict set line_y $net $y}
        }
        incr index
    }
    set bus_bottom [expr {$bus_top - ($index - 1) * $bus_pitch}]
    set edge_x [expr {$column_x(0) - 7.8}]

    # Place the units and tie each bottom plate to its column track
    for {set row 0} {$row < $row_count} {incr row} {
        for {set column 0} {$column < $column_count} {incr column} {
            set code [lindex $rows $row $column]
            set x $column_x($column)
            set y $row_y($row)
            set flip $column_flip($column)
            set letter [string index $code 0]
            set length [expr {[dict exists $unit_length $letter] ? [dict get $unit_length $letter] : 5}]
            place_unit C${row}_$column $x $y $flip $length
            lassign [unit_nets $code] top bottom

            lappend jumpers $column [expr {$x + $flip * 2.3}] $y $bottom
            lappend track_taps($column,$bottom) $y

            if {$top eq $bottom} {
                # Short the dummy's top plate to its bottom-plate contact
                rect metal4 [expr {$x + $flip * 1.2}] [expr {$y - 0.5}] [expr {$x + $flip * 3.1}] [expr {$y + 0.5}]
            } else {
                set unit_top($row,$column) $top
            }
        }
    }
    puts "cds_array: units placed"

    # Sort the top plates onto the row tracks
    # A unit reaches the sum track above its row or the bridge track below.
    # It reaches the far track of either channel only where the near track
    # does not pass over it.
    set far [list]
    foreach key [lsort -dictionary [array names unit_top]] {
        lassign [split $key ,] row column
        set top $unit_top($key)
        set side [expr {$column < $half_columns ? "left" : "right"}]
        if {$top eq $sum_track($row,$side)} {
            lappend taps(sum,$row,$side) $column
            lappend stubs $column $row [slot_y $row_y($row) lower] 0.25
        } elseif {$top eq $bridge_track($row,$side)} {
            lappend taps(bridge,$row,$side) $column
            lappend stubs $column $row [slot_y $row_y([expr {$row + 1}]) upper] -0.25
        } else {
            lappend far $row $column $top $side
        }
    }
    foreach {row column top side} $far {
        set below [expr {$row + 1}]
        set above [expr {$row - 1}]
        if {![info exists taps(bridge,$row,$side)]} {set taps(bridge,$row,$side) {}}
        if {![info exists taps(sum,$row,$side)]} {set taps(sum,$row,$side) {}}
        if {[info exists sum_track($below,$side)] && $top eq $sum_track($below,$side)
                && ![covers bridge $taps(bridge,$row,$side) $column $side]} {
            lappend taps(sum,$below,$side) $column
            lappend stubs $column $row [slot_y $row_y($below) lower] -0.25
        } elseif {[info exists bridge_track($above,$side)] && $top eq $bridge_track($above,$side)
                && ![covers sum $taps(sum,$row,$side) $column $side]} {
            lappend taps(bridge,$above,$side) $column
            lappend stubs $column $row [slot_y $row_y($row) upper] 0.25
        } else {
            error "cds_array: no track for $top at row $row column $column"
        }
    }

    # Draw the top-plate stubs
    foreach {column row track_y end} $stubs {
        set stub_x [expr {$column_x($column) + $column_flip($column) * $top_centre}]
        vwire metal4 $stub_x $row_y($row) [expr {$track_y + $end}] 0.8
    }

    # Draw the sum tracks into the spines at the centre
    # The summing nodes stay on metal4 in the row channels, clear of the
    # output and bit tracks, and the two halves mirror each other, so both
    # ports see the same wiring. A track that must pass the other port's
    # spine dips to metal3 under it. In rows where both halves cross, one
    # of them steps up to the free upper slot first, and the step
    # alternates between the ports from row to row.
    set sum_top -1e9
    foreach key [array names taps sum,*] {
        lassign [split $key ,] kind row side
        if {[llength $taps($key)] == 0} continue
        set sign [expr {$side eq "left" ? -1 : 1}]
        set y [slot_y $row_y($row) lower]
        set outer [expr {$sign < 0 ? [tcl::mathfunc::min {*}$taps($key)] : [tcl::mathfunc::max {*}$taps($key)]}]
        set outer_x [expr {$column_x($outer) + $column_flip($outer) * $top_centre + $sign * 0.4}]
        set net $sum_track($row,$side)
        set own [expr {($net eq "suma") == ($side eq "left")}]
        set spine [expr {$net eq "suma" ? -$spine_x : $spine_x}]
        set dip_out [expr {$sign * 3.04}]
        set dip_in [expr {$sign * 0.46}]
        set step_side [expr {($row / 2) % 2 ? "left" : "right"}]
        if {$own} {
            hwire metal4 $y $outer_x $spine 0.5
        } elseif {$side ne $step_side} {
            hwire metal4 $y $outer_x $dip_out 0.5
            via v3 $dip_out $y
            hwire metal3 $y $dip_out $dip_in 0.52
            via v3 $dip_in $y
            hwire metal4 $y $dip_in $spine 0.5
        } else {
            set step_x [expr {$sign * 3.29}]
            set upper [slot_y $row_y($row) upper]
            hwire metal4 $y $outer_x $step_x 0.5
            vwire metal4 $step_x [expr {$y - 0.25}] [expr {$upper + 0.25}] 0.5
            via v3 $dip_out $upper
            hwire metal3 $upper $dip_out $dip_in 0.52
            via v3 $dip_in $upper
            hwire metal4 $upper $dip_in $spine 0.5
            set y $upper
        }
        set sum_top [expr {max($sum_top, $y + 0.26)}]
        lappend sum_spans $row [expr {min($outer_x, $spine)}] [expr {max($outer_x, $spine)}]
    }

    # Draw the bridge tracks out to the spines at the sides
    # A vss line on metal3 runs between the two spines of each side, so the
    # bridges of the two ports do not couple along them.
    set spine_inner [expr {$column_x(0) - $hx - 1.54}]
    set spine_outer [expr {$spine_inner - 2.0}]
    set spine_shield [expr {$spine_inner - 1.0}]
    set bridge_top -1e9
    foreach key [array names taps bridge,*] {
        lassign [split $key ,] kind row side
        if {[llength $taps($key)] == 0} continue
        set sign [expr {$side eq "left" ? -1 : 1}]
        set y [slot_y $row_y([expr {$row + 1}]) upper]
        set bridge_top [expr {max($bridge_top, $y + 0.26)}]
        set inner [expr {$sign < 0 ? [tcl::mathfunc::max {*}$taps($key)] : [tcl::mathfunc::min {*}$taps($key)]}]
        set inner_end [expr {$column_x($inner) + $column_flip($inner) * $top_centre - $sign * 0.4}]
        set net $bridge_track($row,$side)
        set own [expr {($net eq "bridgea") == ($side eq "left")}]
        set spine [expr {-$sign * ($own ? $spine_inner : $spine_outer)}]
        hwire metal4 $y $inner_end $spine 0.5
        via v3 $spine $y
        lappend bridge_spans [expr {$row + 1}] [expr {min($inner_end, $spine)}] [expr {max($inner_end, $spine)}]
    }
    foreach side {-1 1} {
        foreach spine [list $spine_inner $spine_outer] net [list bridgea bridgeb] {
            if {$side > 0} {set net [mirrored $net]}
            set x [expr {-$side * $spine}]
            set bottom_y [dict get $line_y $net]
            vwire metal3 $x $bridge_top [expr {$bottom_y - 0.24}] 0.8
            via v2 $x $bottom_y
        }
        set x [expr {-$side * $spine_shield}]
        vwire metal3 $x $bridge_top [expr {[dict get $line_y vss] - 0.24}] 0.4
        via v2 $x [dict get $line_y vss]
    }

    # Find the channels that need a sheet
    # A channel gets one where a summing track crosses it or where it faces
    # a column of summing units.
    for {set column 0} {$column < $column_count} {incr column} {
        set xs [lmap net $column_nets($column) {set track($column,$net)}]
        set channel_low($column) [expr {[tcl::mathfunc::min {*}$xs] - $track_width / 2.0}]
        set channel_high($column) [expr {[tcl::mathfunc::max {*}$xs] + $track_width / 2.0}]
        if {"vss" ni $column_nets($column)} {error "cds_array: column $column has no vss track"}
        set sheet($column) 0
        set facing [expr {$column < $half_columns ? $column + 1 : $column - 1}]
        foreach row $rows {
            if {[string match sum* [lindex [unit_nets [lindex $row $facing]] 0]]} {set sheet($column) 1}
        }
    }
    foreach {row low high} $sum_spans {
        for {set column 0} {$column < $column_count} {incr column} {
            if {$low < $channel_high($column) && $high > $channel_low($column)} {set sheet($column) 1}
        }
    }

    # Shield the bottom-plate wiring under sheets
    # In a sheet channel the tracks run on metal2 and the jumpers on
    # metal1, under a metal3 sheet on vss that runs from the top row to the
    # bottom row, so no summing metal above sees them. The sheet reaches
    # from the channel to 1.4 um from the MiM caps of the column it faces,
    # or into the centre gap up to 0.4 um from the summing dips. Below the
    # sheet the tracks step up to metal3 to cross the bus lines.
    set sheet_top [expr {$row_y(0) + 0.5}]
    set sheet_bottom [expr {$row_y([expr {$row_count - 1}]) - 1.0}]
    set rise_y [expr {$sheet_bottom - 0.8}]
    set dip_clear 3.7
    for {set column 0} {$column < $column_count} {incr column} {
        if {!$sheet($column)} continue
        set low $channel_low($column)
        set high $channel_high($column)
        if {$column == $half_columns - 1} {
            set high [expr {-$dip_clear}]
        } elseif {$column == $half_columns} {
            set low $dip_clear
        } elseif {$column < $half_columns} {
            set high [expr {$column_x([expr {$column + 1}]) + $top_centre - 3.9}]
        } else {
            set low [expr {$column_x([expr {$column - 1}]) - $top_centre + 3.9}]
        }
        rect metal3 $low $sheet_bottom $high $sheet_top
    }
    foreach {column via_x y net} $jumpers {
        set track_x $track($column,$net)
        if {!$sheet($column)} {
            via v2 $via_x $y
            hwire metal2 $y $via_x $track_x 0.48
            via v2 $track_x $y
        } else {
            via_stack $via_x $y 1 3
            hwire metal1 $y $via_x $track_x 0.46
            via_stack $track_x $y 1 [expr {$net eq "vss" ? 3 : 2}]
        }
    }

    # Draw the column tracks down to their bus lines
    # Bottom plates run down the columns on metal3, or metal2 under a
    # sheet, and top plates along the rows on metal4, so the two meet only
    # at right angles.
    foreach key [array names track_taps] {
        lassign [split $key ,] column net
        set x $track($column,$net)
        set y [expr {[tcl::mathfunc::max {*}$track_taps($key)] + 0.24}]
        if {$sheet($column)} {
            if {$net eq "vss"} {
                set y $sheet_bottom
            } else {
                vwire metal2 $x $y $rise_y $track_width
                via v2 $x $rise_y
                set y $rise_y
            }
        }
        vwire metal3 $x $y [expr {[dict get $line_y $net] - 0.24}] $track_width
        via v2 $x [dict get $line_y $net]
    }

    # Shield the summing and bridge metal4 along the row channels
    # A vss track runs in the middle slot of a channel along every bridge
    # track, so the bridge of one port does not couple into the units of
    # the other port across the channel. It also runs wherever a summing
    # track shares the channel with a bridge track, 3 um past the shared
    # length, and across every column where a summing unit faces a unit
    # with other nets over the channel. Under the latter a metal3 strip on
    # vss runs along the same line, 1.4 um from both MiM caps, from the vss
    # track beside the column to the column's own channel, because a
    # metal4 edge and a metal3 edge each need a shield of their own layer.
    # Stubs that cross the middle slot and the centre steps cut the track.
    for {set row 1} {$row < $row_count} {incr row} {
        set above [expr {$row - 1}]
        set y [slot_y $row_y($row) middle]
        set spans [list]
        set strips [list]
        set ties [list]
        for {set column 0} {$column < $column_count} {incr column} {
            if {$sheet($column)} {
                lappend ties [expr {($channel_low($column) + $channel_high($column)) / 2.0}]
            } else {
                lappend ties $track($column,vss)
            }
        }
        lappend ties $spine_shield [expr {-$spine_shield}]
        foreach {bridge_row bridge_low bridge_high} $bridge_spans {
            if {$bridge_row == $row} {lappend spans [list $bridge_low $bridge_high]}
        }
        foreach {sum_row sum_low sum_high} $sum_spans {
            foreach {bridge_row bridge_low bridge_high} $bridge_spans {
                if {$sum_row != $row || $bridge_row != $row} continue
                set low [expr {max($sum_low, $bridge_low) - 3.0}]
                set high [expr {min($sum_high, $bridge_high) + 3.0}]
                if {$high - $low > 6.0} {lappend spans [list $low $high]}
            }
        }
        for {set column 1} {$column < $column_count - 1} {incr column} {
            set upper_nets [unit_nets [lindex $rows $above $column]]
            set lower_nets [unit_nets [lindex $rows $row $column]]
            if {![exposed $upper_nets $lower_nets] && ![exposed $lower_nets $upper_nets]} continue
            set reach [expr {$sheet($column) ? -0.2 : 0.3}]
            if {$column < $half_columns} {
                set from $track([expr {$column - 1}],vss)
                set to [expr {$channel_low($column) - $reach}]
            } else {
                set from $track([expr {$column + 1}],vss)
                set to [expr {$channel_high($column) + $reach}]
            }
            hwire metal3 $y $from $to 0.52
            lappend spans [list [expr {min($from, $to)}] [expr {max($from, $to)}]]
            lappend strips [expr {min($from, $to)}] [expr {max($from, $to)}]
            lappend ties [expr {$column_x($column) + $column_flip($column) * 1.5}]
        }
        if {![llength $spans]} continue

        # Merge the spans and cut them
        set merged [list]
        foreach span [lsort -real -index 0 $spans] {
            lassign $span low high
            if {[llength $merged] && $low <= [lindex $merged end 1] + 1.0} {
                lset merged end 1 [expr {max([lindex $merged end 1], $high)}]
            } else {
                lappend merged [list $low $high]
            }
        }
        set cuts [list -4.0 4.0]
        foreach {column stub_row track_y end} $stubs {
            set ends [list $row_y($stub_row) [expr {$track_y + $end}]]
            if {$y > [tcl::mathfunc::min {*}$ends] && $y < [tcl::mathfunc::max {*}$ends]} {
                set stub_x [expr {$column_x($column) + $column_flip($column) * $top_centre}]
                lappend cuts [expr {$stub_x - 0.8}] [expr {$stub_x + 0.8}]
            }
        }
        set pieces $merged
        foreach {cut_low cut_high} $cuts {
            set kept [list]
            foreach piece $pieces {
                lassign $piece piece_low piece_high
                if {$cut_high <= $piece_low || $cut_low >= $piece_high} {
                    lappend kept $piece
                    continue
                }
                if {$cut_low > $piece_low} {lappend kept [list $piece_low $cut_low]}
                if {$cut_high < $piece_high} {lappend kept [list $cut_high $piece_high]}
            }
            set pieces $kept
        }

        # Draw the pieces and tie each to the vss metal3 below
        foreach piece $pieces {
            lassign $piece piece_low piece_high
            if {$piece_high - $piece_low < 1.0} continue
            set tied 0
            foreach x $ties {
                if {$x > $piece_low + 0.3 && $x < $piece_high - 0.3} {
                    via v3 $x $y
                    set tied 1
                }
            }
            foreach {strip_low strip_high} $strips {
                set low [expr {max($piece_low, $strip_low)}]
                set high [expr {min($piece_high, $strip_high)}]
                if {!$tied && $high - $low >= 1.2} {
                    via v3 [expr {($low + $high) / 2.0}] $y
                    set tied 1
                }
            }
            if {!$tied} {error "cds_array: middle shield at row $row has no vss below it"}
            hwire metal4 $y $piece_low $piece_high 0.4
        }
    }
    puts "cds_array: plates routed"

    # Draw the bus lines
    set index 0
    foreach pair $buses {
        set y [expr {$bus_top - $index * $bus_pitch}]
        incr index
        if {$pair eq "shield"} {
            hwire metal2 $y $edge_x [expr {-$edge_x}] 0.4
            continue
        }
        if {[llength $pair] == 1} {
            hwire metal2 $y $edge_x [expr {-$edge_x}] 0.4
            dict set array_pins $pair [list metal2 [expr {$edge_x + 0.3}] $y]
        } else {
            hwire metal2 $y $edge_x -0.6 0.4
            hwire metal2 $y 0.6 [expr {-$edge_x}] 0.4
            dict set array_pins [lindex $pair 0] [list metal2 [expr {$edge_x + 0.3}] $y]
            dict set array_pins [lindex $pair 1] [list metal2 [expr {-$edge_x - 0.3}] $y]
        }
    }
    foreach net {colb outb} {
        dict set array_pins $net [list metal2 [expr {-$edge_x - 0.3}] [dict get $line_y $net]]
    }

    # Shield the summing spines from the bus lines
    # A metal3 plate on vss lies under both spines across the bus, joins
    # the centre sheets above it and ties the shield lines to the vss line.
    set plate_x [expr {$centre_gap - 0.5}]
    rect metal3 [expr {-$plate_x}] [expr {$bus_top + 0.6}] $plate_x [expr {$bus_bottom - 0.6}]
    rect metal3 [expr {-$dip_clear - 1.0}] [expr {$bus_top + 0.6}] [expr {$dip_clear + 1.0}] [expr {$sheet_bottom + 0.5}]
    foreach y [concat [dict get $line_y vss] $shield_y] {
        via v2 0 $y
    }

    # Place the switches below the bus, NMOS above PMOS
    # Each PMOS sits half a pitch along from its NMOS, so the metal1 lanes
    # of the lower row pass between the devices of the upper row.
    set sum_jog [expr {$bus_bottom - 1.5}]
    set nmos_base [expr {$sum_jog - 7.5}]
    set pmos_base [expr {$nmos_base - 9.5}]
    set cell_bottom [expr {$pmos_base - 1.0}]
    foreach side {-1 1} port {a b} {
        set loose_ends [list]
        set index 0
        foreach {width first second gate_n gate_p} $switches {
            set first [string map [list % $port] $first]
            set second [string map [list % $port] $second]
            set gate_n [string map [list % $port] $gate_n]
            set gate_p [string map [list % $port] $gate_p]
            set x_n [expr {$side * ($switch_inner + $index * $device_pitch)}]
            set x_p [expr {$x_n + $side * $device_pitch / 2.0}]
            route_device N${port}$index nfet $width $x_n $side [list $first $second $gate_n] $line_y $nmos_base
            route_device P${port}$index pfet $width $x_p $side [list $first $second $gate_p] $line_y $pmos_base
            incr index
        }
        set outer_n [expr {$side * ($switch_inner + ($index - 1) * $device_pitch)}]

        # Draw the body rails
        foreach base [list $nmos_base $pmos_base] net {vss vdda} offset {4.5 5.4} {
            set rail_y [expr {$base + 0.115}]
            set end_x [expr {$outer_n + $side * $offset}]
            hwire metal2 $rail_y [expr {$side * $switch_inner}] $end_x 0.46
            via v1 $end_x $rail_y
            vwire metal1 $end_x $rail_y [dict get $line_y $net] 0.3
            via v1 $end_x [dict get $line_y $net]
        }

        # Join the autozero switch to the summing spine
        set spine [expr {$side * $spine_x}]
        set far_x $spine
        foreach {net x y} $loose_ends {
            if {![string match sum* $net]} {error "cds_array: $net has no bus line"}
            vwire metal1 $x $y $sum_jog 0.3
            via_stack $x $sum_jog 1 4
            if {abs($x) > abs($far_x)} {set far_x $x}
        }
        hwire metal4 $sum_jog $far_x $spine 0.6
    }

    # Draw the summing spines down through the bus and switches
    foreach net {suma sumb} x [list [expr {-$spine_x}] $spine_x] {
        vwire metal4 $x $sum_top $cell_bottom 0.8
        dict set array_pins $net [list metal4 $x [expr {$cell_bottom + 0.3}]]
    }
    puts "cds_array: switches placed"

    # Label the ports
    dict for {net pin} $array_pins {
        if {[regexp {^(bit|bridge)} $net]} continue
        label_port $net {*}$pin
    }
    select top cell
    puts "cds_array: [box size] bottom $cell_bottom"
    set ::array_bottom $cell_bottom
    set ::array_edge $edge_x
    set ::array_line_y $line_y
    set ::array_corridor [expr {$switch_inner - 1.6}]
}
