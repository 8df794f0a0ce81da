Whole channel with its controller: start-up trim, then eight reads

.include benches/channel.inc

* Channel under test
.include cells/cds_core.spice
.include cells/channel.spice
Xchan vdda vddl 0 vpix_hi vpix_lo iref vref pda pdb outa outb
+ rst tx sel az crst vpsel swap cmpclk trima5 trima4 trima3 trima2 trima1 trima0 trimah cmp channel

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
