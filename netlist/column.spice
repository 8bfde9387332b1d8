* column periphery, 16 bitline pairs to 8 data bits, eight drawn slices in a row
.subckt column
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ sae
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ vdd vss

* bit b on columns 2b and 2b+1
xslice0 bl0 blb0 bl1 blb1 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq0 sae dout0 vdd vss column_slice
xslice1 bl2 blb2 bl3 blb3 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq1 sae dout1 vdd vss column_slice
xslice2 bl4 blb4 bl5 blb5 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq2 sae dout2 vdd vss column_slice
xslice3 bl6 blb6 bl7 blb7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq3 sae dout3 vdd vss column_slice
xslice4 bl8 blb8 bl9 blb9 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq4 sae dout4 vdd vss column_slice
xslice5 bl10 blb10 bl11 blb11 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq5 sae dout5 vdd vss column_slice
xslice6 bl12 blb12 bl13 blb13 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq6 sae dout6 vdd vss column_slice
xslice7 bl14 blb14 bl15 blb15 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq7 sae dout7 vdd vss column_slice

.ends column
