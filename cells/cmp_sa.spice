* StrongARM comparator

.subckt cmp_sa inp inn clk cmp vdda vddl vss

* Integrate on the input pair
* clocked tail, pulls the pair sources down within a nanosecond
XMtail tail clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* 8 um x 4 um, sets most of the offset
XMinp integm inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
* 8 um x 4 um, sets most of the offset
XMinn integp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* Regenerate in the cross-coupled pair
* 4 um x 2 um, keeps latch offset small beside the pair
XMlatchnm outm outp integm vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* 4 um x 2 um, keeps latch offset small beside the pair
XMlatchnp outp outm integp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* 4 um x 2 um, keeps latch offset small beside the pair
XMlatchpm outm outp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* 4 um x 2 um, keeps latch offset small beside the pair
XMlatchpp outp outm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9

* Precharge while clk is low
* small, resets each node in a few ns
XMresetom outm clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* small, resets each node in a few ns
XMresetop outp clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* small, resets each node in a few ns
XMresetim integm clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* small, resets each node in a few ns
XMresetip integp clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Carry the decision onto VDDL
* thick oxide, its gate swings to VDDA
XMcmpp cmp outm vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* thick oxide, its gate swings to VDDA
XMcmpn cmp outm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Load outp like outm
* This inverter drives nothing. It keeps both latch nodes equally loaded,
* because a load imbalance there reads as input offset.
* copy of the cmp inverter
XMdummyp dummy outp vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* copy of the cmp inverter
XMdummyn dummy outp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Wire load estimate
Cwire_outm outm vss 5f
Cwire_outp outp vss 5f
Cwire_dummy dummy vss 2f
* route into the logic
Cwire_cmp cmp vss 20f
.ends
