* One read of the pixel pair

* Read timing
.param t_rst = 0.2u t_az = 2u t_tx = 2.5u t_txw = 0.4u
.param t_pre = 2.4u t_post = 4.9u

* Light, while RST is high
Ilighta pda 0 PULSE(0 {qa * qfs / 1u} 0.1u 10n 10n 1u 1)
Ilightb pdb 0 PULSE(0 {qb * qfs / 1u} 0.1u 10n 10n 1u 1)

* Gates at VDDA through 1 kOhm with 5 ns edges
* RST and AZ start high, so the operating point finds FD and the summing nodes reset
Vrst brst 0 PWL(0 {vdd} {t_rst + 0.5u} {vdd} {t_rst + 0.505u} 0)
Rrst brst rst 1k
Vaz baz 0 PWL(0 {vdd} {t_rst + t_az} {vdd} {t_rst + t_az + 5n} 0)
Raz baz az 1k
Vazb bazb 0 PWL(0 0 {t_rst + t_az} 0 {t_rst + t_az + 5n} {vdd})
Razb bazb azb 1k
Vtx btx 0 PULSE(0 {vdd} {t_tx} 5n 5n {t_txw} 1)
Rtx btx tx 1k
