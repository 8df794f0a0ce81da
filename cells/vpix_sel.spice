* Pixel supply select

.subckt vpix_sel vpix_hi vpix_lo vpix vpsel vpselb vdda vss

* Break before make
* Each switch gate is a NAND of its select and the other gate delayed by two
* inverters, so neither switch turns on until the other gate has risen.
* series pull-down, twice the pull-up width
XMna_lo_n1 glo vpsel na_lo vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* series pull-down, twice the pull-up width
XMna_lo_n2 na_lo dhi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* turns the 40 fF switch gate off in about 1 ns
XMna_lo_p1 glo vpsel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* turns the 40 fF switch gate off in about 1 ns
XMna_lo_p2 glo dhi vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* series pull-down, twice the pull-up width
XMna_hi_n1 ghi vpselb na_hi vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* series pull-down, twice the pull-up width
XMna_hi_n2 na_hi dlo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* turns the 40 fF switch gate off in about 1 ns
XMna_hi_p1 ghi vpselb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* turns the 40 fF switch gate off in about 1 ns
XMna_hi_p2 ghi dlo vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Delay the gates for the cross feedback
* Only the enabling edge is slowed. The first inverter of each pair trips
* high, once its switch gate has nearly reached VDDA, and both inverters are
* starved on that edge to add a few ns.
* weak pull-down, late trip and slow enabling edge
XMdl1_n dlob glo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* strong pull-up raises the trip point
XMdl1_p dlob glo vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* normal pull-down
XMdl2_n dlo dlob vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* weak pull-up for a slow enabling edge
XMdl2_p dlo dlob vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* weak pull-down, late trip and slow enabling edge
XMdh1_n dhib ghi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* strong pull-up raises the trip point
XMdh1_p dhib ghi vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* normal pull-down
XMdh2_n dhi dhib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* weak pull-up for a slow enabling edge
XMdh2_p dhi dhib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Rail switches
* wide, under 20 mV drop at 16 uA on the low rail at slow
XMhi vpix ghi vpix_hi vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
* wide, under 20 mV drop at 16 uA on the low rail at slow
XMlo vpix glo vpix_lo vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* Wire load estimate
* shared pixel rail to both pixels
Cwire_vpix vpix vss 100f
.ends
