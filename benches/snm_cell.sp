intwordlinesram read and half-selected static noise margin of the drawn bit cell

* The snm bench with its own schematic selector and driver, so that the bit cell's
* configuration judges the extracted cell alone.
.include $ROOT/cells/wl_selector.spice
.include $ROOT/cells/wl_driver.spice

.include $ROOT/benches/codes.inc

vsup vdd 0 {vdd}

.include $ROOT/benches/snm_rows.inc

xread vdd vdd read_wl vdd 0 bitcell
xhalf vdd vdd half_wl vdd 0 bitcell

* Loop breaking. Both cells' internal nodes are forced from one swept source.
* The first sweep drives q through 10 mohm and leaves qb on 1 Tohm, and the
* second swaps the two with alter, so both halves of the butterfly come from
* the same instances and the same mismatch draw.
vsweep sweep 0 0
rread_q sweep xread.q 10m
rread_qb sweep xread.qb 1T
rhalf_q sweep xhalf.q 10m
rhalf_qb sweep xhalf.qb 1T

.save v(vdd) v(xread.q) v(xread.qb) v(xhalf.q) v(xhalf.qb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(vdd)
set top = "$&top"

dc vsweep 0 $top 5m
wrdata snm_q.dat v(vdd) v(xread.q) v(xread.qb) v(xhalf.q) v(xhalf.qb)

alter rread_q 1T
alter rhalf_q 1T
alter rread_qb 10m
alter rhalf_qb 10m
dc vsweep 0 $top 5m
wrdata snm_qb.dat v(vdd) v(xread.q) v(xread.qb) v(xhalf.q) v(xhalf.qb)
.endc

.end
