Settling of the CDS core alone after a full-scale column step

* Supplies and bias from the corner
Vdda vdda 0 {vdd}
Iref vdda iref 2u
Vref vref_src 0 0.8
Rref vref_src vref 100
.include cells/bias_gen.spice
Xbias iref vbn vbnc vbp vbpc vdda 0 bias_gen

* Column drive: the follower's source impedance and the column line
* Both columns fall by the full-scale 0.7 V at 2.5 us with a 5 ns edge.
.param col_dark = {vdd - 1.25} col_full = {vdd - 1.95} t_step = 2.5u
Vcol coldrv 0 PWL(0 {col_dark} {t_step} {col_dark} {t_step + 5n} {col_full})
Rcola coldrv cola 20k
Rcolb coldrv colb 20k
XCcola cola 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCcolb colb 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* Autozero until 2.2 us, both banks at mid code 32
Vaz baz 0 PWL(0 {vdd} 2.2u {vdd} 2.205u 0)
Raz baz az 1k
Vazb bazb 0 PWL(0 0 2.2u 0 2.205u {vdd})
Razb bazb azb 1k
Vhi bhi 0 {vdd}
Rhi bhi hi 1k
Rlo lo 0 1k

Xcore cola colb outa outb vref az azb
+ hi lo lo hi lo hi lo hi lo hi lo hi lo hi
+ hi lo lo hi lo hi lo hi lo hi lo hi lo hi
+ vbn vbnc vbp vbpc vdda 0 cds_core

* Next stage and comparator coupling on each output
XnextA outa 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XnextB outb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XcoupleA outa 0 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
XcoupleB outb 0 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

.option reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outa) v(outb) v(coldrv)
tran 2n 6u 0 5n
wrdata core.dat v(outa) v(outb) v(coldrv)
.endc
.end
