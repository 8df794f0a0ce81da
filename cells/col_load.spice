* Column load

.subckt col_load col vbn vbnc vss

* Cascoded sink
* 1 uA/um at L = 1 um, same density as the bias cascode
XMcas col vbnc mid vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
* four times the 2 um bias diode, 8 uA
XMsink mid vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17

.ends
