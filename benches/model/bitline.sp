Sense-line split slope per volt of word-line overdrive, one bit slice

* One data bit of the column: both bitline pairs with their 16 cells and one
* column slice, its mux on half 1 as for address 21. Row 10 is read, and its
* cell in column 1 holds 0, so sbl falls. The word line rises at 3 ns with a
* 200 ps edge to a share of VDD, which alterparam sweeps over the codes' range.
.param share=1.0

vvdd vdd 0 {vdd}
vpre pre_n_src 0 pwl(0 0 2n 0 2.1n {vdd})
rpre pre_n_src pre_n 200
vrsel0 rsel_n0_src 0 {vdd}
rrsel0 rsel_n0_src rsel_n0 200
vrsel1 rsel_n1_src 0 0
rrsel1 rsel_n1_src rsel_n1 200
vwl wl_src 0 pwl(0 0 3n 0 3.2n {share*vdd})
rwl wl_src wl 100

* the column slice, write driver off and sense amplifier waiting
xslice bl0 blb0 bl1 blb1 pre_n rsel_n0 rsel_n1 0 0 0 0 0 dout vdd 0 column_slice

* word-line wiring of a drawn row, from the array's extraction
cwl wl 0 15.4f

* cells, row 10 on wl, the other rows off and holding alternating data
xr0c0 bl0 blb0 0 vdd 0 bitcell
xr1c0 bl0 blb0 0 vdd 0 bitcell
xr2c0 bl0 blb0 0 vdd 0 bitcell
xr3c0 bl0 blb0 0 vdd 0 bitcell
xr4c0 bl0 blb0 0 vdd 0 bitcell
xr5c0 bl0 blb0 0 vdd 0 bitcell
xr6c0 bl0 blb0 0 vdd 0 bitcell
xr7c0 bl0 blb0 0 vdd 0 bitcell
xr8c0 bl0 blb0 0 vdd 0 bitcell
xr9c0 bl0 blb0 0 vdd 0 bitcell
xr10c0 bl0 blb0 wl vdd 0 bitcell
xr11c0 bl0 blb0 0 vdd 0 bitcell
xr12c0 bl0 blb0 0 vdd 0 bitcell
xr13c0 bl0 blb0 0 vdd 0 bitcell
xr14c0 bl0 blb0 0 vdd 0 bitcell
xr15c0 bl0 blb0 0 vdd 0 bitcell
xr0c1 bl1 blb1 0 vdd 0 bitcell
xr1c1 bl1 blb1 0 vdd 0 bitcell
xr2c1 bl1 blb1 0 vdd 0 bitcell
xr3c1 bl1 blb1 0 vdd 0 bitcell
xr4c1 bl1 blb1 0 vdd 0 bitcell
xr5c1 bl1 blb1 0 vdd 0 bitcell
xr6c1 bl1 blb1 0 vdd 0 bitcell
xr7c1 bl1 blb1 0 vdd 0 bitcell
xr8c1 bl1 blb1 0 vdd 0 bitcell
xr9c1 bl1 blb1 0 vdd 0 bitcell
xr10c1 bl1 blb1 wl vdd 0 bitcell
xr11c1 bl1 blb1 0 vdd 0 bitcell
xr12c1 bl1 blb1 0 vdd 0 bitcell
xr13c1 bl1 blb1 0 vdd 0 bitcell
xr14c1 bl1 blb1 0 vdd 0 bitcell
xr15c1 bl1 blb1 0 vdd 0 bitcell

.ic v(xr0c0.q)=0 v(xr1c0.qb)=0 v(xr2c0.q)=0 v(xr3c0.qb)=0
.ic v(xr4c0.q)=0 v(xr5c0.qb)=0 v(xr6c0.q)=0 v(xr7c0.qb)=0
.ic v(xr8c0.q)=0 v(xr9c0.qb)=0 v(xr10c0.q)=0 v(xr11c0.qb)=0
.ic v(xr12c0.q)=0 v(xr13c0.qb)=0 v(xr14c0.q)=0 v(xr15c0.qb)=0
.ic v(xr0c1.qb)=0 v(xr1c1.q)=0 v(xr2c1.qb)=0 v(xr3c1.q)=0
.ic v(xr4c1.qb)=0 v(xr5c1.q)=0 v(xr6c1.qb)=0 v(xr7c1.q)=0
.ic v(xr8c1.qb)=0 v(xr9c1.q)=0 v(xr10c1.q)=0 v(xr11c1.q)=0
.ic v(xr12c1.qb)=0 v(xr13c1.q)=0 v(xr14c1.qb)=0 v(xr15c1.q)=0

.save v(vdd) v(wl) v(xslice.sbl) v(xslice.sblb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0.7 1.0
  alterparam share = $level
  reset
  tran 10p 8n 0 10p
  let sbl = v(xslice.sbl)
  let sblb = v(xslice.sblb)
  wrdata bitline_{$level}.dat v(vdd) v(wl) sbl sblb
end
.endc

.end
