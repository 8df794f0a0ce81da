* Shared bias generator

.subckt bias_gen iref vbn vbnc vbp vbpc vdda vss

* Reference input
* same device as the vbn diode
XMref iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
* 2 uA into the PMOS diode
XMrefsink vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5

* PMOS reference vbp
* 0.5 uA/um keeps PMOS sources near 0.2 V saturation
XMpdiode vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9

* NMOS reference vbn
* 2 uA, ratio 1 to the PMOS diode
XMsrcvbn vbn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* 1 uA/um at L 2 um
XMndiode vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5

* NMOS cascode bias vbnc
* 2 uA, ratio 1 to the PMOS diode
XMsrcvbnc vbnc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* cascode replica, 1 uA/um at L 1 um
XMncasrep vbnc vbnc nstack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* triode, sets sink Vds about 0.15 V over Vdsat
XMntriode nstack vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=4 ad=0.35 as=0.35 pd=2 ps=2

* PMOS cascode bias vbpc
* 2 uA, ratio 1 to the vbn diode
XMsinkvbpc vbpc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
* The replica has its well on its source, like the OTA cascodes it copies.
* cascode replica, 0.5 uA/um at L 2 um
XMpcasrep vbpc vbpc pstack pstack sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* triode, sets source Vsd about 0.15 V over Vdsat
XMptriode pstack vbpc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=4 ad=0.85 as=0.85 pd=4.4 ps=4.4

* Bias line wire load
Cwire_vbn vbn vss 50f
Cwire_vbnc vbnc vss 50f
Cwire_vbp vbp vss 50f
Cwire_vbpc vbpc vss 50f
.ends
