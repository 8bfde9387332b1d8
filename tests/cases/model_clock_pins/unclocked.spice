* no sequential cell
.subckt controller clk d q vdd vss
xbuf d vss vss vdd vdd q sky130_fd_sc_hd__clkbuf_4
.ends
