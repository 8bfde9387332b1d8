* one bit of column periphery under a pair of columns
.subckt column_slice bl0 blb0 bl1 blb1 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq sae dout vdd vss

xpre0 bl0 blb0 pre_n vdd precharge
xpre1 bl1 blb1 pre_n vdd precharge

xmux bl0 blb0 bl1 blb1 rsel_n0 rsel_n1 wsel0 wsel1 sbl sblb wbl wblb vss vdd column_mux
xwd dq wde wbl wblb vdd vss write_driver

* sbl above sblb reads as 1
xsa sbl sblb sae s_n r_n vdd vss sense_amp
xol s_n r_n dout vdd vss output_latch

.ends column_slice
