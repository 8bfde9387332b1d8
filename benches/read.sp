One timed read from a preset state, VDD_WL starting from 0 V
* KLU, and no direct Newton at the operating point, which does not converge at fs
.option klu noopiter

* The array and the output latches start in a set state instead of being
* written, and VDD_WL starts at 0 V, as after a long power-down. The pattern
* and march benches prove the writes. Every output latch holds the
* complement of the word read, so each dout bit must turn over.

.include $ROOT/netlist/intwordlinesram.spice
.include $ROOT/benches/codes.inc
.include $ROOT/benches/macro_pins.inc
.include $ROOT/benches/stim/read.inc
.include $ROOT/benches/stim/read_initial.inc
.ic v(xdut.xcore.vdd_wl)=0

vvdd vdd 0 {vdd}
xdut clk rst_n cs we addr4 addr3 addr2 addr1 addr0 din7 din6 din5 din4 din3 din2 din1 din0
+ rcode2 rcode1 rcode0 wcode2 wcode1 wcode0 pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready
+ vdd 0 intwordlinesram

.save v(xdut.xcore.sae) v(xdut.xcore.wl10) v(xdut.xcore.dec_n10) v(xdut.xcore.vdd_wl)
.save v(xdut.xcore.xcolumn.xslice0.sbl) v(xdut.xcore.xcolumn.xslice0.sblb)
.save v(xdut.xcore.xcolumn.xslice1.sbl) v(xdut.xcore.xcolumn.xslice1.sblb)
.save v(xdut.xcore.xcolumn.xslice2.sbl) v(xdut.xcore.xcolumn.xslice2.sblb)
.save v(xdut.xcore.xcolumn.xslice3.sbl) v(xdut.xcore.xcolumn.xslice3.sblb)
.save v(xdut.xcore.xcolumn.xslice4.sbl) v(xdut.xcore.xcolumn.xslice4.sblb)
.save v(xdut.xcore.xcolumn.xslice5.sbl) v(xdut.xcore.xcolumn.xslice5.sblb)
.save v(xdut.xcore.xcolumn.xslice6.sbl) v(xdut.xcore.xcolumn.xslice6.sblb)
.save v(xdut.xcore.xcolumn.xslice7.sbl) v(xdut.xcore.xcolumn.xslice7.sblb)
.tran 50p 18n 0 50p

.control
set num_threads=1
run
let sae = v(xdut.xcore.sae)
let wl = v(xdut.xcore.wl10)
let dec_n = v(xdut.xcore.dec_n10)
let vdd_wl = v(xdut.xcore.vdd_wl)
let sbl0 = v(xdut.xcore.xcolumn.xslice0.sbl)
let sblb0 = v(xdut.xcore.xcolumn.xslice0.sblb)
let sbl1 = v(xdut.xcore.xcolumn.xslice1.sbl)
let sblb1 = v(xdut.xcore.xcolumn.xslice1.sblb)
let sbl2 = v(xdut.xcore.xcolumn.xslice2.sbl)
let sblb2 = v(xdut.xcore.xcolumn.xslice2.sblb)
let sbl3 = v(xdut.xcore.xcolumn.xslice3.sbl)
let sblb3 = v(xdut.xcore.xcolumn.xslice3.sblb)
let sbl4 = v(xdut.xcore.xcolumn.xslice4.sbl)
let sblb4 = v(xdut.xcore.xcolumn.xslice4.sblb)
let sbl5 = v(xdut.xcore.xcolumn.xslice5.sbl)
let sblb5 = v(xdut.xcore.xcolumn.xslice5.sblb)
let sbl6 = v(xdut.xcore.xcolumn.xslice6.sbl)
let sblb6 = v(xdut.xcore.xcolumn.xslice6.sblb)
let sbl7 = v(xdut.xcore.xcolumn.xslice7.sbl)
let sblb7 = v(xdut.xcore.xcolumn.xslice7.sblb)
set wr_singlescale
set wr_vecnames
wrdata read.dat v(clk) v(vdd) v(pd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) sae wl dec_n vdd_wl sbl0 sblb0 sbl1 sblb1 sbl2 sblb2 sbl3 sblb3 sbl4 sblb4 sbl5 sblb5 sbl6 sblb6 sbl7 sblb7
.endc

.end
