* the macro with the controller's supply pin brought out, under the same instance names
.subckt split_supply clk rst_n cs we addr4 addr3 addr2 addr1 addr0 din7 din6 din5 din4 din3 din2 din1 din0
+ rcode2 rcode1 rcode0 wcode2 wcode1 wcode0 pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready
+ vdd vddc vss
xcore clk rst_n cs we addr4 addr3 addr2 addr1 addr0 din7 din6 din5 din4 din3 din2 din1 din0
+ rcode2 rcode1 rcode0 wcode2 wcode1 wcode0 pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready
+ vdd vddc vss intwordlinesram_core
.ends split_supply
