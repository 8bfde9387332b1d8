* VDD_WL selector with the sixteen word-line drivers, the drawn core
.subckt wl_core wl_en leg0 leg1 leg2 leg3 leg4 leg5 leg6 clamp
+ dec_n0 dec_n1 dec_n2 dec_n3 dec_n4 dec_n5 dec_n6 dec_n7 dec_n8 dec_n9 dec_n10 dec_n11 dec_n12 dec_n13 dec_n14 dec_n15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd_wl vdd vss

xselector wl_en leg0 leg1 leg2 leg3 leg4 leg5 leg6 clamp vdd_wl vdd vss wl_selector

* one driver a row, at the array's row pitch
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

.ends wl_core
