Input-referred offset of the StrongARM comparator

* Supplies from the corner
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* Inputs about the calibration common mode
* The comparator inputs are reset to VREF = 0.8 V and rise by about 0.6 V
* with the calibration step, so every comparison of the search is made near
* 1.4 V. vdiff is inp - inn.
.param vcm = 1.4 vdiff = 0
Vinp srcp 0 {vcm + vdiff / 2}
Vinn srcn 0 {vcm - vdiff / 2}

* Drive each input through its 8 Cu coupling capacitor
* 1 GOhm across each capacitor sets the DC level and holds no charge over
* the two cycles of a trial, so the kickback sees the channel's impedance.
XCinp srcp inp sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
XCinn srcn inn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
Rinp srcp inp 1g
Rinn srcn inn 1g

* CMPCLK at 10 MHz from a VDDA-level driver through 1 kOhm with 5 ns edges
Vclk clkdrv 0 PULSE(0 {vdd} 50n 5n 5n 45n 100n)
Rclk clkdrv clk 1k

Xcmp inp inn clk cmp vdda vddl 0 cmp_sa

* Load cmp with a logic input on VDDL and the route to it
XMlogicp logic cmp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlogicn logic cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Croute cmp 0 20f

.option reltol=1e-5
.control
set num_threads=1
save v(cmp) v(vddl)

* Bracket the trip point
* A trial is two decisions at one input; the second, read at 195 ns, has
* the first one's history, as in a slow ramp.
set low = -0.025
set high = 0.025
set failed = 0
set rises = 1
foreach bound $low $high
  alterparam vdiff = $bound
  reset
  tran 0.1n 200n
  let decision = -1
  meas tran decision find v(cmp) at=195n
  if decision lt 0
    set failed = 1
  end
  let up = decision gt v(vddl)[0] / 2
  let expected = $bound gt 0
  if up ne expected
    set rises = 0
  end
end

* Halve the bracket 16 times, to under 1 uV
if $rises = 1
  repeat 16
    let trial = ($low + $high) / 2
    set middle = "$&trial"
    alterparam vdiff = $middle
    reset
    tran 0.1n 200n
    let decision = -1
    meas tran decision find v(cmp) at=195n
    if decision lt 0
      set failed = 1
    end
    if decision gt v(vddl)[0] / 2
      set high = $middle
    else
      set low = $middle
    end
  end
end

* Print the offset only when every measure ran and the decision flipped
if $failed = 0
  if $rises = 1
    let offset = 500 * ($low + $high)
    let magnitude = abs(offset)
    let resolution = 1e6 * ($high - $low)
    echo "offset_mv = $&offset"
    echo "offset_abs_mv = $&magnitude"
    echo "resolution_uv = $&resolution"
  else
    echo "comparator: the decision does not rise from low to high between $low and $high V"
  end
else
  echo "comparator: a decision measure failed"
end
.endc
.end
