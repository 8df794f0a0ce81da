Linearity of both ports over the FD swing

.param qa = 0 qb = 0
.include benches/pair.inc
.include benches/read.inc

.control
set num_threads=1

* Sweep the charge up to 1.1 full scale, port B in the reverse order
foreach level 0 0.1375 0.275 0.4125 0.55 0.6875 0.825 0.9625 1.1
    setplot const
    let charge_b = 1.1 - $level
    alterparam qa = $level
    alterparam qb = $&charge_b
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
