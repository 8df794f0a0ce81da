# Folded-cascode OTA layout

proc ota_fc_draw {} {
    set pfet sky130::sky130_fd_pr__pfet_g5v0d10v5
    set nfet sky130::sky130_fd_pr__nfet_g5v0d10v5
    set caller [cellname list self]
    set saved_units [units]
    set saved_snap [snap]
    units microns
    snap internal
    set saved_box [box values]

    # Start from an empty cell
    # A stale ota_fc.mag in the working folder would otherwise be read back in.
    if {[cellname list exists ota_fc] ne "0"} {
        cellname delete ota_fc
    }
    cellname create ota_fc
    load ota_fc

    # Generate the devices away from each other
    # Columns: instance, generator, finger width, length, fingers, and the well
    # or substrate margin outside the guard ring's centre line
    set devices [list \
        pair  $pfet 10  1 18 0.475 \
        tail  $pfet 6   2 4  0.475 \
        top   $pfet 7.5 3 4  0.475 \
        casl  $pfet 10  2 2  0.475 \
        casr  $pfet 10  2 2  0.475 \
        sinks $nfet 5.5 2 4  0.325 \
        ncasl $nfet 5   1 1  0.325 \
        ncasr $nfet 5   1 1  0.325]
    set parking 0
    foreach {name generator width length fingers margin} $devices {
        incr parking 40
        box values ${parking}um -100um ${parking}um -100um
        magic::gencell $generator $name w $width l $length nf $fingers guard 1 \
            viagl 100 viagr 100
        select cell $name
        lassign [box values] llx lly urx ury
        select clear
        set size($name) [list [expr {$urx - $llx}] [expr {$ury - $lly}]]
        set ring($name) [expr {($urx - $llx) / 2.0 - $margin}]
        set found($name) [list [expr {($llx + $urx) / 2.0}] [expr {($lly + $ury) / 2.0}]]
        set w($name) $width
        set pitch($name) [expr {$length + 0.29}]
        set nf($name) $fingers
        set gatehalf($name) [expr {$length / 2.0 - 0.02}]
        set padgap($name) [expr {$generator eq $pfet ? 0.205 : 0.16}]
    }

    # Pick the metal3 trunk columns
    # Each via2 keeps clear of the via1s on its own track.
    set xmirror -11.5
    set xvss -9.5
    set xvbnc -6.6
    set xinp -5.2
    set xtopl -4.1
    set xfoldl -3.0
    set xvbn -1.0
    set xvbpc 1.0
    set xfoldr 3.0
    set xtopr 4.1
    set xinn 5.2
    set xout 7.5
    set xvbp 9.5
    set xtail 12.0
    set xvdda 14.0

    # Stack the rows
    # NMOS at the bottom, then the input pair, the PMOS cascodes and the vdda
    # row. The left and right halves of the fold mirror each other about x = 0,
    # and wells on different nets keep the 2 um high-voltage well spacing.
    set y1 0.0
    set y2 [expr {$y1 + [lindex $size(sinks) 1] / 2.0 + 1.5 + [lindex $size(pair) 1] / 2.0}]
    set y3 [expr {$y2 + [lindex $size(pair) 1] / 2.0 + 2.2 + [lindex $size(casl) 1] / 2.0}]
    set y4 [expr {$y3 + [lindex $size(casl) 1] / 2.0 + 2.2 + [lindex $size(top) 1] / 2.0}]
    set ncasx [expr {$ring(sinks) + 0.8 + $ring(ncasl)}]
    set tailx [expr {$ring(top) + 0.8 + $ring(tail)}]
    set place [list \
        sinks 0 $y1  ncasl -$ncasx $y1  ncasr $ncasx $y1 \
        pair 0 $y2 \
        casl -5.0 $y3  casr 5.0 $y3 \
        top 0 $y4  tail $tailx $y4]

    # Shift the drawing so that its lower-left corner lands on the origin
    set left [expr {$xmirror - 0.2}]
    set bottom 0.0
    foreach {name x y} $place {
        set left [expr {min($left, $x - [lindex $size($name) 0] / 2.0)}]
        set bottom [expr {min($bottom, $y - [lindex $size($name) 1] / 2.0)}]
    }

    # Define the drawing helpers, all in um
    set paint [format {{layer x1 y1 x2 y2} {
        set x1 [format %%.3fum [expr {$x1 + %1$.3f}]]
        set x2 [format %%.3fum [expr {$x2 + %1$.3f}]]
        set y1 [format %%.3fum [expr {$y1 + %2$.3f}]]
        set y2 [format %%.3fum [expr {$y2 + %2$.3f}]]
        box values $x1 $y1 $x2 $y2
        paint $layer
    }} [expr {-$left}] [expr {-$bottom}]]
    set via1 {{x y} {
        upvar 1 paint paint
        apply $paint m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        apply $paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }}
    set via2 {{x y} {
        upvar 1 paint paint
        apply $paint m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        apply $paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }}
    set track {{y x1 x2 {height 0.4}} {
        upvar 1 paint paint
        set half [expr {$height / 2.0}]
        apply $paint m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] \
            [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
    }}
    set trunk {{x y1 y2} {
        upvar 1 paint paint
        apply $paint m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] \
            [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    }}

    # Move each device to its centre and note its strips and gates
    foreach {name x y} $place {
        select cell $name
        set dx [expr {$x - $left - [lindex $found($name) 0]}]
        set dy [expr {$y - $bottom - [lindex $found($name) 1]}]
        move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
        move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
        select clear
        set centre($name) [list $x $y]
        set strips($name) {}
        for {set j 0} {$j <= $nf($name)} {incr j} {
            lappend strips($name) [expr {$x + ($j - $nf($name) / 2.0) * $pitch($name)}]
        }
        set gates($name) {}
        for {set i 0} {$i < $nf($name)} {incr i} {
            lappend gates($name) [expr {$x + ($i - ($nf($name) - 1) / 2.0) * $pitch($name)}]
        }
        set padtop($name) [expr {$y + $w($name) / 2.0 + $padgap($name)}]
        set padbottom($name) [expr {$y - $w($name) / 2.0 - $padgap($name)}]
    }

    # Grow gate pads to 0.3 um, away from the diffusion, to hold a via1
    set pad {{name x side} {
        upvar 1 paint paint gatehalf gatehalf padtop padtop padbottom padbottom
        set ylo [expr {$side eq "top" ? $padtop($name) : $padbottom($name) - 0.3}]
        apply $paint m1 [expr {$x - $gatehalf($name)}] $ylo [expr {$x + $gatehalf($name)}] [expr {$ylo + 0.3}]
        expr {$ylo + 0.15}
    }}
    set bar {{name side} {
        upvar 1 paint paint gatehalf gatehalf padtop padtop padbottom padbottom gates gates
        set ylo [expr {$side eq "top" ? $padtop($name) : $padbottom($name) - 0.3}]
        apply $paint m1 [expr {[lindex $gates($name) 0] - $gatehalf($name)}] $ylo \
            [expr {[lindex $gates($name) end] + $gatehalf($name)}] [expr {$ylo + 0.3}]
        expr {$ylo + 0.15}
    }}

    # Tie the outer strips to the guard ring at mid-height
    set tie {{name} {
        upvar 1 paint paint ring ring centre centre strips strips
        lassign $centre($name) cx cy
        apply $paint m1 [expr {$cx - $ring($name) - 0.115}] [expr {$cy - 1.0}] \
            [expr {[lindex $strips($name) 0] + 0.115}] [expr {$cy + 1.0}]
        apply $paint m1 [expr {[lindex $strips($name) end] - 0.115}] [expr {$cy - 1.0}] \
            [expr {$cx + $ring($name) + 0.115}] [expr {$cy + 1.0}]
    }}

    # Input pair
    # Units of two fingers around one drain run ABBAABBA (A is inp), with a
    # dummy finger at each end whose gate, source and drain sit on the tail.
    # The pair's n-well and guard ring are on the tail. The fold tracks sit
    # symmetrically between the tail track and the two gate rows.
    set ytail $y2
    set yfoldl [expr {$y2 + 2.5}]
    set yfoldr [expr {$y2 - 2.5}]
    apply $tie pair
    foreach j {0 18} finger {0 17} {
        set x [lindex $strips(pair) $j]
        set gate [lindex $gates(pair) $finger]
        set ypad [apply $pad pair $gate top]
        apply $paint m1 [expr {min($x - 0.115, $gate)}] [expr {$padtop(pair) - 0.5}] \
            [expr {max($x + 0.115, $gate)}] [expr {$ypad + 0.15}]
    }
    foreach j {0 1 3 5 7 9 11 13 15 17 18} {
        apply $via1 [lindex $strips(pair) $j] $ytail
    }
    apply $track $ytail [lindex $strips(pair) 0] $xtail
    apply $via2 $xtail $ytail
    set inpx {}
    set innx {}
    foreach unit {A B B A A B B A} index {0 1 2 3 4 5 6 7} {
        set drain [lindex $strips(pair) [expr {2 * $index + 2}]]
        set fingers [lrange $gates(pair) [expr {2 * $index + 1}] [expr {2 * $index + 2}]]
        if {$unit eq "A"} {
            apply $via1 $drain $yfoldl
            foreach gate $fingers {
                set yinp [apply $pad pair $gate top]
                apply $via1 $gate $yinp
                lappend inpx $gate
            }
        } else {
            apply $via1 $drain $yfoldr
            foreach gate $fingers {
                set yinn [apply $pad pair $gate bottom]
                apply $via1 $gate $yinn
                lappend innx $gate
            }
        }
    }
    apply $track $yfoldl [lindex $strips(pair) 2] [lindex $strips(pair) 16]
    apply $via2 $xfoldl $yfoldl
    apply $track $yfoldr [lindex $strips(pair) 4] [lindex $strips(pair) 14]
    apply $via2 $xfoldr $yfoldr
    apply $track $yinp [lindex $inpx 0] [lindex $inpx end] 0.34
    apply $via2 $xinp $yinp
    apply $track $yinn [lindex $innx 0] [lindex $innx end] 0.34
    apply $via2 $xinn $yinn

    # Folding sinks and NMOS cascodes
    # Bodies are the substrate, tapped to vss by the guard rings alone. Both
    # sinks share one device, with foldl on strip 1 and foldr on strip 3.
    set yfold1 [expr {$y1 + 1.5}]
    set yvss $y1
    set ycas1 [expr {$y1 - 1.5}]
    apply $tie sinks
    foreach side {-1 1} name {ncasl ncasr} {
        set inner [expr {$side * $ring(sinks)}]
        set outer [expr {[lindex $centre($name) 0] - $side * $ring($name)}]
        apply $paint m1 [expr {min($inner, $outer) - 0.115}] [expr {$y1 - 1.0}] \
            [expr {max($inner, $outer) + 0.115}] [expr {$y1 + 1.0}]
    }
    foreach j {0 2 4} {
        apply $via1 [lindex $strips(sinks) $j] $yvss
    }
    apply $track $yvss $xvss [lindex $strips(sinks) 4]
    apply $via2 $xvss $yvss
    set foldl1 [lindex $strips(ncasl) 1]
    set foldr1 [lindex $strips(ncasr) 0]
    foreach x [list $foldl1 [lindex $strips(sinks) 1] [lindex $strips(sinks) 3] $foldr1] {
        apply $via1 $x $yfold1
    }
    apply $track $yfold1 $foldl1 [lindex $strips(sinks) 1]
    apply $via2 $xfoldl $yfold1
    apply $track $yfold1 [lindex $strips(sinks) 3] $foldr1
    apply $via2 $xfoldr $yfold1
    set mirror1 [lindex $strips(ncasl) 0]
    set out1 [lindex $strips(ncasr) 1]
    apply $via1 $mirror1 $ycas1
    apply $track $ycas1 $xmirror $mirror1
    apply $via2 $xmirror $ycas1
    apply $via1 $out1 $ycas1
    apply $track $ycas1 $xout $out1
    apply $via2 $xout $ycas1
    set yvbn [apply $bar sinks top]
    apply $via1 [lindex $gates(sinks) 0] $yvbn
    apply $track $yvbn [lindex $gates(sinks) 0] $xvbn 0.34
    apply $via2 $xvbn $yvbn
    foreach name {ncasl ncasr} {
        set yvbnc [apply $pad $name [lindex $gates($name) 0] bottom]
        apply $via1 [lindex $gates($name) 0] $yvbnc
    }
    apply $track $yvbnc [lindex $gates(ncasl) 0] [lindex $gates(ncasr) 0] 0.34
    apply $via2 $xvbnc $yvbnc

    # PMOS cascodes
    # Each sits in its own n-well, tied with its guard ring to its own source.
    set ysource3 [expr {$y3 + 2.0}]
    set ydrain3 [expr {$y3 - 2.0}]
    foreach name {casl casr} xsource [list $xtopl $xtopr] xdrain [list $xmirror $xout] {
        apply $tie $name
        apply $via1 [lindex $strips($name) 0] $ysource3
        apply $via1 [lindex $strips($name) 2] $ysource3
        apply $track $ysource3 [lindex $strips($name) 0] [lindex $strips($name) 2]
        apply $via2 $xsource $ysource3
        apply $via1 [lindex $strips($name) 1] $ydrain3
        apply $track $ydrain3 [lindex $strips($name) 1] $xdrain
        apply $via2 $xdrain $ydrain3
        set yvbpc [apply $bar $name top]
    }
    apply $via1 [lindex $gates(casl) 1] $yvbpc
    apply $via1 [lindex $gates(casr) 0] $yvbpc
    apply $track $yvbpc [lindex $gates(casl) 1] [lindex $gates(casr) 0] 0.34
    apply $via2 $xvbpc $yvbpc

    # Top mirror and tail
    # The mirror is one device of four fingers with topl on strip 1 and topr
    # on strip 3. Its well overlaps the tail's, and both are tied to vdda.
    set yvdda [expr {$y4 + 1.5}]
    set ymid4 [expr {$y4 - 1.0}]
    apply $tie top
    apply $tie tail
    foreach name {top tail} {
        foreach j {0 2 4} {
            apply $via1 [lindex $strips($name) $j] $yvdda
        }
    }
    apply $track $yvdda [lindex $strips(top) 0] [lindex $strips(tail) 4]
    apply $via1 [lindex $strips(top) 1] $ymid4
    apply $track $ymid4 [lindex $strips(top) 1] $xtopl
    apply $via2 $xtopl $ymid4
    apply $via1 [lindex $strips(top) 3] $ymid4
    apply $track $ymid4 [lindex $strips(top) 3] $xtopr
    apply $via2 $xtopr $ymid4
    apply $via1 [lindex $strips(tail) 1] $ymid4
    apply $via1 [lindex $strips(tail) 3] $ymid4
    apply $track $ymid4 [lindex $strips(tail) 1] [lindex $strips(tail) 3]
    apply $via2 $xtail $ymid4
    set ymirror4 [apply $bar top bottom]
    apply $via1 [lindex $gates(top) 0] $ymirror4
    apply $track $ymirror4 [lindex $gates(top) 0] $xmirror 0.34
    apply $via2 $xmirror $ymirror4
    set yvbp [apply $bar tail bottom]
    apply $via1 [lindex $gates(tail) 1] $yvbp
    apply $track $yvbp [lindex $gates(tail) 1] $xvbp 0.34
    apply $via2 $xvbp $yvbp

    # Run the internal trunks
    apply $trunk $xmirror $ycas1 $ymirror4
    apply $trunk $xfoldl $yfold1 $yfoldl
    apply $trunk $xfoldr $yfold1 $yfoldr
    apply $trunk $xtail $ytail $ymid4
    apply $trunk $xtopl $ysource3 $ymid4
    apply $trunk $xtopr $ysource3 $ymid4

    # Bring each port up its trunk to a pin on the top edge
    # The vdda pin reaches down to its own track on metal2 alone.
    set ypin [expr {$y4 + [lindex $size(top) 1] / 2.0 + 0.5}]
    set ytop [expr {$ypin + 1.5}]
    set pins [list \
        inp $xinp $yinp 1.0  inn $xinn $yinn 1.0  out $xout $ycas1 1.0 \
        vbn $xvbn $yvbn 1.0  vbnc $xvbnc $yvbnc 1.0  vbp $xvbp $yvbp 1.0 \
        vbpc $xvbpc $yvbpc 1.0  vdda $xvdda $yvdda 2.0  vss $xvss $yvss 2.0]
    foreach {net x yend width} $pins {
        set half [expr {$width / 2.0}]
        if {$net eq "vdda"} {
            apply $paint m2 [expr {$x - $half}] [expr {$yvdda - 0.2}] [expr {$x + $half}] $ytop
        } else {
            apply $paint m2 [expr {$x - $half}] $ypin [expr {$x + $half}] $ytop
            apply $trunk $x $yend [expr {$ypin + 0.75}]
            apply $via2 $x [expr {$ypin + 0.75}]
        }
    }

    # Label the ports in the schematic's order
    foreach {net x yend width} $pins {
        set half [expr {$width / 2.0}]
        box values [format %.3fum [expr {$x - $left - $half}]] [format %.3fum [expr {$ypin - $bottom}]] \
            [format %.3fum [expr {$x - $left + $half}]] [format %.3fum [expr {$ytop - $bottom}]]
        label $net center metal2
        port make
    }
    select top cell
    puts "ota_fc: bounding box [box values] um"
    select clear

    # Restore the caller's settings
    if {$caller ne "" && $caller ne "(UNNAMED)" && $caller ne "ota_fc"} {
        load $caller
    }
    if {[llength $saved_box] == 4} {
        box values {*}[lmap value $saved_box {format %.3fum $value}]
    }
    snap $saved_snap
    units $saved_units
}
