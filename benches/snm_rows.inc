* Read and half-selected rows of the SNM benches, without their cells

* Read row: selector held on at the read code, driver input low. The cell's
* bitlines sit at the precharge level.
vread_en read_en 0 {vdd}
vread_leg0 read_leg0 0 {rcode > 0 ? vdd : 0}
vread_leg1 read_leg1 0 {rcode > 1 ? vdd : 0}
vread_leg2 read_leg2 0 {rcode > 2 ? vdd : 0}
vread_leg3 read_leg3 0 {rcode > 3 ? vdd : 0}
vread_leg4 read_leg4 0 {rcode > 4 ? vdd : 0}
vread_leg5 read_leg5 0 {rcode > 5 ? vdd : 0}
vread_leg6 read_leg6 0 {rcode > 6 ? vdd : 0}
xread_selector read_en read_leg0 read_leg1 read_leg2 read_leg3 read_leg4 read_leg5 read_leg6 0
+ read_vdd_wl vdd 0 wl_selector
xread_driver 0 read_wl read_vdd_wl 0 wl_driver

* Half-selected word of a written row: the same at the write code
vhalf_en half_en 0 {vdd}
vhalf_leg0 half_leg0 0 {wcode > 0 ? vdd : 0}
vhalf_leg1 half_leg1 0 {wcode > 1 ? vdd : 0}
vhalf_leg2 half_leg2 0 {wcode > 2 ? vdd : 0}
vhalf_leg3 half_leg3 0 {wcode > 3 ? vdd : 0}
vhalf_leg4 half_leg4 0 {wcode > 4 ? vdd : 0}
vhalf_leg5 half_leg5 0 {wcode > 5 ? vdd : 0}
vhalf_leg6 half_leg6 0 {wcode > 6 ? vdd : 0}
xhalf_selector half_en half_leg0 half_leg1 half_leg2 half_leg3 half_leg4 half_leg5 half_leg6 0
+ half_vdd_wl vdd 0 wl_selector
xhalf_driver 0 half_wl half_vdd_wl 0 wl_driver
