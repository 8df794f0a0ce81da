Read noise of the pair in hold, referred to FD

.include benches/pair.inc

* Hold phase: pixels selected, TX and AZ open
* RST is held on to give FD its dark level. It is open in a real hold, and its
* reset noise is removed by CDS, so its contribution is left out of the sum.
Rrst hi rst 1k
Rtx tx 0 1k

* AZ switch held weakly on
* An open switch leaves the summing node with no DC path, so the operating point
* is taken with the switch's NMOS in weak inversion. Its own noise is left out.
.param az_hold = 1.0
Vaz baz 0 {az_hold}
Raz baz az 1k
Vazb bazb 0 {vdd}
Razb bazb azb 1k

* Unit capacitance at the corner, for the autozero kT/C
.param cu = {sw_cap_mim_ca * (5 + sw_cap_mim_dw * 1e6) * (5 + sw_cap_mim_dw * 1e6)}
Vcu cu_ff 0 {cu * 1e15}

* Probe current into each photodiode, for the FD gain
Iproba pda 0 dc 0 ac 0
Iprobb pdb 0 dc 0 ac 0

* Nominal input for the noise analyses, which report output noise only
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

.options sparse
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Find the weakest switch bias that holds both outputs at the dark level
foreach level 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.8 2.0 2.4
    alterparam az_hold = $level
    reset
    op
    let dark_a = abs(v(outa) - 0.8)
    let dark_b = abs(v(outb) - 0.8)
    if dark_a < 0.05 & dark_b < 0.05
        echo "az_hold_v = $level"
        break
    end
end
let supply = v(vdda)
set supply = $&supply
let unit = v(cu_ff)
echo "cu_ff = $&unit"
echo "dark_a_v = $&v(outa)"
echo "dark_b_v = $&v(outb)"

* FD gain of each port at 10 kHz
alter iproba acmag = 1n
ac lin 1 10k 10k
let gain_a = abs(v(outa) / v(xpixa.fd))
let sf_a = abs(v(cola) / v(xpixa.fd))
echo "gain_fd_a = $&gain_a"
echo "sf_gain_a = $&sf_a"
alter iproba acmag = 0
alter iprobb acmag = 1n
ac lin 1 10k 10k
let gain_b = abs(v(outb) / v(xpixb.fd))
let sf_b = abs(v(colb) / v(xpixb.fd))
echo "gain_fd_b = $&gain_b"
echo "sf_gain_b = $&sf_b"
alter iprobb acmag = 0

* Differential output noise in hold, per device
noise v(outa, outb) Vnin dec 20 1 1g 1
setplot previous
wrdata noise_hold.dat all

* Each port in autozero, for the OTA noise sampled at release
alter vaz dc = $supply
alter vazb dc = 0
noise v(outa) Vnin dec 20 1 1g 1
setplot previous
wrdata noise_az_a.dat all
noise v(outb) Vnin dec 20 1 1g 1
setplot previous
wrdata noise_az_b.dat all
.endc
.end
