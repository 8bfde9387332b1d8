a deck that loads the block's output with a kit inverter
xdut clk d q vdd 0 block
xload q 0 0 vdd vdd load sky130_fd_sc_hd__inv_1
* xcomment q 0 0 vdd vdd load sky130_fd_sc_hd__buf_1
.end
