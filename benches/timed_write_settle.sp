Write cut short, how long before the end of its drive a cell must flip

* Two cells of one row, each behind its precharge, the column mux and the
* write driver, with their word line from the schematic selector and driver
* held on at the write code. wde falls at a time that is swept in 20 ps steps
* from just after its rise to past the flip, and the word line follows it by
* the controller's own delay, as in a write. Each step records whether the
* cells keep the written value. It has no row and runs outside CI.

.include $ROOT/benches/codes.inc

* The row select rises wordline_delay_ns after wde's source falls. 0.555 puts
* the word line's fall at half its peak 0.61 ns after wde's at VDD/2, as the
* controller does in the timed write at ss, code 5. fs, code 3 takes 0.39
* (0.45 ns) through --at.
.param fall_ns=3 wordline_delay_ns=0.555
vsup vdd 0 {vdd}
vfall fall_time 0 {fall_ns}

* selector held on at the write code
ven en 0 {vdd}
vleg0 leg0 0 {wcode > 0 ? vdd : 0}
vleg1 leg1 0 {wcode > 1 ? vdd : 0}
vleg2 leg2 0 {wcode > 2 ? vdd : 0}
vleg3 leg3 0 {wcode > 3 ? vdd : 0}
vleg4 leg4 0 {wcode > 4 ? vdd : 0}
vleg5 leg5 0 {wcode > 5 ? vdd : 0}
vleg6 leg6 0 {wcode > 6 ? vdd : 0}
xselector en leg0 leg1 leg2 leg3 leg4 leg5 leg6 0 vdd_wl vdd 0 wl_selector

* row select, precharge and wde through 200 ohm with 0.1 ns edges
vdec dec_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {(fall_ns + wordline_delay_ns) * 1n} 0
+ {(fall_ns + wordline_delay_ns) * 1n + 0.1n} {vdd})
rdec dec_src dec_n 200
xdriver dec_n wl vdd_wl 0 wl_driver
vpre pre_src 0 pwl(0 0 0.9n 0 1n {vdd})
rpre pre_src pre_n 200
vwde wde_src 0 pwl(0 0 1n 0 1.1n {vdd} {fall_ns * 1n} {vdd} {fall_ns * 1n + 0.1n} 0)
rwde wde_src wde 200
vsel sel_src 0 {vdd}
rsel sel_src wsel 200
vhigh high_src 0 {vdd}
rhigh high_src din_one 200
vlow low_src 0 0
rlow low_src din_zero 200

* Two columns of the row, one written 1 over 0 and one 0 over 1, each behind
* its own precharge, mux and write driver.
xpre_one bl_one blb_one pre_n vdd precharge
xmux_one bl_one blb_one spare_bl_one spare_blb_one vdd vdd wsel 0 sbl_one sblb_one wbl_one wblb_one 0 vdd column_mux
xwd_one din_one wde wbl_one wblb_one vdd 0 write_driver
xone bl_one blb_one wl vdd 0 bitcell
xpre_zero bl_zero blb_zero pre_n vdd precharge
xmux_zero bl_zero blb_zero spare_bl_zero spare_blb_zero vdd vdd wsel 0 sbl_zero sblb_zero wbl_zero wblb_zero 0 vdd column_mux
xwd_zero din_zero wde wbl_zero wblb_zero vdd 0 write_driver
xzero bl_zero blb_zero wl vdd 0 bitcell

* The other 14 cells of the row are 1.10 fF of pass-gate load and 1.01 fF of
* drawn wiring each, and the other 15 of each column only their drawn bitline
* wiring (0.57 fF a cell) with the column's 1.2 fF.
cwl wl 0 29.5f
cbl_one bl_one 0 9.8f
cblb_one blb_one 0 9.8f
cspare_bl_one spare_bl_one 0 9.8f
cspare_blb_one spare_blb_one 0 9.8f
csbl_one sbl_one 0 2f
csblb_one sblb_one 0 2f
cwbl_one wbl_one 0 2f
cwblb_one wblb_one 0 2f
cbl_zero bl_zero 0 9.8f
cblb_zero blb_zero 0 9.8f
cspare_bl_zero spare_bl_zero 0 9.8f
cspare_blb_zero spare_blb_zero 0 9.8f
csbl_zero sbl_zero 0 2f
csblb_zero sblb_zero 0 2f
cwbl_zero wbl_zero 0 2f
cwblb_zero wblb_zero 0 2f

.ic v(xone.q)=0 v(xzero.qb)=0

.save v(vdd) v(fall_time) v(wde) v(wl) v(xone.q) v(xone.qb) v(xzero.q) v(xzero.qb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = 0
while step < 50
  let fall = 1.12 + 0.02 * step
  set fall = "$&fall"
  alterparam fall_ns = $fall
  reset
  tran 5p 8n 0 5p
  let index = step
  set index = "$&index"
  wrdata settle_{$index}.dat v(vdd) v(fall_time) v(wde) v(wl) v(xone.q) v(xone.qb) v(xzero.q) v(xzero.qb)
  let step = step + 1
end
.endc

.end
