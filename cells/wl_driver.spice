* word-line driver, last decoder stage on the isolated supply
.subckt wl_driver in wl vdd_wl vss

* Pull-up from vdd_wl. At ss and code 7 it has only 1.2 V of gate drive, and
* 8 um brings the row to 90% of VDD_WL in about 0.8 ns. A low-Vt device would
* be faster, but it leaks enough on the idle rows to pull code 0 down at ff.
xpu wl in vdd_wl vdd_wl sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pull-down, holds the idle row and ends the pulse within 0.1 ns
xpd wl in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wl_driver
