Controller delays of a read, loaded by the decoder, the drawn core and the column slices

.include $ROOT/build/controller.spice
.include $ROOT/benches/codes.inc
.include $ROOT/benches/clock.inc

* One read of address 21, sampled at the first rising edge of the clock at
* 10 ns. The pins change a low phase before it and cs drops at the falling
* edge after it. rst_n is released at 3 ns.
.param sample_edge={2 * clock_period}
.param pins={sample_edge - clock_low} pins_off={sample_edge + clock_high}
vclk clk_src 0 pulse(0 {vdd} {sample_edge - 50p} 100p 100p {clock_high - 100p} {clock_period})
rclk clk_src clk 200
vrst_n rst_n_src 0 pwl(0 0 3n 0 3.1n {vdd})
rrst_n rst_n_src rst_n 200
vcs cs_src 0 pwl(0 0 {pins} 0 {pins + 100p} {vdd} {pins_off} {vdd} {pins_off + 100p} 0)
rcs cs_src cs 200
vaddr addr_src 0 pwl(0 0 {pins} 0 {pins + 100p} {vdd})
raddr0 addr_src addr0 200
raddr2 addr_src addr2 200
raddr4 addr_src addr4 200

* pins held low
raddr1 addr1 0 200
raddr3 addr3 0 200
rwe we 0 200
rpd pd 0 200
rdin0 din0 0 200
rdin1 din1 0 200
rdin2 din2 0 200
rdin3 din3 0 200
rdin4 din4 0 200
rdin5 din5 0 200
rdin6 din6 0 200
rdin7 din7 0 200

vvdd vdd 0 {vdd}

* code pins, static through the same source resistance as the other inputs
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

xcontrol clk rst_n cs we addr4 addr3 addr2 addr1 addr0 din7 din6
+ din5 din4 din3 din2 din1 din0 rcode2 rcode1 rcode0 wcode2 wcode1 wcode0
+ pd ready row3 row2 row1 row0 wle leg6 leg5 leg4 leg3 leg2
+ leg1 leg0 wl_en clamp dec_sleep pre_n rsel_n1 rsel_n0 wsel1 wsel0 wde dq7
+ dq6 dq5 dq4 dq3 dq2 dq1 dq0 sae vdd 0 controller

* next stages of the row path
xdecoder row0 row1 row2 row3 wle dec_sleep dec_n0 dec_n1 dec_n2 dec_n3 dec_n4 dec_n5 dec_n6 dec_n7 dec_n8 dec_n9 dec_n10 dec_n11 dec_n12 dec_n13 dec_n14 dec_n15 vdd 0 decoder
xwl_core wl_en leg0 leg1 leg2 leg3 leg4 leg5 leg6 clamp dec_n0 dec_n1 dec_n2 dec_n3 dec_n4 dec_n5 dec_n6 dec_n7 dec_n8 dec_n9 dec_n10 dec_n11 dec_n12 dec_n13 dec_n14 dec_n15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_wl vdd 0 wl_core

* the eight column slices, bitlines at the precharge level
xslice0 vdd vdd vdd vdd pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq0 sae dout0 vdd 0 column_slice
xslice1 vdd vdd vdd vdd pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq1 sae dout1 vdd 0 column_slice
xslice2 vdd vdd vdd vdd pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq2 sae dout2 vdd 0 column_slice
xslice3 vdd vdd vdd vdd pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq3 sae dout3 vdd 0 column_slice
xslice4 vdd vdd vdd vdd pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq4 sae dout4 vdd 0 column_slice
xslice5 vdd vdd vdd vdd pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq5 sae dout5 vdd 0 column_slice
xslice6 vdd vdd vdd vdd pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq6 sae dout6 vdd 0 column_slice
xslice7 vdd vdd vdd vdd pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq7 sae dout7 vdd 0 column_slice

* routing, as in the macro's top level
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

* word lines, 9 fF of wire each and the 16 cells of row 10, which address 21 selects
cwl0 wl0 0 9f
cwl1 wl1 0 9f
cwl2 wl2 0 9f
cwl3 wl3 0 9f
cwl4 wl4 0 9f
cwl5 wl5 0 9f
cwl6 wl6 0 9f
cwl7 wl7 0 9f
cwl8 wl8 0 9f
cwl9 wl9 0 9f
cwl10 wl10 0 9f
cwl11 wl11 0 9f
cwl12 wl12 0 9f
cwl13 wl13 0 9f
cwl14 wl14 0 9f
cwl15 wl15 0 9f
xcell0 vdd vdd wl10 vdd 0 bitcell
xcell1 vdd vdd wl10 vdd 0 bitcell
xcell2 vdd vdd wl10 vdd 0 bitcell
xcell3 vdd vdd wl10 vdd 0 bitcell
xcell4 vdd vdd wl10 vdd 0 bitcell
xcell5 vdd vdd wl10 vdd 0 bitcell
xcell6 vdd vdd wl10 vdd 0 bitcell
xcell7 vdd vdd wl10 vdd 0 bitcell
xcell8 vdd vdd wl10 vdd 0 bitcell
xcell9 vdd vdd wl10 vdd 0 bitcell
xcell10 vdd vdd wl10 vdd 0 bitcell
xcell11 vdd vdd wl10 vdd 0 bitcell
xcell12 vdd vdd wl10 vdd 0 bitcell
xcell13 vdd vdd wl10 vdd 0 bitcell
xcell14 vdd vdd wl10 vdd 0 bitcell
xcell15 vdd vdd wl10 vdd 0 bitcell
.ic v(xcell0.q)=0 v(xcell1.q)={vdd} v(xcell2.q)=0 v(xcell3.q)={vdd}
.ic v(xcell4.q)=0 v(xcell5.q)={vdd} v(xcell6.q)=0 v(xcell7.q)={vdd}
.ic v(xcell8.q)=0 v(xcell9.q)={vdd} v(xcell10.q)=0 v(xcell11.q)={vdd}
.ic v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}
.ic v(vdd_wl)=0

* model/bench.py adds the clock pin of every sequential cell of the
* controller here, for the clock tree's insertion delay.
.save v(clk) v(vdd) v(wl_en) v(wle) v(dec_n10) v(sae) $CLOCK_PINS
.tran 50p 22n 0 50p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata controller.dat v(clk) v(vdd) v(wl_en) v(wle) v(dec_n10) v(sae) $CLOCK_PINS
.endc

.end
