Settling of both ports after a full-scale transfer

.param qa = 1 qb = 1
.include benches/pair.inc
.include benches/read.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outa) v(outb) v(tx)
tran 2n 10u 0 5n
wrdata settling.dat v(outa) v(outb) v(tx)
.endc
.end
