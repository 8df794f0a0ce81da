* Folded-cascode OTA

.subckt ota_fc inp inn out vbn vbnc vbp vbpc vdda vss

* Tail
* 12 uA, ratio 6 to the vbp diode, sets GBW at slow
XMtail tail vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49

* Input pair
* The well sits on the tail to keep the body effect out of the headroom.
* wide for weak-inversion gm and low 1/f noise
XMinp foldl inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=40 as=40 pd=161 ps=161
* wide for weak-inversion gm and low 1/f noise
XMinn foldr inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=40 as=40 pd=161 ps=161

* Folding sinks
* 11 uA at the vbn density
XMsinkl foldl vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=2 ad=5.5 as=5.5 pd=23 ps=23
* 11 uA at the vbn density
XMsinkr foldr vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=2 ad=5.5 as=5.5 pd=23 ps=23

* NMOS cascodes
* 5 uA at the vbnc density
XMncasl mirror vbnc foldl vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
* 5 uA at the vbnc density
XMncasr out vbnc foldr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11

* PMOS cascode mirror
* long for output resistance, W keeps Vdsat near 0.2 V
XMtopl topl mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=15 l=3 ad=7.5 as=7.5 pd=31 ps=31
* long for output resistance, W keeps Vdsat near 0.2 V
XMtopr topr mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=15 l=3 ad=7.5 as=7.5 pd=31 ps=31
* The cascode wells sit on their sources. With the well at VDDA, impact
* ionisation current to the well at low output held the cold gain near 47 dB.
* 0.25 uA/um, below the vbpc replica for headroom
XMpcasl mirror vbpc topl topl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
* 0.25 uA/um, below the vbpc replica for headroom
XMpcasr out vbpc topr topr sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
.ends
