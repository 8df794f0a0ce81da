Loop stability of the CDS amplifier, autozero and hold, both ports

* Amplifier loop opened at the OTA output
.include cells/ota_fc.spice
.include cells/cds_net.spice
* The loop-gain probe sits between ota_fc and cds_net, the two cells of cds_amp.
.subckt cds_loop col out drive sum vref az azb t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b th thb
+ vbn vbnc vbp vbpc vdda vss
Xota vref sum drive vbn vbnc vbp vbpc vdda vss ota_fc
Xnet col out sum vref az azb t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b th thb vdda vss cds_net
* Wiring of the drawn core
* From the extracted cds_core at tt (make layout, then signoff extract): the
* summing node's 197 fF and the output's 172 fF, split by what they face.
Cpar_sum sum vss 122f
Cpar_sumcol sum col 46f
Cpar_sumout sum out 29f
Cpar_out out vss 143f
.ends

* Next stage and comparator coupling path
.subckt out_load out vref vdda vss
Xnext out vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XMpassn side vdda out vss sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=2 as=2 pd=9 ps=9
XMpassp side vss out vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XCcouple1 cmpin side sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouple2 cmpin side sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouple3 cmpin side sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouple4 cmpin side sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouple5 cmpin side sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouple6 cmpin side sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouple7 cmpin side sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouple8 cmpin side sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Reset held on, so the whole 8 Cu loads the output
XMreset cmpin vdda vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Ccmpin cmpin vss 50f
.ends

* Supplies and references
Vdda vdda 0 {vdd}
Iref vdda iref 2u
Vrefsrc vrefsrc 0 0.8
Rref vrefsrc vref 100
Xbias iref vbn vbnc vbp vbpc vdda 0 bias_gen

* Gates through 1 kOhm, code 32 on both banks
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Rlow low 0 1k

* Column source, 20 kOhm follower output at the dark and full-scale levels
Vcoldark coldark 0 {vdd - 1.25}
Vcolfull colfull 0 {vdd - 1.95}

* Port A, autozero
Rcol_az_a coldark col_az_a 20k
Ccol_az_a col_az_a 0 150f
Xloop_az_a col_az_a out_az_a drive_az_a sum_az_a vref high low high low low high low high low high low high low high low high
+ vbn vbnc vbp vbpc vdda 0 cds_loop
Vinj_az_a out_az_a drive_az_a dc 0 ac 0
Iinj_az_a 0 out_az_a dc 0 ac 0
Xload_az_a out_az_a vref vdda 0 out_load

* Port A, hold at dark
Rcol_hold_a coldark col_hold_a 20k
Ccol_hold_a col_hold_a 0 150f
Xloop_hold_a col_hold_a out_hold_a drive_hold_a sum_hold_a vref low high high low low high low high low high low high low high low high
+ vbn vbnc vbp vbpc vdda 0 cds_loop
Vinj_hold_a out_hold_a drive_hold_a dc 0 ac 0
Iinj_hold_a 0 out_hold_a dc 0 ac 0
Xload_hold_a out_hold_a vref vdda 0 out_load
* Bench-only DC path that sets the held output, 40 Hz corner.
* Kept at 1e10 because gmin would swamp a larger value.
Rdcf_hold_a out_hold_a sum_hold_a 1e10
Vdc_hold_a dc_hold_a 0 0.8
Rdcg_hold_a sum_hold_a dc_hold_a 1e10

* Port A, hold at full scale
Rcol_fs_a colfull col_fs_a 20k
Ccol_fs_a col_fs_a 0 150f
Xloop_fs_a col_fs_a out_fs_a drive_fs_a sum_fs_a vref low high high low low high low high low high low high low high low high
+ vbn vbnc vbp vbpc vdda 0 cds_loop
Vinj_fs_a out_fs_a drive_fs_a dc 0 ac 0
Iinj_fs_a 0 out_fs_a dc 0 ac 0
Xload_fs_a out_fs_a vref vdda 0 out_load
Rdcf_fs_a out_fs_a sum_fs_a 1e10
Vdc_fs_a dc_fs_a 0 -0.7
Rdcg_fs_a sum_fs_a dc_fs_a 1e10

* Port B, autozero
Rcol_az_b coldark col_az_b 20k
Ccol_az_b col_az_b 0 150f
Xloop_az_b col_az_b out_az_b drive_az_b sum_az_b vref high low high low low high low high low high low high low high low high
+ vbn vbnc vbp vbpc vdda 0 cds_loop
Vinj_az_b out_az_b drive_az_b dc 0 ac 0
Iinj_az_b 0 out_az_b dc 0 ac 0
Xload_az_b out_az_b vref vdda 0 out_load

* Port B, hold at dark
Rcol_hold_b coldark col_hold_b 20k
Ccol_hold_b col_hold_b 0 150f
Xloop_hold_b col_hold_b out_hold_b drive_hold_b sum_hold_b vref low high high low low high low high low high low high low high low high
+ vbn vbnc vbp vbpc vdda 0 cds_loop
Vinj_hold_b out_hold_b drive_hold_b dc 0 ac 0
Iinj_hold_b 0 out_hold_b dc 0 ac 0
Xload_hold_b out_hold_b vref vdda 0 out_load
Rdcf_hold_b out_hold_b sum_hold_b 1e10
Vdc_hold_b dc_hold_b 0 0.8
Rdcg_hold_b sum_hold_b dc_hold_b 1e10

* Port B, hold at full scale
Rcol_fs_b colfull col_fs_b 20k
Ccol_fs_b col_fs_b 0 150f
Xloop_fs_b col_fs_b out_fs_b drive_fs_b sum_fs_b vref low high high low low high low high low high low high low high low high
+ vbn vbnc vbp vbpc vdda 0 cds_loop
Vinj_fs_b out_fs_b drive_fs_b dc 0 ac 0
Iinj_fs_b 0 out_fs_b dc 0 ac 0
Xload_fs_b out_fs_b vref vdda 0 out_load
Rdcf_fs_b out_fs_b sum_fs_b 1e10
Vdc_fs_b dc_fs_b 0 -0.7
Rdcg_fs_b sum_fs_b dc_fs_b 1e10

.control
set num_threads=1
set pmmin = 1000
set gainmin = 1000
set fails = 0

* Check the output levels
op
let outaz = v(out_az_a)
let outhold = v(out_hold_a)
let outfs = v(out_fs_a)
echo "out_az_v = $&outaz"
echo "out_hold_v = $&outhold"
echo "out_fs_v = $&outfs"

foreach loop az_a hold_a fs_a az_b hold_b fs_b
  * Inject a voltage, then a current, at the OTA output
  alter @vinj_{$loop}[acmag] = 1
  ac dec 40 10 1g
  let vdrive = v(drive_{$loop})
  let vout = v(out_{$loop})
  set vplot = $curplot
  alter @vinj_{$loop}[acmag] = 0
  alter @iinj_{$loop}[acmag] = 1
  ac dec 40 10 1g
  alter @iinj_{$loop}[acmag] = 0

  * Combine the two injections (Middlebrook)
  * The OTA gain with its real load is the loop gain over the network's feedback factor.
  let tv = -{$vplot}.vdrive/{$vplot}.vout
  let iota = -i(vinj_{$loop})
  let ti = -iota/(iota + 1)
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(loopgain)
  let tphase = 180/pi*cph(loopgain)
  let beta = v(sum_{$loop})/v(out_{$loop})
  let otamag = mag(loopgain/beta)
  let invbeta = 1/mag(beta)

  * Find the crossover, with sentinels in case it is missing
  let fc = -1
  let phc = -1000
  let invbetafc = 0
  meas ac fc when tmag=1 fall=1
  meas ac phc find tphase when tmag=1 fall=1
  meas ac invbetafc find invbeta when tmag=1 fall=1
  let pm = 180 + phc
  let fcmhz = fc/1e6
  let gbwmhz = fcmhz*invbetafc
  let gaindb = db(otamag[0])
  set label = pm_{$loop}_deg
  echo "$label = $&pm"
  set label = ugf_{$loop}_mhz
  echo "$label = $&fcmhz"
  set label = gbw_{$loop}_mhz
  echo "$label = $&gbwmhz"
  set label = ota_gain_{$loop}_db
  echo "$label = $&gaindb"
  if fc < 0
    set fails = 1
  end
  if pm < $pmmin
    set pmmin = $&pm
  end
  if gaindb < $gainmin
    set gainmin = $&gaindb
  end
end

* Summary
echo "dc_gain_db = $gainmin"
if $fails > 0
  echo "a loop had no crossover"
  set pmmin = -1000
end
echo "pm_deg = $pmmin"
.endc
.end
