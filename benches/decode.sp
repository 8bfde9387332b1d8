intwordlinesram row decoder, every row address once with its word-line driver load

* Slot k runs from 10k ns and addresses row k (measure/decode.py holds the same
* order). The row bits change at the slot's start, wle rises 2.5 ns into it and
* falls at 5 ns. Every source drives its pin through 200 ohm.
.include $ROOT/cells/wl_driver.spice

vsup vdd 0 {vdd}
vwl vdd_wl 0 {0.75 * vdd}

vrow0 row0_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrow1 row1_src 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
vrow2 row2_src 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
vrow3 row3_src 0 pulse(0 {vdd} 80n 100p 100p 79.9n 160n)
vwle wle_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 10n)
vsleep sleep_src 0 0

rrow0 row0_src row0 200
rrow1 row1_src row1 200
rrow2 row2_src row2 200
rrow3 row3_src row3 200
rwle wle_src wle 200
rsleep sleep_src dec_sleep 200

xdec row0 row1 row2 row3 wle dec_sleep
+ dec_n0 dec_n1 dec_n2 dec_n3 dec_n4 dec_n5 dec_n6 dec_n7 dec_n8 dec_n9 dec_n10 dec_n11 dec_n12 dec_n13 dec_n14 dec_n15 vdd 0 decoder

* one driver a row, each word line loaded by about one row of cells and wire
xdriver0 dec_n0 wl0 vdd_wl 0 wl_driver
xdriver1 dec_n1 wl1 vdd_wl 0 wl_driver
xdriver2 dec_n2 wl2 vdd_wl 0 wl_driver
xdriver3 dec_n3 wl3 vdd_wl 0 wl_driver
xdriver4 dec_n4 wl4 vdd_wl 0 wl_driver
xdriver5 dec_n5 wl5 vdd_wl 0 wl_driver
xdriver6 dec_n6 wl6 vdd_wl 0 wl_driver
xdriver7 dec_n7 wl7 vdd_wl 0 wl_driver
xdriver8 dec_n8 wl8 vdd_wl 0 wl_driver
xdriver9 dec_n9 wl9 vdd_wl 0 wl_driver
xdriver10 dec_n10 wl10 vdd_wl 0 wl_driver
xdriver11 dec_n11 wl11 vdd_wl 0 wl_driver
xdriver12 dec_n12 wl12 vdd_wl 0 wl_driver
xdriver13 dec_n13 wl13 vdd_wl 0 wl_driver
xdriver14 dec_n14 wl14 vdd_wl 0 wl_driver
xdriver15 dec_n15 wl15 vdd_wl 0 wl_driver
cwl0 wl0 0 60f
cwl1 wl1 0 60f
cwl2 wl2 0 60f
cwl3 wl3 0 60f
cwl4 wl4 0 60f
cwl5 wl5 0 60f
cwl6 wl6 0 60f
cwl7 wl7 0 60f
cwl8 wl8 0 60f
cwl9 wl9 0 60f
cwl10 wl10 0 60f
cwl11 wl11 0 60f
cwl12 wl12 0 60f
cwl13 wl13 0 60f
cwl14 wl14 0 60f
cwl15 wl15 0 60f

.save v(vdd) v(wle) v(dec_n0) v(dec_n1) v(dec_n2) v(dec_n3) v(dec_n4) v(dec_n5) v(dec_n6) v(dec_n7) v(dec_n8) v(dec_n9) v(dec_n10) v(dec_n11) v(dec_n12) v(dec_n13) v(dec_n14) v(dec_n15)
.tran 20p 160n 0 50p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata decode.dat v(vdd) v(wle) v(dec_n0) v(dec_n1) v(dec_n2) v(dec_n3) v(dec_n4) v(dec_n5) v(dec_n6) v(dec_n7) v(dec_n8) v(dec_n9) v(dec_n10) v(dec_n11) v(dec_n12) v(dec_n13) v(dec_n14) v(dec_n15)
.endc

.end
