* Whole-channel testbench around the channel instance

* Supplies from the corner
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vpixhi vpix_hi 0 {vdd - 0.7}
Vpixlo vpix_lo 0 {vdd - 1.1}
Vref vref_src 0 0.8
Rref vref_src vref 100
Iref vdda iref 2u

* Photodiodes and light
.include benches/photodiode.inc
.param qfs = {0.8 * cfd_nominal}
Xpda pda 0 photodiode
Xpdb pdb 0 photodiode
Vlighta pda lighta 0
Vlightb pdb lightb 0
* Charge pairs in full-scale units, in both orders, then full scale on port A
* and a dark read for the lag
* The controller starts its first read 77.1 us after reset, so each pulse
* starts as a read begins and ends before its TX.
.param t0 = 78.16u tr = 5u
.param qa0 = 0.95 qb0 = 0.05 qa1 = 0.05 qb1 = 0.95 qa2 = 0.70 qb2 = 0.40
.param qa3 = 0.40 qb3 = 0.70 qa4 = 0.55 qb4 = 0.00 qa5 = 0.00 qb5 = 0.55
.param qa6 = 1.00 qb6 = 0.00 qa7 = 0.00 qb7 = 0.00
.param ilight = {qfs / 1u}
Ilighta lighta 0 PWL(0 0
+ {t0} 0 {t0 + 10n} {qa0 * ilight} {t0 + 1u} {qa0 * ilight} {t0 + 1.01u} 0
+ {t0 + tr} 0 {t0 + tr + 10n} {qa1 * ilight} {t0 + tr + 1u} {qa1 * ilight} {t0 + tr + 1.01u} 0
+ {t0 + 2*tr} 0 {t0 + 2*tr + 10n} {qa2 * ilight} {t0 + 2*tr + 1u} {qa2 * ilight} {t0 + 2*tr + 1.01u} 0
+ {t0 + 3*tr} 0 {t0 + 3*tr + 10n} {qa3 * ilight} {t0 + 3*tr + 1u} {qa3 * ilight} {t0 + 3*tr + 1.01u} 0
+ {t0 + 4*tr} 0 {t0 + 4*tr + 10n} {qa4 * ilight} {t0 + 4*tr + 1u} {qa4 * ilight} {t0 + 4*tr + 1.01u} 0
+ {t0 + 5*tr} 0 {t0 + 5*tr + 10n} {qa5 * ilight} {t0 + 5*tr + 1u} {qa5 * ilight} {t0 + 5*tr + 1.01u} 0
+ {t0 + 6*tr} 0 {t0 + 6*tr + 10n} {qa6 * ilight} {t0 + 6*tr + 1u} {qa6 * ilight} {t0 + 6*tr + 1.01u} 0
+ {t0 + 7*tr} 0 {t0 + 7*tr + 10n} {qa7 * ilight} {t0 + 7*tr + 1u} {qa7 * ilight} {t0 + 7*tr + 1.01u} 0)
Ilightb lightb 0 PWL(0 0
+ {t0} 0 {t0 + 10n} {qb0 * ilight} {t0 + 1u} {qb0 * ilight} {t0 + 1.01u} 0
+ {t0 + tr} 0 {t0 + tr + 10n} {qb1 * ilight} {t0 + tr + 1u} {qb1 * ilight} {t0 + tr + 1.01u} 0
+ {t0 + 2*tr} 0 {t0 + 2*tr + 10n} {qb2 * ilight} {t0 + 2*tr + 1u} {qb2 * ilight} {t0 + 2*tr + 1.01u} 0
+ {t0 + 3*tr} 0 {t0 + 3*tr + 10n} {qb3 * ilight} {t0 + 3*tr + 1u} {qb3 * ilight} {t0 + 3*tr + 1.01u} 0
+ {t0 + 4*tr} 0 {t0 + 4*tr + 10n} {qb4 * ilight} {t0 + 4*tr + 1u} {qb4 * ilight} {t0 + 4*tr + 1.01u} 0
+ {t0 + 5*tr} 0 {t0 + 5*tr + 10n} {qb5 * ilight} {t0 + 5*tr + 1u} {qb5 * ilight} {t0 + 5*tr + 1.01u} 0
+ {t0 + 6*tr} 0 {t0 + 6*tr + 10n} {qb6 * ilight} {t0 + 6*tr + 1u} {qb6 * ilight} {t0 + 6*tr + 1.01u} 0
+ {t0 + 7*tr} 0 {t0 + 7*tr + 10n} {qb7 * ilight} {t0 + 7*tr + 1u} {qb7 * ilight} {t0 + 7*tr + 1.01u} 0)

* Next stage, 1 pF MIM on each output
XloadA outa 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XloadB outb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Controller clock and reset
Vclk clk 0 PULSE(0 {vddl} 50n 5n 5n 45n 100n)
Vrstn rstn 0 PWL(0 0 1u 0 1.005u {vddl})

* Controller in d_cosim, bridged at the IP's own 1.8 V gates
aadc [clk rstn cmp] [dclk drstn dcmp] logic_in
.model logic_in adc_bridge(in_low = {0.3 * vddl} in_high = {0.7 * vddl})
acosim [dclk drstn dcmp] [d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] null controller
.model controller d_cosim simulation = "$ROOT/build/logic/ctrl_cosim.so"
adac [d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [brst btx bsel baz bcrst bvpsel bswap bcmpclk btrima5 btrima4 btrima3 btrima2 btrima1 btrima0 btrimah
+ sample cal clip] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vddl} t_rise = 5n t_fall = 5n)

* Drive each gate through 1 kOhm
Rrst brst rst 1k
Rtx btx tx 1k
Rsel bsel sel 1k
Raz baz az 1k
Rcrst bcrst crst 1k
Rvpsel bvpsel vpsel 1k
Rswap bswap swap 1k
Rcmpclk bcmpclk cmpclk 1k
Rtrima5 btrima5 trima5 1k
Rtrima4 btrima4 trima4 1k
Rtrima3 btrima3 trima3 1k
Rtrima2 btrima2 trima2 1k
Rtrima1 btrima1 trima1 1k
Rtrima0 btrima0 trima0 1k
Rtrimah btrimah trimah 1k

* Start the nodes that only the controller's reset defines
* The controller's outputs are low until its first clock, so AZ, CRST and RST
* are open at the operating point and these nodes have no DC path.
* The core's inner nets carry the extracted netlist's names (xampa_sum), because
* every run simulates the drawn core.
.ic v(xchan.xcore.xampa_sum)=0.8 v(xchan.xcore.xampb_sum)=0.8
.ic v(xchan.xcore.xampa_xnet_bridge)=0.8 v(xchan.xcore.xampb_xnet_bridge)=0.8
.ic v(xchan.cmpp)=0.8 v(xchan.cmpn)=0.8
.ic v(xchan.xpixa.fd)={vdd - 0.7} v(xchan.xpixb.fd)={vdd - 0.7}

* Keep gmin far under the photodiode's leak, or the operating point fills the well.
* Tighten chgtol, because each read moves only a few fC, and reltol, because
* the comparator resolves a fraction of a millivolt. Charge and current tolerances
* 100 times tighter moved track_err_pct by 0.01 points and took 40% longer.
* Put trtol back to 7, because ngspice drops it to 1 for the d_cosim instance.
* At tt and slow, nominal and with mismatch, the trim codes and mismatch figures
* came out the same, track_err_pct moved by under 0.01 points and lag_pct by
* under 0.02, and the run took 40% less time.
.option gmin=1e-15 chgtol=1e-17 abstol=1e-13 reltol=1e-4 xtrtol=7
