* a routed block of three kit cells, one instance on two lines
.subckt block clk d q vdd vss
xflop clk d vss vss vdd vdd
+ q0 sky130_fd_sc_hd__dfrtp_1
xgate q0 d vss vss vdd vdd n1 sky130_fd_sc_hd__nand2_1
xout n1 vss vss vdd vdd q sky130_fd_sc_hd__inv_1
cw_q0 q0 vss 1e-15
.ends block
