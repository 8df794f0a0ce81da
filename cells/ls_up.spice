* Logic to VDDA level shifter

.subckt ls_up in out outb vdda vddl vss

* Invert the input on VDDL
* small, 0.3 um long to cut leakage at fast
XMinp inb in vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the PMOS width for equal edges
XMinn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Latch at VDDA
* wide, because its gate only reaches VDDL
XMpdn_b latchb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* wide, because its gate only reaches VDDL
XMpdn latch inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* narrow and long, so the pull-down wins at 1.62 V cold
XMpup_b latchb latch vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* narrow and long, so the pull-down wins at 1.62 V cold
XMpup latch latchb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Buffer both polarities
* drives about 150 fF in a few ns
XMoutp out latchb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* drives about 150 fF in a few ns
XMoutn out latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
* drives about 150 fF in a few ns
XMoutbp outb latch vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* drives about 150 fF in a few ns
XMoutbn outb latch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
.ends
