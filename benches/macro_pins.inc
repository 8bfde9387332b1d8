* code pins and output loads shared by the macro benches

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

* next stage on each output, one hd inverter and 5 fF of routing, on its own supply
vload vload 0 {vdd}
xload0 dout0 0 0 vload vload next0 sky130_fd_sc_hd__inv_1
xload1 dout1 0 0 vload vload next1 sky130_fd_sc_hd__inv_1
xload2 dout2 0 0 vload vload next2 sky130_fd_sc_hd__inv_1
xload3 dout3 0 0 vload vload next3 sky130_fd_sc_hd__inv_1
xload4 dout4 0 0 vload vload next4 sky130_fd_sc_hd__inv_1
xload5 dout5 0 0 vload vload next5 sky130_fd_sc_hd__inv_1
xload6 dout6 0 0 vload vload next6 sky130_fd_sc_hd__inv_1
xload7 dout7 0 0 vload vload next7 sky130_fd_sc_hd__inv_1
xload8 ready 0 0 vload vload next8 sky130_fd_sc_hd__inv_1
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cdout6 dout6 0 5f
cdout7 dout7 0 5f
cready ready 0 5f

.save v(clk) v(vdd) v(pd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
