Timed write at the write code, reduced deck, clock 55% high
* KLU, and no direct Newton at the operating point: at ss the same figures in
* two thirds of the time
.option klu noopiter

* The controller, the decoder and wl_core of the macro drive one bit of column
* periphery and its two columns of 16 cells. Cell r0c0 holds 0 and r0c1 holds 1
* at the start, and two writes turn each of them over, so both
* directions are written, one in each column of the pair.

.include $ROOT/build/controller.spice
.include $ROOT/benches/codes.inc
.include $ROOT/benches/stim/timed_write.inc

vvdd vdd 0 {vdd}

* code pins
vrcode0 rcode0_src 0 {vdd*rcode0}
rrcode0 rcode0_src rcode0 200
vrcode1 rcode1_src 0 {vdd*rcode1}
rrcode1 rcode1_src rcode1 200
vrcode2 rcode2_src 0 {vdd*rcode2}
rrcode2 rcode2_src rcode2 200
vwcode0 wcode0_src 0 {vdd*wcode0}
rwcode0 wcode0_src wcode0 200
vwcode1 wcode1_src 0 {vdd*wcode1}
rwcode1 wcode1_src wcode1 200
vwcode2 wcode2_src 0 {vdd*wcode2}
rwcode2 wcode2_src wcode2 200

* controller
xcontrol clk rst_n cs we addr4 addr3 addr2 addr1 addr0 din7 din6
+ din5 din4 din3 din2 din1 din0 rcode2 rcode1 rcode0 wcode2 wcode1 wcode0
+ pd ready row3 row2 row1 row0 wle leg6 leg5 leg4 leg3 leg2
+ leg1 leg0 wl_en clamp dec_sleep pre_n rsel_n1 rsel_n0 wsel1 wsel0 wde dq7
+ dq6 dq5 dq4 dq3 dq2 dq1 dq0 sae vdd 0 controller

xdecoder row0 row1 row2 row3 wle dec_sleep dec_n0 dec_n1 dec_n2 dec_n3 dec_n4
+ dec_n5 dec_n6 dec_n7 dec_n8 dec_n9 dec_n10 dec_n11 dec_n12 dec_n13 dec_n14 dec_n15
+ vdd 0 decoder

xwl_core wl_en leg0 leg1 leg2 leg3 leg4 leg5 leg6 clamp dec_n0 dec_n1 dec_n2
+ dec_n3 dec_n4 dec_n5 dec_n6 dec_n7 dec_n8 dec_n9 dec_n10 dec_n11 dec_n12 dec_n13
+ dec_n14 dec_n15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd_wl vdd 0 wl_core

* routing from the controller, as in the macro's top level
cpre_n pre_n 0 9f
csae sae 0 9f
cwde wde 0 9f
crsel0 rsel_n0 0 9f
crsel1 rsel_n1 0 9f
cwsel0 wsel0 0 9f
cwsel1 wsel1 0 9f
cdq0 dq0 0 9f
cdq1 dq1 0 9f
cdq2 dq2 0 9f
cdq3 dq3 0 9f
cdq4 dq4 0 9f
cdq5 dq5 0 9f
cdq6 dq6 0 9f
cdq7 dq7 0 9f
crow0 row0 0 9f
crow1 row1 0 9f
crow2 row2 0 9f
crow3 row3 0 9f
cwle wle 0 9f
csleep dec_sleep 0 9f
cleg0 leg0 0 4.5f
cleg1 leg1 0 4.5f
cleg2 leg2 0 4.5f
cleg3 leg3 0 4.5f
cleg4 leg4 0 4.5f
cleg5 leg5 0 4.5f
cleg6 leg6 0 4.5f
cwl_en wl_en 0 4.5f
cclamp clamp 0 4.5f

* Bit 0 of the column periphery stays on the schematic leaf cells with the
* column's old wire estimates until the write_select_swapped fault is drawn in
* both views, because that fault patches the schematic mux.
xpre0 bl0 blb0 pre_n vdd precharge
xpre1 bl1 blb1 pre_n vdd precharge
xmux0 bl0 blb0 bl1 blb1 rsel_n0 rsel_n1 wsel0 wsel1 sbl0 sblb0 wbl0 wblb0 0 vdd column_mux
xwd0 dq0 wde wbl0 wblb0 vdd 0 write_driver
xsa0 sbl0 sblb0 sae s_n0 r_n0 vdd 0 sense_amp
xol0 s_n0 r_n0 dout0 vdd 0 output_latch
cbl0 bl0 0 1.2f
cblb0 blb0 0 1.2f
cbl1 bl1 0 1.2f
cblb1 blb1 0 1.2f
csbl0 sbl0 0 2f
csblb0 sblb0 0 2f
cwbl0 wbl0 0 2f
cwblb0 wblb0 0 2f

* control lines across the 16 columns
cpre_n_wire pre_n 0 8f
crsel_n0_wire rsel_n0 0 8f
crsel_n1_wire rsel_n1 0 8f
cwsel0_wire wsel0 0 8f
cwsel1_wire wsel1 0 8f
cwde_wire wde 0 8f
csae_wire sae 0 8f

* Bits 1 to 7 are left out. Their gates on the shared lines are capacitors of
* seven times one bit's charge over a full swing, from a transient of one bit's
* mux, write driver and sense amplifier at tt, 1.8 V (rsel_n 1.84 fF, wsel
* 2.33 fF, wde 3.27 fF, dq 4.09 fF, sae 5.19 fF a bit). Their precharge
* devices are real, below.
crsel_n0_bits rsel_n0 0 12.9f
crsel_n1_bits rsel_n1 0 12.9f
cwsel0_bits wsel0 0 16.3f
cwsel1_bits wsel1 0 16.3f
cwde_bits wde 0 22.9f
csae_bits sae 0 36.4f
cdq1_bit dq1 0 4.1f
cdq2_bit dq2 0 4.1f
cdq3_bit dq3 0 4.1f
cdq4_bit dq4 0 4.1f
cdq5_bit dq5 0 4.1f
cdq6_bit dq6 0 4.1f
cdq7_bit dq7 0 4.1f

* output pin load, one hd inverter and 5 fF
vload vload 0 {vdd}
xload0 dout0 0 0 vload vload next0 sky130_fd_sc_hd__inv_1
xload8 ready 0 0 vload vload next8 sky130_fd_sc_hd__inv_1
cdout0 dout0 0 5f
cready ready 0 5f

* columns 0 and 1, every row
xr0c0 bl0 blb0 wl0 vdd 0 bitcell
xr1c0 bl0 blb0 wl1 vdd 0 bitcell
xr2c0 bl0 blb0 wl2 vdd 0 bitcell
xr3c0 bl0 blb0 wl3 vdd 0 bitcell
xr4c0 bl0 blb0 wl4 vdd 0 bitcell
xr5c0 bl0 blb0 wl5 vdd 0 bitcell
xr6c0 bl0 blb0 wl6 vdd 0 bitcell
xr7c0 bl0 blb0 wl7 vdd 0 bitcell
xr8c0 bl0 blb0 wl8 vdd 0 bitcell
xr9c0 bl0 blb0 wl9 vdd 0 bitcell
xr10c0 bl0 blb0 wl10 vdd 0 bitcell
xr11c0 bl0 blb0 wl11 vdd 0 bitcell
xr12c0 bl0 blb0 wl12 vdd 0 bitcell
xr13c0 bl0 blb0 wl13 vdd 0 bitcell
xr14c0 bl0 blb0 wl14 vdd 0 bitcell
xr15c0 bl0 blb0 wl15 vdd 0 bitcell
xr0c1 bl1 blb1 wl0 vdd 0 bitcell
xr1c1 bl1 blb1 wl1 vdd 0 bitcell
xr2c1 bl1 blb1 wl2 vdd 0 bitcell
xr3c1 bl1 blb1 wl3 vdd 0 bitcell
xr4c1 bl1 blb1 wl4 vdd 0 bitcell
xr5c1 bl1 blb1 wl5 vdd 0 bitcell
xr6c1 bl1 blb1 wl6 vdd 0 bitcell
xr7c1 bl1 blb1 wl7 vdd 0 bitcell
xr8c1 bl1 blb1 wl8 vdd 0 bitcell
xr9c1 bl1 blb1 wl9 vdd 0 bitcell
xr10c1 bl1 blb1 wl10 vdd 0 bitcell
xr11c1 bl1 blb1 wl11 vdd 0 bitcell
xr12c1 bl1 blb1 wl12 vdd 0 bitcell
xr13c1 bl1 blb1 wl13 vdd 0 bitcell
xr14c1 bl1 blb1 wl14 vdd 0 bitcell
xr15c1 bl1 blb1 wl15 vdd 0 bitcell


* Row 0, the written row, carries the other 14 cells of the row as real
* cells, each on its own precharged bitline pair, because a half-selected
* cell loads the word line differently as its bitline droops. Each pair
* carries the drawn wiring of the 15 idle cells (0.57 fF a cell) and the
* column's 1.2 fF. The junctions of those idle cells are left out.
xr0c2 bl2 blb2 wl0 vdd 0 bitcell
xr0c3 bl3 blb3 wl0 vdd 0 bitcell
xr0c4 bl4 blb4 wl0 vdd 0 bitcell
xr0c5 bl5 blb5 wl0 vdd 0 bitcell
xr0c6 bl6 blb6 wl0 vdd 0 bitcell
xr0c7 bl7 blb7 wl0 vdd 0 bitcell
xr0c8 bl8 blb8 wl0 vdd 0 bitcell
xr0c9 bl9 blb9 wl0 vdd 0 bitcell
xr0c10 bl10 blb10 wl0 vdd 0 bitcell
xr0c11 bl11 blb11 wl0 vdd 0 bitcell
xr0c12 bl12 blb12 wl0 vdd 0 bitcell
xr0c13 bl13 blb13 wl0 vdd 0 bitcell
xr0c14 bl14 blb14 wl0 vdd 0 bitcell
xr0c15 bl15 blb15 wl0 vdd 0 bitcell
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
cbl2 bl2 0 9.8f
cblb2 blb2 0 9.8f
cbl3 bl3 0 9.8f
cblb3 blb3 0 9.8f
cbl4 bl4 0 9.8f
cblb4 blb4 0 9.8f
cbl5 bl5 0 9.8f
cblb5 blb5 0 9.8f
cbl6 bl6 0 9.8f
cblb6 blb6 0 9.8f
cbl7 bl7 0 9.8f
cblb7 blb7 0 9.8f
cbl8 bl8 0 9.8f
cblb8 blb8 0 9.8f
cbl9 bl9 0 9.8f
cblb9 blb9 0 9.8f
cbl10 bl10 0 9.8f
cblb10 blb10 0 9.8f
cbl11 bl11 0 9.8f
cblb11 blb11 0 9.8f
cbl12 bl12 0 9.8f
cblb12 blb12 0 9.8f
cbl13 bl13 0 9.8f
cblb13 blb13 0 9.8f
cbl14 bl14 0 9.8f
cblb14 blb14 0 9.8f
cbl15 bl15 0 9.8f
cblb15 blb15 0 9.8f

* Rows 1 to 15 never rise, so their other 14 cells are only the gate load of
* their pass gates, 1.10 fF a cell (charge over a full swing at tt, 1.8 V),
* and the word-line wiring of the drawn cell, 1.01 fF a cell in its extraction.
cwl1_cells wl1 0 29.5f
cwl2_cells wl2 0 29.5f
cwl3_cells wl3 0 29.5f
cwl4_cells wl4 0 29.5f
cwl5_cells wl5 0 29.5f
cwl6_cells wl6 0 29.5f
cwl7_cells wl7 0 29.5f
cwl8_cells wl8 0 29.5f
cwl9_cells wl9 0 29.5f
cwl10_cells wl10 0 29.5f
cwl11_cells wl11 0 29.5f
cwl12_cells wl12 0 29.5f
cwl13_cells wl13 0 29.5f
cwl14_cells wl14 0 29.5f
cwl15_cells wl15 0 29.5f

* Preset state. Only the low node is given, because .ic takes no expression
* of vdd. VDD_WL starts at 0 V as after power-down, so the first write also
* charges it within its own enable time.
.ic v(vdd_wl)=0
.ic v(xr0c0.q)=0 v(xr0c1.qb)=0
.ic v(xr1c0.q)=0 v(xr2c0.qb)=0 v(xr3c0.q)=0 v(xr4c0.qb)=0 v(xr5c0.q)=0 v(xr6c0.qb)=0
.ic v(xr7c0.q)=0 v(xr8c0.qb)=0 v(xr9c0.q)=0 v(xr10c0.qb)=0 v(xr11c0.q)=0 v(xr12c0.qb)=0
.ic v(xr13c0.q)=0 v(xr14c0.qb)=0 v(xr15c0.q)=0
.ic v(xr1c1.qb)=0 v(xr2c1.q)=0 v(xr3c1.qb)=0 v(xr4c1.q)=0 v(xr5c1.qb)=0 v(xr6c1.q)=0
.ic v(xr7c1.qb)=0 v(xr8c1.q)=0 v(xr9c1.qb)=0 v(xr10c1.q)=0 v(xr11c1.qb)=0 v(xr12c1.q)=0
.ic v(xr13c1.qb)=0 v(xr14c1.q)=0 v(xr15c1.qb)=0
.ic v(xr0c2.q)=0 v(xr0c3.qb)=0 v(xr0c4.q)=0 v(xr0c5.qb)=0 v(xr0c6.q)=0 v(xr0c7.qb)=0
.ic v(xr0c8.q)=0 v(xr0c9.qb)=0 v(xr0c10.q)=0 v(xr0c11.qb)=0 v(xr0c12.q)=0 v(xr0c13.qb)=0
.ic v(xr0c14.q)=0 v(xr0c15.qb)=0
.ic v(xol0.q)=0

.save v(clk) v(vdd) v(addr0) v(din0) v(wde) v(wl0)
.save v(xr0c0.q) v(xr0c0.qb) v(xr0c1.q) v(xr0c1.qb)
.tran 50p {stop_time} 0 50p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata timed_write.dat v(clk) v(vdd) v(addr0) v(din0) v(wde) v(wl0) v(xr0c0.q) v(xr0c0.qb) v(xr0c1.q) v(xr0c1.qb)
.endc

.end
