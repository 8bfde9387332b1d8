power-down with the clock stopped, supply current
* KLU, and no direct Newton at the operating point, which does not converge at fs
.option klu noopiter

.include $ROOT/netlist/intwordlinesram.spice
.include $ROOT/benches/codes.inc
.include $ROOT/benches/macro_pins.inc
.include $ROOT/benches/stim/retention.inc
.include $ROOT/benches/stim/initial.inc
.include $ROOT/benches/split_supply.inc

vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
xdut clk rst_n cs we addr4 addr3 addr2 addr1 addr0 din7 din6 din5 din4 din3 din2 din1 din0
+ rcode2 rcode1 rcode0 wcode2 wcode1 wcode0 pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready
+ vdd vddc 0 split_supply

.save i(vvdd) i(vvddc)
* Gear integration, because trapezoidal steps of 10 ns ring in the supply
* current, and its average over the window came out negative.
.option method=gear
.tran 10n {stop_time} 0 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata retention.dat v(clk) v(vdd) v(pd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) i(vvdd) i(vvddc)
.endc

.end
