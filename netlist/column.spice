* column periphery, 16 bitline pairs to 8 data bits
.subckt column
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ sae
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ vdd vss

* precharge row
xpre0 bl0 blb0 pre_n vdd precharge
xpre1 bl1 blb1 pre_n vdd precharge
xpre2 bl2 blb2 pre_n vdd precharge
xpre3 bl3 blb3 pre_n vdd precharge
xpre4 bl4 blb4 pre_n vdd precharge
xpre5 bl5 blb5 pre_n vdd precharge
xpre6 bl6 blb6 pre_n vdd precharge
xpre7 bl7 blb7 pre_n vdd precharge
xpre8 bl8 blb8 pre_n vdd precharge
xpre9 bl9 blb9 pre_n vdd precharge
xpre10 bl10 blb10 pre_n vdd precharge
xpre11 bl11 blb11 pre_n vdd precharge
xpre12 bl12 blb12 pre_n vdd precharge
xpre13 bl13 blb13 pre_n vdd precharge
xpre14 bl14 blb14 pre_n vdd precharge
xpre15 bl15 blb15 pre_n vdd precharge

* column mux, bit b on columns 2b and 2b+1
xmux0 bl0 blb0 bl1 blb1 rsel_n0 rsel_n1 wsel0 wsel1 sbl0 sblb0 wbl0 wblb0 vss vdd column_mux
xmux1 bl2 blb2 bl3 blb3 rsel_n0 rsel_n1 wsel0 wsel1 sbl1 sblb1 wbl1 wblb1 vss vdd column_mux
xmux2 bl4 blb4 bl5 blb5 rsel_n0 rsel_n1 wsel0 wsel1 sbl2 sblb2 wbl2 wblb2 vss vdd column_mux
xmux3 bl6 blb6 bl7 blb7 rsel_n0 rsel_n1 wsel0 wsel1 sbl3 sblb3 wbl3 wblb3 vss vdd column_mux
xmux4 bl8 blb8 bl9 blb9 rsel_n0 rsel_n1 wsel0 wsel1 sbl4 sblb4 wbl4 wblb4 vss vdd column_mux
xmux5 bl10 blb10 bl11 blb11 rsel_n0 rsel_n1 wsel0 wsel1 sbl5 sblb5 wbl5 wblb5 vss vdd column_mux
xmux6 bl12 blb12 bl13 blb13 rsel_n0 rsel_n1 wsel0 wsel1 sbl6 sblb6 wbl6 wblb6 vss vdd column_mux
xmux7 bl14 blb14 bl15 blb15 rsel_n0 rsel_n1 wsel0 wsel1 sbl7 sblb7 wbl7 wblb7 vss vdd column_mux

* write drivers
xwd0 dq0 wde wbl0 wblb0 vdd vss write_driver
xwd1 dq1 wde wbl1 wblb1 vdd vss write_driver
xwd2 dq2 wde wbl2 wblb2 vdd vss write_driver
xwd3 dq3 wde wbl3 wblb3 vdd vss write_driver
xwd4 dq4 wde wbl4 wblb4 vdd vss write_driver
xwd5 dq5 wde wbl5 wblb5 vdd vss write_driver
xwd6 dq6 wde wbl6 wblb6 vdd vss write_driver
xwd7 dq7 wde wbl7 wblb7 vdd vss write_driver

* sense amps, sbl above sblb reads as 1
xsa0 sbl0 sblb0 sae s_n0 r_n0 vdd vss sense_amp
xsa1 sbl1 sblb1 sae s_n1 r_n1 vdd vss sense_amp
xsa2 sbl2 sblb2 sae s_n2 r_n2 vdd vss sense_amp
xsa3 sbl3 sblb3 sae s_n3 r_n3 vdd vss sense_amp
xsa4 sbl4 sblb4 sae s_n4 r_n4 vdd vss sense_amp
xsa5 sbl5 sblb5 sae s_n5 r_n5 vdd vss sense_amp
xsa6 sbl6 sblb6 sae s_n6 r_n6 vdd vss sense_amp
xsa7 sbl7 sblb7 sae s_n7 r_n7 vdd vss sense_amp

* output latches
xol0 s_n0 r_n0 dout0 vdd vss output_latch
xol1 s_n1 r_n1 dout1 vdd vss output_latch
xol2 s_n2 r_n2 dout2 vdd vss output_latch
xol3 s_n3 r_n3 dout3 vdd vss output_latch
xol4 s_n4 r_n4 dout4 vdd vss output_latch
xol5 s_n5 r_n5 dout5 vdd vss output_latch
xol6 s_n6 r_n6 dout6 vdd vss output_latch
xol7 s_n7 r_n7 dout7 vdd vss output_latch

* bitline wire from the array edge through precharge to the mux, about 6 um at 0.2 fF/um
cbl0 bl0 vss 1.2f
cblb0 blb0 vss 1.2f
cbl1 bl1 vss 1.2f
cblb1 blb1 vss 1.2f
cbl2 bl2 vss 1.2f
cblb2 blb2 vss 1.2f
cbl3 bl3 vss 1.2f
cblb3 blb3 vss 1.2f
cbl4 bl4 vss 1.2f
cblb4 blb4 vss 1.2f
cbl5 bl5 vss 1.2f
cblb5 blb5 vss 1.2f
cbl6 bl6 vss 1.2f
cblb6 blb6 vss 1.2f
cbl7 bl7 vss 1.2f
cblb7 blb7 vss 1.2f
cbl8 bl8 vss 1.2f
cblb8 blb8 vss 1.2f
cbl9 bl9 vss 1.2f
cblb9 blb9 vss 1.2f
cbl10 bl10 vss 1.2f
cblb10 blb10 vss 1.2f
cbl11 bl11 vss 1.2f
cblb11 blb11 vss 1.2f
cbl12 bl12 vss 1.2f
cblb12 blb12 vss 1.2f
cbl13 bl13 vss 1.2f
cblb13 blb13 vss 1.2f
cbl14 bl14 vss 1.2f
cblb14 blb14 vss 1.2f
cbl15 bl15 vss 1.2f
cblb15 blb15 vss 1.2f

* sense and write lines, about 10 um each at 0.2 fF/um
csbl0 sbl0 vss 2f
csblb0 sblb0 vss 2f
csbl1 sbl1 vss 2f
csblb1 sblb1 vss 2f
csbl2 sbl2 vss 2f
csblb2 sblb2 vss 2f
csbl3 sbl3 vss 2f
csblb3 sblb3 vss 2f
csbl4 sbl4 vss 2f
csblb4 sblb4 vss 2f
csbl5 sbl5 vss 2f
csblb5 sblb5 vss 2f
csbl6 sbl6 vss 2f
csblb6 sblb6 vss 2f
csbl7 sbl7 vss 2f
csblb7 sblb7 vss 2f
cwbl0 wbl0 vss 2f
cwblb0 wblb0 vss 2f
cwbl1 wbl1 vss 2f
cwblb1 wblb1 vss 2f
cwbl2 wbl2 vss 2f
cwblb2 wblb2 vss 2f
cwbl3 wbl3 vss 2f
cwblb3 wblb3 vss 2f
cwbl4 wbl4 vss 2f
cwblb4 wblb4 vss 2f
cwbl5 wbl5 vss 2f
cwblb5 wblb5 vss 2f
cwbl6 wbl6 vss 2f
cwblb6 wblb6 vss 2f
cwbl7 wbl7 vss 2f
cwblb7 wblb7 vss 2f

* control lines across the 16 columns, about 40 um each at 0.2 fF/um
cpre_n pre_n vss 8f
crsel_n0 rsel_n0 vss 8f
crsel_n1 rsel_n1 vss 8f
cwsel0 wsel0 vss 8f
cwsel1 wsel1 vss 8f
cwde wde vss 8f
csae sae vss 8f

.ends column
