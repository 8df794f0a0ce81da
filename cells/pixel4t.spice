* 4T pixel

.subckt pixel4t pd col vpix rst tx sel vss

* Transfer gate
* The source side is the photodiode itself, which has no n+ diffusion, so the
* source junction is left out. With it the empty photodiode node keeps charge
* from one read to the next and shows about 4% lag.
* narrow and short, least overlap onto the photodiode for a complete transfer
XMtx fd tx pd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0 pd=1.84 ps=0

* Reset
* native, so a VDDA gate resets fd hard to vpix; narrow for little feedthrough
XMrst vpix rst fd vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Source follower and select
* 18 um2 gate for 1/f noise, and about 9 fF on fd against reset feedthrough
XMsf vpix fd sfout vss sky130_fd_pr__nfet_05v0_nvt w=6 l=3 ad=3 as=3 pd=13 ps=13
* native and wide, about 30 mV drop at 8 uA
XMsel sfout sel col vss sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9

* Wire load estimates
* column line of a line-scan pixel
Cwire_col col vss 150f
* fd strap to the follower gate
Cwire_fd fd vss 0.5f
.ends
