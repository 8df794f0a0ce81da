Port output against FD swing past the knee

.param qa = 0 qb = 0
.include benches/pair.inc
.include benches/read.inc

.control
set num_threads=1

* Sweep both ports together up to twice full-scale charge
foreach level 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.8 2.0
    alterparam qa = $level
    alterparam qb = $level
    reset
    tran 5n 5u

    meas tran fda_pre find v(xpixa.fd) at=2.4u
    meas tran fda_post find v(xpixa.fd) at=4.9u
    meas tran fdb_pre find v(xpixb.fd) at=2.4u
    meas tran fdb_post find v(xpixb.fd) at=4.9u
    meas tran outa_pre find v(outa) at=2.4u
    meas tran outa_post find v(outa) at=4.9u
    meas tran outb_pre find v(outb) at=2.4u
    meas tran outb_post find v(outb) at=4.9u
    let fd_a = fda_pre - fda_post
    let fd_b = fdb_pre - fdb_post
    let out_a = outa_post - outa_pre
    let out_b = outb_post - outb_pre
    echo "point $level $&fd_a $&fd_b $&out_a $&out_b"
end
.endc
.end
