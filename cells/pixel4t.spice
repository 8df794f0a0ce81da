* 4T pixel

.subckt pixel4t pd col vpix rst tx sel vss

* Transfer gate
* The source side is the photodiode itself, which has no n+ diffusion, so the
* source junction is left out. With it the empty photodiode node keeps charge
* from one read to the next and shows about 4% lag.
* Native, so that the channel stays in strong inversion up to the FD level at
* the end of a transfer. A 5 V NMOS ends the transfer in subthreshold, and the
* charge it returns to the photodiode as it turns off then follows the FD level
* of that read, which gave 0.9% lag into the next read.
* narrow and at the native's shortest L, least overlap onto the photodiode
XMtx fd tx pd vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.21 as=0 pd=1.84 ps=0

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
