* StrongARM comparator

.subckt cmp_sa inp inn clk cmp vdda vddl vss

* Integrate on the input pair
* clocked tail, pulls the pair sources down within a nanosecond
XMtail tail clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* Input pair of 8 um x 4 um each, which sets most of the offset
* Each side is two 4 um halves on one diagonal of the drawn common-centroid
* quad, so each half keeps its own mismatch draw.
XMinp1 integm inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMinp2 integm inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMinn1 integp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMinn2 integp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9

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
.ends
