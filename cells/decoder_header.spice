* decoder supply header
.subckt decoder_header sleep vdd vdd_dec

* carries the switching current of both predecoders and one row gate at a time
xheader vdd_dec sleep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends decoder_header
