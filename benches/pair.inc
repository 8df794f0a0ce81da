* Pixel pair through the CDS core

* Supplies from the corner
Vdda vdda 0 {vdd}
Vpix vpix 0 {vdd - 0.7}
Vref vref_src 0 0.8
Rref vref_src vref 100
Iref vdda iref 2u

* Photodiodes
.include benches/photodiode.inc
.param qfs = {0.8 * cfd_nominal}
Xpda pda 0 photodiode
Xpdb pdb 0 photodiode
* Keep gmin far under the photodiode's leak, or the operating point fills the well.
* Tighten chgtol, because each read moves only a few fC.
.option gmin=1e-15 chgtol=1e-19 abstol=1e-15 reltol=1e-4

* Pixels, column loads and shared bias
Xpixa pda cola vpix rst tx sel 0 pixel4t
Xpixb pdb colb vpix rst tx sel 0 pixel4t
Xloada cola vbn vbnc 0 col_load
Xloadb colb vbn vbnc 0 col_load
Xbias iref vbn vbnc vbp vbpc vdda 0 bias_gen

* CDS core, both ports at mid code 32
.include cells/cds_core.spice
Xcore cola colb outa outb vref az azb
+ hi lo lo hi lo hi lo hi lo hi lo hi lo hi
+ hi lo lo hi lo hi lo hi lo hi lo hi lo hi
+ vbn vbnc vbp vbpc vdda 0 cds_core

* Comparator input network and next stage as the outputs' load
Xcmpin outa outb lo hi hi vref cmpp cmpn vdda 0 cmp_input
XloadA outa 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XloadB outb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Static gates at VDDA through 1 kOhm
Vhi bhi 0 {vdd}
Rhi bhi hi 1k
Rlo lo 0 1k
Vsel bsel 0 {vdd}
Rsel bsel sel 1k
