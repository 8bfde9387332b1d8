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
.save v(xdut.xcore.xcolumn.sbl0) v(xdut.xcore.xcolumn.sblb0)
.save v(xdut.xcore.xcolumn.sbl1) v(xdut.xcore.xcolumn.sblb1)
.save v(xdut.xcore.xcolumn.sbl2) v(xdut.xcore.xcolumn.sblb2)
.save v(xdut.xcore.xcolumn.sbl3) v(xdut.xcore.xcolumn.sblb3)
.save v(xdut.xcore.xcolumn.sbl4) v(xdut.xcore.xcolumn.sblb4)
.save v(xdut.xcore.xcolumn.sbl5) v(xdut.xcore.xcolumn.sblb5)
.save v(xdut.xcore.xcolumn.sbl6) v(xdut.xcore.xcolumn.sblb6)
.save v(xdut.xcore.xcolumn.sbl7) v(xdut.xcore.xcolumn.sblb7)
.tran 50p 18n 0 50p

.control
set num_threads=1
run
let sae = v(xdut.xcore.sae)
let wl = v(xdut.xcore.wl10)
let dec_n = v(xdut.xcore.dec_n10)
let vdd_wl = v(xdut.xcore.vdd_wl)
let sbl0 = v(xdut.xcore.xcolumn.sbl0)
let sblb0 = v(xdut.xcore.xcolumn.sblb0)
let sbl1 = v(xdut.xcore.xcolumn.sbl1)
let sblb1 = v(xdut.xcore.xcolumn.sblb1)
let sbl2 = v(xdut.xcore.xcolumn.sbl2)
let sblb2 = v(xdut.xcore.xcolumn.sblb2)
let sbl3 = v(xdut.xcore.xcolumn.sbl3)
let sblb3 = v(xdut.xcore.xcolumn.sblb3)
let sbl4 = v(xdut.xcore.xcolumn.sbl4)
let sblb4 = v(xdut.xcore.xcolumn.sblb4)
let sbl5 = v(xdut.xcore.xcolumn.sbl5)
let sblb5 = v(xdut.xcore.xcolumn.sblb5)
let sbl6 = v(xdut.xcore.xcolumn.sbl6)
let sblb6 = v(xdut.xcore.xcolumn.sblb6)
let sbl7 = v(xdut.xcore.xcolumn.sbl7)
let sblb7 = v(xdut.xcore.xcolumn.sblb7)
set wr_singlescale
set wr_vecnames
wrdata read.dat v(clk) v(vdd) v(pd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) sae wl dec_n vdd_wl sbl0 sblb0 sbl1 sblb1 sbl2 sblb2 sbl3 sblb3 sbl4 sblb4 sbl5 sblb5 sbl6 sblb6 sbl7 sblb7
.endc

.end
