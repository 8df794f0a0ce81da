* CDS amplifier

.subckt cds_amp col out vref az azb t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b th thb
+ vbn vbnc vbp vbpc vdda vss

* Amplifier
Xota vref sum out vbn vbnc vbp vbpc vdda vss ota_fc

* Capacitors and switches
Xnet col out sum vref az azb t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b th thb vdda vss cds_net
.ends
