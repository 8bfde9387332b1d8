* a clock tree of two buffers, a clock gate and three flip-flops
.subckt other clk d q vdd vss
x1 stray d vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
.ends

.subckt controller clk d rst_n q0 q1 q2 vdd vss
xroot clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_4
xleaf clknet_0_clk vss vss vdd vdd clknet_1_0__leaf_clk sky130_fd_sc_hd__clkbuf_4
xgate clknet_1_0__leaf_clk d vss vss vdd vdd gated sky130_fd_sc_hd__dlclkp_1
x0 clknet_1_0__leaf_clk d rst_n vss vss vdd vdd
+ q0 sky130_fd_sc_hd__dfrtp_1
x1 gated d rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
* falling-edge flip-flop, whose clock pin is CLK_N
x2 clk d rst_n vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtn_1
.ends
