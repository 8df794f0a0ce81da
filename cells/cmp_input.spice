* Comparator input network

.subckt cmp_input outa outb swap swapb crst vref inp inn vdda vss

* Pass the ports straight while swap is low
* The NMOS side is native because a 5 V NMOS is nearly off near 1.45 V
* at 3.0 V cold. The comparator kickback then sees a switch resistance
* that depends on the port level, which turns a port level difference
* into an offset that the swap does not cancel.
* native NMOS conducts over the whole port swing, PMOS as wide
XMstraightan sidep swapb outa vss sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=2 as=2 pd=9 ps=9
XMstraightap sidep swap outa vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMstraightbn siden swapb outb vss sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=2 as=2 pd=9 ps=9
XMstraightbp siden swap outb vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* Cross the ports while swap is high
* same switches as the straight pair
XMcrossan siden swap outa vss sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=2 as=2 pd=9 ps=9
XMcrossap siden swapb outa vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMcrossbn sidep swap outb vss sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=2 as=2 pd=9 ps=9
XMcrossbp sidep swapb outb vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* Couple each side through 8 Cu
* Unit Cu as in the core array, each its own instance so that it draws its own
* mismatch. The top plate (c0) faces the comparator, which keeps the
* bottom-plate parasitic on the driven side.
XCcouplep1 inp sidep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplep2 inp sidep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplep3 inp sidep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplep4 inp sidep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplep5 inp sidep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplep6 inp sidep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplep7 inp sidep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplep8 inp sidep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplen1 inn siden sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplen2 inn siden sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplen3 inn siden sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplen4 inn siden sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplen5 inn siden sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplen6 inn siden sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplen7 inn siden sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcouplen8 inn siden sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Hold the comparator inputs at vref
* minimum width and 1 um long, for low injection and leakage
XMresetp inp crst vref vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMresetn inn crst vref vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Wire load estimate
* bottom plates of 8 units and the switch wiring
Cwire_sidep sidep vss 25f
Cwire_siden siden vss 25f
* top-plate wiring to the comparator
Cwire_inp inp vss 10f
Cwire_inn inn vss 10f
.ends
