* 2:1 column mux for one data bit
.subckt column_mux bl0 blb0 bl1 blb1 rsel_n0 rsel_n1 wsel0 wsel1 sbl sblb wbl wblb vss vdd

* read pass pair, PMOS because the bitlines sit near VDD
* w=0.84 gets 150 mV onto the sense lines 0.36 ns after the word line at ss
xr0 sbl rsel_n0 bl0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrb0 sblb rsel_n0 blb0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr1 sbl rsel_n1 bl1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrb1 sblb rsel_n1 blb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* write pass pair, NMOS to pass a strong low
* w=1.5 keeps it in series with the driver well below the cell pass gate
xw0 wbl wsel0 bl0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwb0 wblb wsel0 blb0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xw1 wbl wsel1 bl1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwb1 wblb wsel1 blb1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends column_mux
