* row decoder, 4 row bits to 16 word lines on VDD_WL
.subckt decoder row0 row1 row2 row3 wle dec_sleep vdd_wl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

xheader dec_sleep vdd vdd_dec decoder_header

* Predecoder A takes wle as its enable, so no row can rise outside the window.
* Predecoder B is always enabled.
xpredecode_a row0 row1 wle pa0 pa1 pa2 pa3 vdd_dec vss predecoder
xpredecode_b row2 row3 vdd_dec pb0 pb1 pb2 pb3 vdd_dec vss predecoder

* predecoded lines run past the 16 rows, about 40 um at 0.2 fF/um
cpa0 pa0 vss 8f
cpa1 pa1 vss 8f
cpa2 pa2 vss 8f
cpa3 pa3 vss 8f
cpb0 pb0 vss 8f
cpb1 pb1 vss 8f
cpb2 pb2 vss 8f
cpb3 pb3 vss 8f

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

* word-line drivers on the isolated supply
xdriver0 dec_n0 wl0 vdd_wl vss wl_driver
xdriver1 dec_n1 wl1 vdd_wl vss wl_driver
xdriver2 dec_n2 wl2 vdd_wl vss wl_driver
xdriver3 dec_n3 wl3 vdd_wl vss wl_driver
xdriver4 dec_n4 wl4 vdd_wl vss wl_driver
xdriver5 dec_n5 wl5 vdd_wl vss wl_driver
xdriver6 dec_n6 wl6 vdd_wl vss wl_driver
xdriver7 dec_n7 wl7 vdd_wl vss wl_driver
xdriver8 dec_n8 wl8 vdd_wl vss wl_driver
xdriver9 dec_n9 wl9 vdd_wl vss wl_driver
xdriver10 dec_n10 wl10 vdd_wl vss wl_driver
xdriver11 dec_n11 wl11 vdd_wl vss wl_driver
xdriver12 dec_n12 wl12 vdd_wl vss wl_driver
xdriver13 dec_n13 wl13 vdd_wl vss wl_driver
xdriver14 dec_n14 wl14 vdd_wl vss wl_driver
xdriver15 dec_n15 wl15 vdd_wl vss wl_driver

.ends decoder
