* CDS capacitor and switch network

.subckt cds_net col out sum vref az azb t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b th thb vdda vss

* Sampling capacitor Cs, 16 Cu
* Each unit is its own instance because the array draws each one and it
* carries its own mismatch. Top plates (c0) face the summing node.
XCs1 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs2 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs3 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs4 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs5 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs6 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs7 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs8 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs9 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs10 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs11 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs12 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs13 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs14 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs15 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs16 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Feedback capacitor Cf, 8 Cu for gain 2
XCf1 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCf2 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCf3 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCf4 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCf5 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCf6 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCf7 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCf8 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Autozero switch across Cf
* The switch sits inside the unity-gain loop. At 4 um its pole stays far above
* the loop crossover.
XMazn out az sum vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMazp out azb sum vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* Bridge capacitor Cb
* sets the trim step
* A short unit, because the summing and bridge spines of the drawn strip run side by side and
* add about 35 fF in parallel, so the two together make about one unit.
XCbridge sum bridge sky130_fd_pr__cap_mim_m3_1 w=5 l=2

* Bridge reset to vref during autozero
* small, resets 64 Cu well inside autozero
XMbrn bridge az vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMbrp bridge azb vref vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Trim bit 5, 32 Cu
XCbank5_1 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_2 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_3 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_4 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_5 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_6 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_7 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_8 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_9 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_10 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_11 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_12 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_13 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_14 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_15 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_16 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_17 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_18 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_19 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_20 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_21 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_22 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_23 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_24 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_25 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_26 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_27 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_28 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_29 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_30 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_31 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank5_32 bridge bit5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 2 um gates for the larger bottom plate
XMcol5n bit5 t5 col vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcol5p bit5 t5b col vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMref5n bit5 t5b vref vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMref5p bit5 t5 vref vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Trim bit 4, 16 Cu
XCbank4_1 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_2 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_3 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_4 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_5 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_6 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_7 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_8 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_9 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_10 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_11 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_12 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_13 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_14 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_15 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank4_16 bridge bit4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 2 um gates for the larger bottom plate
XMcol4n bit4 t4 col vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcol4p bit4 t4b col vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMref4n bit4 t4b vref vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMref4p bit4 t4 vref vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Trim bit 3, 8 Cu
XCbank3_1 bridge bit3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank3_2 bridge bit3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank3_3 bridge bit3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank3_4 bridge bit3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank3_5 bridge bit3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank3_6 bridge bit3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank3_7 bridge bit3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank3_8 bridge bit3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMcol3n bit3 t3 col vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMcol3p bit3 t3b col vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMref3n bit3 t3b vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMref3p bit3 t3 vref vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Trim bit 2, 4 Cu
XCbank2_1 bridge bit2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank2_2 bridge bit2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank2_3 bridge bit2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank2_4 bridge bit2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMcol2n bit2 t2 col vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMcol2p bit2 t2b col vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMref2n bit2 t2b vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMref2p bit2 t2 vref vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Trim bit 1, 2 Cu
XCbank1_1 bridge bit1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCbank1_2 bridge bit1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMcol1n bit1 t1 col vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMcol1p bit1 t1b col vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMref1n bit1 t1b vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMref1p bit1 t1 vref vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Trim bit 0, 1 Cu
XCbank0_1 bridge bit0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMcol0n bit0 t0 col vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMcol0p bit0 t0b col vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMref0n bit0 t0b vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMref0p bit0 t0 vref vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Half step, a short unit
* It sits on the bridge like every bank bit. The controller loads it from the
* lowest bit of the two registers' sum, so the loaded code lies within the
* larger of the half step and the step less the half step from the match. Its
* length makes it half of the largest step, the carry into bit 5, which the
* extracted bank wiring makes about 10% larger than the mean step.
XChalf bridge bith sky130_fd_pr__cap_mim_m3_1 w=5 l=2.65
XMcolhn bith th col vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMcolhp bith thb col vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMrefhn bith thb vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMrefhp bith th vref vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Dummy unit
* one unit, makes the bank 64 Cu
XCdummy bridge vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
