# Folded-cascode OTA layout

namespace eval ota {
    variable width 38.0
    variable centre 19.0

    # Rows, bottom first
    # Each row gives its gap below, the gap between its devices, the y offset
    # of each strip net's metal2 track from the device centre, and its devices
    # left to right: name, type, w, l, ring net, strip nets and gate nets left
    # to right. A gate marked - is a dummy tied to the ring. The sinks and the
    # top mirror run ABBA in units of two fingers around one drain, the pair
    # ABBAABBA, so every end dummy sits beside a source.
    variable rows {
        nmos 0.0 0.3 {vss 0 foldl 0.7 foldr -0.7 mirror -0.7 out 0.7} {
            ncasl  nfet 2.5  1 vss  {foldl mirror foldl} {vbnc vbnc}
            sinks  nfet 2.75 2 vss  {vss vss foldl vss foldr vss foldr vss foldl vss vss}
                                    {- vbn vbn vbn vbn vbn vbn vbn vbn -}
            ncasr  nfet 2.5  1 vss  {foldr out foldr} {vbnc vbnc}
        }
        pair 0.6 0.0 {tail 0 foldl 2.5 foldr -2.5} {
            pair   pfet 10   1 tail {tail tail foldl tail foldr tail foldr tail foldl tail
                                     foldl tail foldr tail foldr tail foldl tail tail}
                                    {- inp inp inn inn inn inn inp inp inp inp inn inn inn inn inp inp -}
        }
        cascodes 2.0 2.0 {topl 1.0 topr 1.0 mirror -1.0 out -1.0} {
            pcasl  pfet 4    2 topl {topl mirror topl mirror topl mirror} {vbpc vbpc vbpc vbpc vbpc}
            pcasr  pfet 4    2 topr {out topr out topr out topr} {vbpc vbpc vbpc vbpc vbpc}
        }
        mirror 2.0 0.0 {vdda 0 topl 0.9 topr -0.9} {
            top    pfet 3.75 3 vdda {vdda vdda topl vdda topr vdda topr vdda topl vdda vdda}
                                    {- mirror mirror mirror mirror mirror mirror mirror mirror -}
        }
        tail 0.0 0.0 {vdda 0.5 tail -0.5} {
            tail   pfet 2    2 vdda {vdda tail vdda tail vdda tail vdda tail vdda tail vdda tail vdda}
                                    {vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp}
        }
    }

    # Gate pad side of each gate net
    variable gate_side {vbn top vbnc bottom inp top inn bottom vbpc top mirror bottom vbp top}

    # Metal3 trunks, x from the centre line
    # Mirror and out sit at mirrored places, and mirror runs to the top as out
    # does, so both cascode outputs see the same wiring.
    variable trunks {
        tail 0  foldl -1  foldr 1  inp -2  inn 2  vss -3  vbpc 3  vbn -4  vbnc 4
        topl -9  topr 9  mirror -12  out 12
    }
    variable partner {foldl foldr foldr foldl inp inn inn inp topl topr topr topl mirror out out mirror}

    # Pins on metal2 at the top edge, x from the centre line
    variable pins {inp -2 inn 2 out 12 vbn -4 vbnc 4 vbp 6 vbpc 3 vdda -6 vss -3}
}

# Draw in um
proc ota::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc ota::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ota::via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc ota::via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

proc ota::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Read the bounding box of one layer's paint inside a search box
proc ota::paint_box {layer x1 y1 x2 y2} {
    select clear
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc ota::snap_um {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc ota_fc_draw {} {
    namespace eval ota {
        set caller [cellname list self]
        set saved_units [units]
        set saved_snap [snap]
        units microns
        snap internal

        # Start from an empty cell
        # A stale ota_fc.mag in the working folder would otherwise be read back in.
        if {[cellname list exists ota_fc] ne "0"} {
            cellname delete ota_fc
        }
        cellname create ota_fc
        load ota_fc -silent
        units microns
        snap internal

        # Generate every device away from the drawing
        # Rings carry metal1 on their sides, except that the NMOS rings carry
        # it on their bottom and the tail's on its top, under the supply
        # rails. Contacts on two sides of a ring crowd its corners.
        set parking 0
        foreach {row gap_below gap tracks devices} $rows {
            foreach {name type w l ring_net strips gates} $devices {
                incr parking 60
                box values ${parking}um -200um ${parking}um -200um
                set vias [expr {$type eq "nfet" ? "viagb 100" : ($name eq "tail" ? "viagt 100" : "viagl 100 viagr 100")}]
                magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l \
                    nf [llength $gates] guard 1 {*}$vias
                lassign [cellname list property [instance list celldef $name] FIXED_BBOX] - - rx ry
                set ring($name) [list $rx $ry]
                select cell $name
                lassign [box values] x1 y1 x2 y2
                set found($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
                set outline($name) [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
                select clear
            }
        }

        # Stack the rows and pack each about the centre line
        set top 0.0
        foreach {row gap_below gap tracks devices} $rows {
            set tallest 0.0
            set row_width [expr {-$gap}]
            foreach {name type w l ring_net strips gates} $devices {
                lassign $outline($name) hx hy
                set tallest [expr {max($tallest, 2.0 * $hy)}]
                set row_width [expr {$row_width + 2.0 * $hx + $gap}]
            }
            set y [snap_um [expr {$top + $gap_below + $tallest / 2.0}]]
            set top [expr {$top + $gap_below + $tallest}]
            set edge [expr {$centre - $row_width / 2.0}]
            foreach {name type w l ring_net strips gates} $devices {
                set hx [lindex $outline($name) 0]
                set x [snap_um [expr {$edge + $hx}]]
                set edge [expr {$edge + 2.0 * $hx + $gap}]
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
        foreach {row gap_below gap tracks devices} $rows {
            foreach {name type w l ring_net strips gates} $devices {
                lassign $at($name) x y
                lassign $ring($name) hx hy
                lassign [paint_box metal1 [expr {$x - $hx + 0.3}] [expr {$y - 0.01}] \
                    [expr {$x + $hx - 0.3}] [expr {$y + 0.01}]] first - last -
                lassign [paint_box metal1 [expr {$first - 0.01}] [expr {$y - 0.01}] \
                    [expr {$first + 0.5}] [expr {$y + 0.01}]] s1 - s2 -
                set half [expr {($s2 - $s1) / 2.0}]
                set nf [llength $gates]
                set pitch [expr {($last - $first - 2.0 * $half) / $nf}]
                set strip_x($name) {}
                for {set j 0} {$j <= $nf} {incr j} {
                    lappend strip_x($name) [expr {$first + $half + $j * $pitch}]
                }
                set gate_x($name) [lmap s [lrange $strip_x($name) 0 end-1] {expr {$s + $pitch / 2.0}}]
                set g0 [lindex $gate_x($name) 0]
                lassign [paint_box metal1 [expr {$g0 - 0.01}] [expr {$y + 0.01}] \
                    [expr {$g0 + 0.01}] [expr {$y + $hy - 0.3}]] - p1 - p2
                lassign [paint_box metal1 [expr {$g0 - $pitch / 2.0}] [expr {($p1 + $p2) / 2.0 - 0.01}] \
                    [expr {$g0 + $pitch / 2.0}] [expr {($p1 + $p2) / 2.0 + 0.01}]] a1 - a2 -
                set strip_half($name) $half
                set pad_inner($name) [expr {$p1 - $y}]
                set pad_half($name) [expr {($a2 - $a1) / 2.0}]
            }
        }

        # Tie dummies and outer strips to their rings
        # A dummy's strips meet the ring at mid-height, and its outer strip
        # runs on up to both gate pads. A solid plate would count as wide metal
        # and need 0.28 um to the next pads.
        foreach {row gap_below gap tracks devices} $rows {
            foreach {name type w l ring_net strips gates} $devices {
                lassign $at($name) x y
                lassign $ring($name) hx hy
                set q [expr {$pad_inner($name) + 0.32}]
                foreach sign {-1 1} outer {0 end} inner {1 end-1} gate {0 end} {
                    set ring_x [expr {$x + $sign * $hx}]
                    set outer_x [lindex $strip_x($name) $outer]
                    if {[lindex $gates $gate] eq "-"} {
                        set inner_x [lindex $strip_x($name) $inner]
                        set pad_x [expr {[lindex $gate_x($name) $gate] - $sign * $pad_half($name)}]
                        rect metal1 $ring_x [expr {$y - 0.5}] [expr {$inner_x - $sign * $strip_half($name)}] [expr {$y + 0.5}]
                        rect metal1 [expr {$outer_x - $strip_half($name)}] [expr {$y - $q}] \
                            [expr {$outer_x + $strip_half($name)}] [expr {$y + $q}]
                        foreach edge [list $pad_inner($name) -$pad_inner($name)] {
                            rect metal1 $ring_x [expr {$y + $edge}] $pad_x [expr {$y + $edge + ($edge > 0 ? 0.32 : -0.32)}]
                        }
                    } elseif {[lindex $strips $outer] eq $ring_net} {
                        rect metal1 $ring_x [expr {$y - 0.5}] [expr {$outer_x - $sign * $strip_half($name)}] [expr {$y + 0.5}]
                    }
                }
            }
        }

        # Collect the via points of each row
        # Strips connect on metal2 tracks at their net's offset. Each run of
        # gates on one net gets a metal1 bar over its grown pads and one via,
        # at the net's trunk if the bar reaches it.
        foreach {row gap_below gap tracks devices} $rows {
            set points($row) {}
            foreach {name type w l ring_net strips gates} $devices {
                lassign $at($name) x y
                foreach net $strips xs $strip_x($name) {
                    if {[dict exists $tracks $net]} {
                        set ty [expr {$y + [dict get $tracks $net]}]
                        via1 $xs $ty
                        lappend points($row) $net $xs $ty
                    }
                }
                set runs {}
                foreach net $gates xg $gate_x($name) {
                    if {$net eq "-"} continue
                    if {[llength $runs] && [lindex $runs end-2] eq $net && [lindex $runs end] == $previous} {
                        lset runs end $xg
                    } else {
                        lappend runs $net $xg $xg
                    }
                    set previous $xg
                }
                foreach {net xa xb} $runs {
                    set sign [expr {[dict get $gate_side $net] eq "top" ? 1 : -1}]
                    set inner [expr {$y + $sign * $pad_inner($name)}]
                    set grown [expr {$inner + $sign * 0.32}]
                    set x1 [expr {$xa - $pad_half($name)}]
                    set x2 [expr {$xb + $pad_half($name)}]
                    rect metal1 $x1 $inner $x2 $grown
                    set vx [expr {($xa + $xb) / 2.0}]
                    if {[dict exists $trunks $net]} {
                        set tx [expr {$centre + [dict get $trunks $net]}]
                        if {$tx > $x1 + 0.2 && $tx < $x2 - 0.2} {set vx $tx}
                    } elseif {[dict exists $pins $net]} {
                        set vx [expr {$centre + [dict get $pins $net]}]
                    }
                    set vy [expr {$inner + $sign * 0.16}]
                    via1 $vx $vy
                    lappend points($row) $net $vx $vy
                }
            }
        }

        # Join each row's points on metal2 and drop onto the trunks
        # A track takes the mirror image of its partner's span, so both halves
        # of the fold carry the same metal.
        set low {}
        foreach {row gap_below gap tracks devices} $rows {
            array unset span
            foreach {net px py} $points($row) {
                lappend span($net,$py) $px
            }
            foreach key [array names span] {
                lassign [split $key ,] net py
                if {[dict exists $trunks $net]} {
                    lappend span($key) [expr {$centre + [dict get $trunks $net]}]
                }
            }
            foreach key [array names span] {
                lassign [split $key ,] net py
                set xs $span($key)
                if {[dict exists $partner $net]} {
                    foreach other [array names span "[dict get $partner $net],*"] {
                        foreach px $span($other) {lappend xs [expr {2.0 * $centre - $px}]}
                    }
                }
                set x1 [tcl::mathfunc::min {*}$xs]
                set x2 [tcl::mathfunc::max {*}$xs]
                if {$x2 > $x1} {hwire metal2 $py $x1 $x2 0.3}
                if {[dict exists $trunks $net]} {
                    via2 [expr {$centre + [dict get $trunks $net]}] $py
                    dict lappend low $net $py
                }
            }
        }

        # Supply rails
        # Rails run the full width on the NMOS rings' bottom side and the tail
        # ring's top side.
        set vss_y [expr {[lindex $at(sinks) 1] - [lindex $ring(sinks) 1]}]
        set vss_y2 [expr {[lindex $at(ncasl) 1] - [lindex $ring(ncasl) 1]}]
        rect metal1 0 [expr {$vss_y - 0.15}] $width [expr {$vss_y2 + 0.15}]
        set vdda_y [expr {[lindex $at(tail) 1] + [lindex $ring(tail) 1]}]
        rect metal1 0 [expr {$vdda_y - 0.15}] $width [expr {$vdda_y + 0.15}]

        # Run the mirror ring's sides up to the vdda rail
        foreach sign {-1 1} {
            set x [expr {$centre + $sign * [lindex $ring(top) 0]}]
            set y1 [expr {[lindex $at(top) 1] + [lindex $ring(top) 1] - 1.0}]
            rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $vdda_y
        }

        # Drop vss onto its rail
        set x [expr {$centre + [dict get $trunks vss]}]
        via1 $x $vss_y
        via2 $x $vss_y
        dict lappend low vss $vss_y

        # Bring each pin to the top edge
        select top cell
        lassign [box values] - - - cell_top
        set tail_y [lindex $at(tail) 1]
        set pin_y1 [expr {$tail_y + [dict get [lindex $rows end-1] vdda] + 0.35}]
        set pin_y [expr {($pin_y1 + $cell_top) / 2.0}]
        foreach {net offset} $pins {
            set px [expr {$centre + $offset}]
            set y1 $pin_y1
            if {$net eq "vdda"} {
                set y1 [expr {$tail_y + [dict get [lindex $rows end-1] vdda]}]
                via1 $px $vdda_y
            } elseif {$net eq "vbp"} {
                foreach {pnet qx qy} $points(tail) {
                    if {$pnet eq "vbp"} {set y1 $qy}
                }
            } else {
                via2 $px $pin_y
            }
            rect metal2 [expr {$px - 0.2}] $y1 [expr {$px + 0.2}] $cell_top
        }

        # Run the trunks
        dict for {net ys} $low {
            set tx [expr {$centre + [dict get $trunks $net]}]
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [tcl::mathfunc::max {*}$ys]
            if {[dict exists $pins $net] || $net eq "mirror"} {
                set y2 $pin_y
            }
            rect metal3 [expr {$tx - 0.2}] [expr {$y1 - 0.2}] [expr {$tx + 0.2}] [expr {$y2 + 0.2}]
        }

        # Label the ports in the schematic's order
        foreach net {inp inn out vbn vbnc vbp vbpc vdda vss} {
            set px [expr {$centre + [dict get $pins $net]}]
            box values [format %.3fum [expr {$px - 0.2}]] [format %.3fum $pin_y1] \
                [format %.3fum [expr {$px + 0.2}]] [format %.3fum $cell_top]
            label $net c metal2
            port make
        }
        select top cell
        lassign [box values] x1 y1 x2 y2
        puts [format "ota_fc: %.2f x %.2f um, x from %.2f to %.2f" \
            [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $x2]
        select clear

        # Restore the caller's settings
        if {$caller ne "" && $caller ne "(UNNAMED)" && $caller ne "ota_fc"} {
            load $caller
        }
        snap $saved_snap
        units $saved_units
    }
}
