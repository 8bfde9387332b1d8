intwordlinesram read and half-selected static noise margin

.include $ROOT/benches/codes.inc

* Read SNM is held on the schematic cell. signoff puts the extracted cell in
* place of every bitcell, so the schematic comes in under a name of its own.
.include $ROOT/build/cells/bitcell_schematic.spice

* Aging shift in volts (doc/notes/aging.md). Both cells have held q = 1.
.param dvp=0
.csparam dvp_volts={dvp}

vsup vdd 0 {vdd}

.include $ROOT/benches/snm_rows.inc

xread vdd vdd read_wl vdd 0 bitcell_schematic
xhalf vdd vdd half_wl vdd 0 bitcell_schematic

* Loop breaking. Both cells' internal nodes are forced from one swept source.
* The first sweep drives q through 10 mohm and leaves qb on 1 Tohm, and the
* second swaps the two with alter, so both halves of the butterfly come from
* the same instances and the same mismatch draw.
vsweep sweep 0 0
rread_q sweep xread.q 10m
rread_qb sweep xread.qb 1T
rhalf_q sweep xhalf.q 10m
rhalf_qb sweep xhalf.qb 1T

.save v(vdd) v(read_vdd_wl) v(half_vdd_wl) v(xread.q) v(xread.qb) v(xhalf.q) v(xhalf.qb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Aging. Each shift is added to the instance's own delvto, which holds the
* kit's size terms and the sample's mismatch draw. A PMOS takes a negative
* delvto for a larger threshold.
let shift = dvp_volts
set shift = "$&shift"
foreach cell xread xhalf
  let base = @m.{$cell}.xpu0.msky130_fd_pr__pfet_01v8_hvt[delvto]
  alter @m.{$cell}.xpu0.msky130_fd_pr__pfet_01v8_hvt[delvto] = base - $shift
  foreach device xpg0 xpg1 xpd0 xpd1
    let base = @m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[delvto]
    alter @m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[delvto] = base + $shift / 4
  end
end
foreach selector xread_selector xhalf_selector
  let base = @m.{$selector}.xp1.msky130_fd_pr__pfet_01v8[delvto]
  alter @m.{$selector}.xp1.msky130_fd_pr__pfet_01v8[delvto] = base - $shift
  let base = @m.{$selector}.xp2.msky130_fd_pr__pfet_01v8_hvt[delvto]
  alter @m.{$selector}.xp2.msky130_fd_pr__pfet_01v8_hvt[delvto] = base - $shift
end

* VDD_WL as the selectors settle, before the sweeps load the cells
op
let top = v(vdd)
set top = "$&top"
let read_vddwl_mv = 1000 * v(read_vdd_wl)
let halfsel_vddwl_mv = 1000 * v(half_vdd_wl)
print read_vddwl_mv halfsel_vddwl_mv

* shifted values read back, one of each kind
let pullup_delvto_mv = 1000 * @m.xread.xpu0.msky130_fd_pr__pfet_01v8_hvt[delvto]
let passgate_delvto_mv = 1000 * @m.xread.xpg1.msky130_fd_pr__nfet_01v8[delvto]
let selector_p1_delvto_mv = 1000 * @m.xread_selector.xp1.msky130_fd_pr__pfet_01v8[delvto]
print pullup_delvto_mv passgate_delvto_mv selector_p1_delvto_mv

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
