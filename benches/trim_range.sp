Whole channel with a port gain difference made at a column line

.include benches/channel.inc

* Channel under test
.include cells/cds_core.spice
.include cells/channel.spice
Xchan vdda vddl 0 vpix_hi vpix_lo iref vref pda pdb outa outb
+ rst tx sel az crst vpsel swap cmpclk trima5 trima4 trima3 trima2 trima1 trima0 trimah cmp channel

* Port gain difference
* Each resistor runs from a column line to a source at that line's level in
* reset (1.91 V at tt), so it lowers that port's follower gain alone and carries
* no current while the reference level is sampled. A resistor on colb makes
* port A the larger. rcola and rcolb are set for each run.
Rgaina xchan.cola colrefa {rcola}
Vgaina colrefa 0 1.91
Rgainb xchan.colb colrefb {rcolb}
Vgainb colrefb 0 1.91

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outa) v(outb) v(sample) v(cal) v(clip) v(trima5) v(trima4) v(trima3) v(trima2) v(trima1) v(trima0) v(trimah)
+ i(vdda) i(vddl) i(vpixhi) i(vpixlo) i(vref) i(vlighta) i(vlightb) v(vdda) v(vddl) v(vpix_hi) v(vpix_lo) v(vref)
tran 5n 119u 0 20n
wrdata channel.dat v(outa) v(outb) v(sample) v(cal) v(clip) v(trima5) v(trima4) v(trima3) v(trima2) v(trima1) v(trima0) v(trimah)
+ i(vdda) i(vddl) i(vpixhi) i(vpixlo) i(vref) i(vlighta) i(vlightb) v(vdda) v(vddl) v(vpix_hi) v(vpix_lo) v(vref)
.endc
.end
