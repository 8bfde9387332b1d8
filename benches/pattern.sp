write and read pattern over both column halves, first and last rows and every address bit
* KLU, and no direct Newton at the operating point, which does not converge at fs
.option klu noopiter

.include $ROOT/netlist/intwordlinesram.spice
.include $ROOT/benches/codes.inc
.include $ROOT/benches/macro_pins.inc
.include $ROOT/benches/stim/pattern.inc
.include $ROOT/benches/stim/initial.inc

vvdd vdd 0 {vdd}
xdut clk rst_n cs we addr4 addr3 addr2 addr1 addr0 din7 din6 din5 din4 din3 din2 din1 din0
+ rcode2 rcode1 rcode0 wcode2 wcode1 wcode0 pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready
+ vdd 0 intwordlinesram

* Only the bits read back are judged, so the truncation-error tolerance is
* loosened to 20 (7 by default). It took a third of the time points off the
* pattern at tt with the same bits read.
.option trtol=20
.tran 1n {stop_time} 0 1n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(vdd) v(pd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc

.end
