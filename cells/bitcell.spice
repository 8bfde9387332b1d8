* 6T bit cell, q on bl
.subckt bitcell bl blb wl vdd vss

* pull-downs, same width as the pass gates
xpd0 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass gates lengthened to twice the pull-down length, cell ratio near 2
xpg0 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg1 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* high-Vt pull-ups, weak for writes and low leakage in retention
xpu0 q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu1 qb q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bitcell
