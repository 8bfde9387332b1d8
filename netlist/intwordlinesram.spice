* intwordlinesram, 32 words of 8 bits
* The controller has its own supply pin on the core, so the power bench can measure
* its share. The macro ties both pins to vdd.

.include $ROOT/netlist/array.spice
.include $ROOT/netlist/column.spice
.include $ROOT/build/controller.spice

.subckt intwordlinesram_core clk rst_n cs we addr4 addr3 addr2 addr1 addr0 din7
+ din6 din5 din4 din3 din2 din1 din0 rcode2 rcode1 rcode0 wcode2 wcode1
+ wcode0 pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready vdd
+ vddc vss

xcontrol clk rst_n cs we addr4 addr3 addr2 addr1 addr0 din7 din6
+ din5 din4 din3 din2 din1 din0 rcode2 rcode1 rcode0 wcode2 wcode1 wcode0
+ pd ready row3 row2 row1 row0 wle leg6 leg5 leg4 leg3 leg2
+ leg1 leg0 wl_en clamp dec_sleep pre_n rsel_n1 rsel_n0 wsel1 wsel0 wde dq7
+ dq6 dq5 dq4 dq3 dq2 dq1 dq0 sae vddc vss controller

xdecoder row0 row1 row2 row3 wle dec_sleep dec_n0 dec_n1 dec_n2 dec_n3 dec_n4
+ dec_n5 dec_n6 dec_n7 dec_n8 dec_n9 dec_n10 dec_n11 dec_n12 dec_n13 dec_n14 dec_n15
+ vdd vss decoder

* word-line supply and drivers, the drawn core
xwl_core wl_en leg0 leg1 leg2 leg3 leg4 leg5 leg6 clamp dec_n0 dec_n1 dec_n2
+ dec_n3 dec_n4 dec_n5 dec_n6 dec_n7 dec_n8 dec_n9 dec_n10 dec_n11 dec_n12 dec_n13
+ dec_n14 dec_n15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd_wl vdd vss wl_core

xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5
+ blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11
+ blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2
+ wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 vdd vss array

xcolumn bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5
+ blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11
+ blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 pre_n rsel_n0 rsel_n1
+ wsel0 wsel1 wde dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 sae
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss column

* routing from the controller, about 60 um of metal 2 at 0.15 fF/um to the column
* and the decoder, 30 um to the selector
cpre_n pre_n vss 9f
csae sae vss 9f
cwde wde vss 9f
crsel0 rsel_n0 vss 9f
crsel1 rsel_n1 vss 9f
cwsel0 wsel0 vss 9f
cwsel1 wsel1 vss 9f
cdq0 dq0 vss 9f
cdq1 dq1 vss 9f
cdq2 dq2 vss 9f
cdq3 dq3 vss 9f
cdq4 dq4 vss 9f
cdq5 dq5 vss 9f
cdq6 dq6 vss 9f
cdq7 dq7 vss 9f
crow0 row0 vss 9f
crow1 row1 vss 9f
crow2 row2 vss 9f
crow3 row3 vss 9f
cwle wle vss 9f
csleep dec_sleep vss 9f
cleg0 leg0 vss 4.5f
cleg1 leg1 vss 4.5f
cleg2 leg2 vss 4.5f
cleg3 leg3 vss 4.5f
cleg4 leg4 vss 4.5f
cleg5 leg5 vss 4.5f
cleg6 leg6 vss 4.5f
cwl_en wl_en vss 4.5f
cclamp clamp vss 4.5f

.ends intwordlinesram_core

.subckt intwordlinesram clk rst_n cs we addr4 addr3 addr2 addr1 addr0 din7
+ din6 din5 din4 din3 din2 din1 din0 rcode2 rcode1 rcode0 wcode2 wcode1
+ wcode0 pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready vdd
+ vss
xcore clk rst_n cs we addr4 addr3 addr2 addr1 addr0 din7 din6
+ din5 din4 din3 din2 din1 din0 rcode2 rcode1 rcode0 wcode2 wcode1 wcode0
+ pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready vdd vdd
+ vss intwordlinesram_core
.ends intwordlinesram
