Delay of the trim level shifter into bank bit 5

* Supplies from the corner
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* Bank switch terminals
* The column and vref sit at mid range, and bit5 carries the bank's 32 Cu
* bottom plates as one MIM of the same area.
Vcol col 0 1.5
Vref vref 0 0.8
XCbank bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
Vbridge bridge 0 0.8

* Drive the logic gate with 200 ps edges, 50 ns high in a 100 ns period
Vlogic logic 0 PULSE(0 {vddl} 20n 0.2n 0.2n 50n 100n)

* Drive in from an inverter of the trim logic on VDDL
* sized as the standard cell inv_1, with 5 fF of local route
XMdrvp in logic vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdrvn in logic 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Croute in 0 5f

Xshift in out outb vdda vddl 0 ls_up

* Load out with the bit 5 switch gates it drives
XMcol5n bit5 out col 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMref5p bit5 out vref vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Load outb with the complementary pair
XMcol5p bit5 outb col vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMref5n bit5 outb vref 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Add the wire from the shifter block to the core's switches
* 350 um covers the shifter block (60 um), a comparator block between it and
* the core (120 um), and the core's OTA and switch rows (about 83 and 78 um).
* 0.25 fF/um is a 0.4 um metal3 line between neighbours 0.4 um away, from the
* kit's Magic extraction values (0.4 x 12.4 aF/um2 of area, 2 x 41 aF/um of
* fringe and 2 x 74 aF/um of sidewall, 0.235 fF/um), rounded up.
.param wire_length = 350 wire_cap = 0.25f
Cwire_out out 0 {wire_length * wire_cap}
Cwire_outb outb 0 {wire_length * wire_cap}

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdda) v(vddl)
tran 10p 100n

* Measure each edge from in at VDDL/2 to out and outb at VDDA/2
let half_low = v(vddl)[0] / 2
let half_high = v(vdda)[0] / 2
let rise_out = -1
let rise_outb = -1
let fall_out = -1
let fall_outb = -1
meas tran rise_out trig v(in) val=$&half_low rise=1 targ v(out) val=$&half_high rise=1
meas tran rise_outb trig v(in) val=$&half_low rise=1 targ v(outb) val=$&half_high fall=1
meas tran fall_out trig v(in) val=$&half_low fall=1 targ v(out) val=$&half_high fall=1
meas tran fall_outb trig v(in) val=$&half_low fall=1 targ v(outb) val=$&half_high rise=1

* Print the slower output of each edge only when every measure ran
let rise_ns = 1e9 * rise_out
if rise_outb gt rise_out
  let rise_ns = 1e9 * rise_outb
end
let fall_ns = 1e9 * fall_out
if fall_outb gt fall_out
  let fall_ns = 1e9 * fall_outb
end
let delay = rise_ns
if fall_ns gt rise_ns
  let delay = fall_ns
end
let measured = (rise_out gt 0) & (rise_outb gt 0) & (fall_out gt 0) & (fall_outb gt 0)
if measured
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "delay_ns = $&delay"
else
  echo "shifter: an edge measure failed"
end
.endc
.end
