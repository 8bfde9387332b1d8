* 2:4 predecoder with enable, active-high outputs
.subckt predecoder a0 a1 en y0 y1 y2 y3 vdd vss

* address complements, each drives two NAND3 inputs
xa0p a0_n a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa0n a0_n a0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa1p a1_n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n a1_n a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Each output is a NAND3 and an inverter. The NMOS stacks are three times the
* pull-up width, and each inverter drives four row gates and their wire.
* The output pull-ups are 6 um because the drawn pa lines carry 26 to 34 fF of wire, not
* the 8 fF first assumed. At 3 um the extracted tile's ss decode delay was 0.362 ns, 0.202 ns
* of it in this pull-up, and at 6 um it is 0.289 ns.

* y0 = en & !a1 & !a0
xy0p1 y0_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy0p2 y0_n a1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy0p3 y0_n a0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy0n1 y0_n en y0_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy0n2 y0_s1 a1_n y0_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy0n3 y0_s2 a0_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy0op y0 y0_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.86 as=0.99 pd=13.24 ps=6.66
xy0on y0 y0_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* y1 = en & !a1 & a0
xy1p1 y1_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy1p2 y1_n a1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy1p3 y1_n a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy1n1 y1_n en y1_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy1n2 y1_s1 a1_n y1_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy1n3 y1_s2 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy1op y1 y1_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.86 as=0.99 pd=13.24 ps=6.66
xy1on y1 y1_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* y2 = en & a1 & !a0
xy2p1 y2_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy2p2 y2_n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy2p3 y2_n a0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy2n1 y2_n en y2_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy2n2 y2_s1 a1 y2_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy2n3 y2_s2 a0_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy2op y2 y2_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.86 as=0.99 pd=13.24 ps=6.66
xy2on y2 y2_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* y3 = en & a1 & a0
xy3p1 y3_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy3p2 y3_n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy3p3 y3_n a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy3n1 y3_n en y3_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy3n2 y3_s1 a1 y3_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy3n3 y3_s2 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xy3op y3 y3_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.86 as=0.99 pd=13.24 ps=6.66
xy3on y3 y3_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends predecoder
