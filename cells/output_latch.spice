* read data latch and output buffer
.subckt output_latch s_n r_n dout vdd vss

* input inverters
* The sense amp must see the same load on both outputs whatever the latch holds. With the
* latch gates driven directly, their input capacitance followed the stored bit and gave the
* sense amp 25 to 30 mV of hysteresis at ss.
* The pull-ups are high-Vt at minimum width. s_n and r_n stay high through power-down, where
* the standard pair leaked about 30 nA at ff and 125 C.
xisp set s_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisn set s_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirp reset r_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirn reset r_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR latch, q = nor(reset, qb), qb = nor(set, q)
* series PMOS at twice the width to match the single NMOS
* The PMOS gated by q and qb are high-Vt, because one of them is off whatever the latch holds.
* As standard devices they leaked about 0.15 uA a latch at ff and 125 C.
xqp0 qx reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp1 q qb qx vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn0 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp0 bx set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp1 qb q bx vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn0 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer from qb, sized for an inv_1 and about 5 fF of wire
* high-Vt pull-up, off whenever dout holds 0, where the standard one leaked 0.26 uA at ff
xop dout qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xon dout qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

.ends output_latch
