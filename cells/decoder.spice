* row decoder, 4 row bits to 16 row selects, active low
.subckt decoder row0 row1 row2 row3 wle dec_sleep
+ dec_n0 dec_n1 dec_n2 dec_n3 dec_n4 dec_n5 dec_n6 dec_n7 dec_n8 dec_n9 dec_n10 dec_n11 dec_n12 dec_n13 dec_n14 dec_n15 vdd vss

xheader dec_sleep vdd vdd_dec decoder_header

* Predecoder A takes wle as its enable, so no row can rise outside the window.
* Predecoder B is always enabled.
xpredecode_a row0 row1 wle pa0 pa1 pa2 pa3 vdd_dec vss predecoder
xpredecode_b row2 row3 vdd_dec pb0 pb1 pb2 pb3 vdd_dec vss predecoder

* row gates, row r takes pa[r%4] and pb[r/4]
xgate0 pa0 pb0 dec_n0 vdd_dec vss row_gate
xgate1 pa1 pb0 dec_n1 vdd_dec vss row_gate
xgate2 pa2 pb0 dec_n2 vdd_dec vss row_gate
xgate3 pa3 pb0 dec_n3 vdd_dec vss row_gate
xgate4 pa0 pb1 dec_n4 vdd_dec vss row_gate
xgate5 pa1 pb1 dec_n5 vdd_dec vss row_gate
xgate6 pa2 pb1 dec_n6 vdd_dec vss row_gate
xgate7 pa3 pb1 dec_n7 vdd_dec vss row_gate
xgate8 pa0 pb2 dec_n8 vdd_dec vss row_gate
xgate9 pa1 pb2 dec_n9 vdd_dec vss row_gate
xgate10 pa2 pb2 dec_n10 vdd_dec vss row_gate
xgate11 pa3 pb2 dec_n11 vdd_dec vss row_gate
xgate12 pa0 pb3 dec_n12 vdd_dec vss row_gate
xgate13 pa1 pb3 dec_n13 vdd_dec vss row_gate
xgate14 pa2 pb3 dec_n14 vdd_dec vss row_gate
xgate15 pa3 pb3 dec_n15 vdd_dec vss row_gate

.ends decoder
