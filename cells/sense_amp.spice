* StrongARM latch sense amplifier
.subckt sense_amp inp inn sae s_n r_n vdd vss

* tail
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, large area against offset
xinp p inp tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn n inn tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
* The latch NMOS set most of the offset at minimum size, so they are lengthened and widened.
* With 1.0/0.15 the offset sigma was 25 mV at ss, with 2.0/0.3 about 12 mV.
xln0 s_n r_n p vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 r_n s_n n vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp0 s_n r_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp1 r_n s_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while sae is low
* The inner nodes are reset too, so no charge from the last decision is left to bias the next one.
xrs0 s_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrs1 r_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrs2 p sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrs3 n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends sense_amp
