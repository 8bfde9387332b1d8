intwordlinesram column slice on two columns of drawn bit cells, four writes and four reads

* One access every 20 ns, the first from 1 ns, on row 15 of both columns:
* write 1 to column 0, write 0 to column 1, read column 0, read column 1,
* write 0 to column 0, write 1 to column 1, read column 1, read column 0.
* The word line comes from the schematic driver on a bench VDD_WL at the
* default code pair, 75% of VDD for reads (code 7) and VDD for writes (code 0).
.include $ROOT/cells/wl_driver.spice

vvdd vdd 0 {vdd}

vdq dq_src 0 pwl(
+ 0n 0 1n 0 1.1n {vdd} 21n {vdd} 21.1n 0 101n 0
+ 101.1n {vdd}
+ )
rdq dq_src dq 300
vpre_n pre_n_src 0 pwl(
+ 0n 0 3.5n 0 3.6n {vdd} 8.5n {vdd} 8.6n 0 23.5n 0
+ 23.6n {vdd} 28.5n {vdd} 28.6n 0 43.5n 0 43.6n {vdd} 48.5n {vdd}
+ 48.6n 0 63.5n 0 63.6n {vdd} 68.5n {vdd} 68.6n 0 83.5n 0
+ 83.6n {vdd} 88.5n {vdd} 88.6n 0 103.5n 0 103.6n {vdd} 108.5n {vdd}
+ 108.6n 0 123.5n 0 123.6n {vdd} 128.5n {vdd} 128.6n 0 143.5n 0
+ 143.6n {vdd} 148.5n {vdd} 148.6n 0
+ )
rpre_n pre_n_src pre_n 300
vrsel_n0 rsel_n0_src 0 pwl(
+ 0n 0 23.5n 0 23.6n {vdd} 28.5n {vdd} 28.6n 0 63.5n 0
+ 63.6n {vdd} 68.5n {vdd} 68.6n 0 103.5n 0 103.6n {vdd} 108.5n {vdd}
+ 108.6n 0 123.5n 0 123.6n {vdd} 128.5n {vdd} 128.6n 0
+ )
rrsel_n0 rsel_n0_src rsel_n0 300
vrsel_n1 rsel_n1_src 0 pwl(
+ 0n 0 3.5n 0 3.6n {vdd} 8.5n {vdd} 8.6n 0 43.5n 0
+ 43.6n {vdd} 48.5n {vdd} 48.6n 0 83.5n 0 83.6n {vdd} 88.5n {vdd}
+ 88.6n 0 143.5n 0 143.6n {vdd} 148.5n {vdd} 148.6n 0
+ )
rrsel_n1 rsel_n1_src rsel_n1 300
vwsel0 wsel0_src 0 pwl(
+ 0n 0 3.5n 0 3.6n {vdd} 6n {vdd} 6.1n 0 83.5n 0
+ 83.6n {vdd} 86n {vdd} 86.1n 0
+ )
rwsel0 wsel0_src wsel0 300
vwsel1 wsel1_src 0 pwl(
+ 0n 0 23.5n 0 23.6n {vdd} 26n {vdd} 26.1n 0 103.5n 0
+ 103.6n {vdd} 106n {vdd} 106.1n 0
+ )
rwsel1 wsel1_src wsel1 300
vwde wde_src 0 pwl(
+ 0n 0 3.5n 0 3.6n {vdd} 6n {vdd} 6.1n 0 23.5n 0
+ 23.6n {vdd} 26n {vdd} 26.1n 0 83.5n 0 83.6n {vdd} 86n {vdd}
+ 86.1n 0 103.5n 0 103.6n {vdd} 106n {vdd} 106.1n 0
+ )
rwde wde_src wde 300
vsae sae_src 0 pwl(
+ 0n 0 46n 0 46.1n {vdd} 48.5n {vdd} 48.6n 0 66n 0
+ 66.1n {vdd} 68.5n {vdd} 68.6n 0 126n 0 126.1n {vdd} 128.5n {vdd}
+ 128.6n 0 146n 0 146.1n {vdd} 148.5n {vdd} 148.6n 0
+ )
rsae sae_src sae 300
vdec_n dec_n_src 0 pwl(
+ 0n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd} 23.5n {vdd}
+ 23.6n 0 26n 0 26.1n {vdd} 43.5n {vdd} 43.6n 0 46n 0
+ 46.1n {vdd} 63.5n {vdd} 63.6n 0 66n 0 66.1n {vdd} 83.5n {vdd}
+ 83.6n 0 86n 0 86.1n {vdd} 103.5n {vdd} 103.6n 0 106n 0
+ 106.1n {vdd} 123.5n {vdd} 123.6n 0 126n 0 126.1n {vdd} 143.5n {vdd}
+ 143.6n 0 146n 0 146.1n {vdd}
+ )
rdec_n dec_n_src dec_n 300
* VDD_WL, switched while the word line is low
vvdd_wl vdd_wl_src 0 pwl(
+ 0n {vdd} 41n {vdd} 41.1n {0.75*vdd} 81n {0.75*vdd} 81.1n {vdd} 121n {vdd}
+ 121.1n {0.75*vdd}
+ )

rvdd_wl vdd_wl_src vdd_wl 20

xslice0 bl0 blb0 bl1 blb1 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq sae dout vdd 0 column_slice

* inv_1 input and about 5 fF of wire
cdout dout 0 7f

* row 15 driven, rows 0 to 14 held off
xdriver dec_n wl15 vdd_wl 0 wl_driver
xr0c0 bl0 blb0 0 vdd 0 bitcell
xr0c1 bl1 blb1 0 vdd 0 bitcell
xr1c0 bl0 blb0 0 vdd 0 bitcell
xr1c1 bl1 blb1 0 vdd 0 bitcell
xr2c0 bl0 blb0 0 vdd 0 bitcell
xr2c1 bl1 blb1 0 vdd 0 bitcell
xr3c0 bl0 blb0 0 vdd 0 bitcell
xr3c1 bl1 blb1 0 vdd 0 bitcell
xr4c0 bl0 blb0 0 vdd 0 bitcell
xr4c1 bl1 blb1 0 vdd 0 bitcell
xr5c0 bl0 blb0 0 vdd 0 bitcell
xr5c1 bl1 blb1 0 vdd 0 bitcell
xr6c0 bl0 blb0 0 vdd 0 bitcell
xr6c1 bl1 blb1 0 vdd 0 bitcell
xr7c0 bl0 blb0 0 vdd 0 bitcell
xr7c1 bl1 blb1 0 vdd 0 bitcell
xr8c0 bl0 blb0 0 vdd 0 bitcell
xr8c1 bl1 blb1 0 vdd 0 bitcell
xr9c0 bl0 blb0 0 vdd 0 bitcell
xr9c1 bl1 blb1 0 vdd 0 bitcell
xr10c0 bl0 blb0 0 vdd 0 bitcell
xr10c1 bl1 blb1 0 vdd 0 bitcell
xr11c0 bl0 blb0 0 vdd 0 bitcell
xr11c1 bl1 blb1 0 vdd 0 bitcell
xr12c0 bl0 blb0 0 vdd 0 bitcell
xr12c1 bl1 blb1 0 vdd 0 bitcell
xr13c0 bl0 blb0 0 vdd 0 bitcell
xr13c1 bl1 blb1 0 vdd 0 bitcell
xr14c0 bl0 blb0 0 vdd 0 bitcell
xr14c1 bl1 blb1 0 vdd 0 bitcell
xr15c0 bl0 blb0 wl15 vdd 0 bitcell
xr15c1 bl1 blb1 wl15 vdd 0 bitcell

* The rest of the row, 14 cells on precharged bitlines, loads the word line
* with its own wiring and pass gates.
xr15c2 vdd vdd wl15 vdd 0 bitcell
xr15c3 vdd vdd wl15 vdd 0 bitcell
xr15c4 vdd vdd wl15 vdd 0 bitcell
xr15c5 vdd vdd wl15 vdd 0 bitcell
xr15c6 vdd vdd wl15 vdd 0 bitcell
xr15c7 vdd vdd wl15 vdd 0 bitcell
xr15c8 vdd vdd wl15 vdd 0 bitcell
xr15c9 vdd vdd wl15 vdd 0 bitcell
xr15c10 vdd vdd wl15 vdd 0 bitcell
xr15c11 vdd vdd wl15 vdd 0 bitcell
xr15c12 vdd vdd wl15 vdd 0 bitcell
xr15c13 vdd vdd wl15 vdd 0 bitcell
xr15c14 vdd vdd wl15 vdd 0 bitcell
xr15c15 vdd vdd wl15 vdd 0 bitcell

* Column 0's cell starts at 0 and column 1's at 1, and the output latch holds 0.
.ic v(xr15c0.q)=0 v(xr15c0.qb)={vdd} v(xr15c1.q)={vdd} v(xr15c1.qb)=0
.ic v(xslice0.xol_q)=0 v(xslice0.xol_qb)={vdd}

.save v(vdd) v(dout) v(xr15c0.q) v(xr15c0.qb) v(xr15c1.q) v(xr15c1.qb)
.tran 50p 161n 0 100p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata slice.dat v(vdd) v(dout) v(xr15c0.q) v(xr15c0.qb) v(xr15c1.q) v(xr15c1.qb)
.endc

.end
