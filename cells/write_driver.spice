* write driver, open drain on both write lines
.subckt write_driver din wde wbl wblb vdd vss

* data inverter
* High-Vt pull-up, because dq keeps the last written data through power-down and a standard
* device here leaked about 0.15 uA at ff and 125 C for every bit left at 1. It has the whole
* 2.5 ns from dq to wde to settle.
xip din_n din vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin din_n din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down stacks, enable next to the output
* w=2 per device, flips a cell 0.4 ns after a word line at 75% of VDD at fs, -40 C
xe0 wbl wde mid0 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd0 mid0 din_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1 wblb wde mid1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1 mid1 din vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends write_driver
