intwordlinesram write margin, bitline trip voltage at every code

* The margin is the voltage of the written bitline at which the cell flips,
* in % of VDD, and the guard is 10% of VDD (the write_margin row). A cell
* that trips only near ground flips late in the 2.5 ns write window, and
* ground bounce or the drop across the write driver comes straight off the
* trip voltage. Section II of the reference paper (Word-Line Power Supply
* Selector for Stability Improvement of Embedded SRAMs in High Reliability
* Applications) puts the knee of the write margin at a word line about 26% of
* VDD under VDD, just past code 7.

.include $ROOT/benches/codes.inc

* The code is swept with alterparam. vcode and vwcode only bring the code
* under test and the write code out into the tables.
.param code=0
vcode code 0 {code}
vwcode write_code 0 {wcode}

vsup vdd 0 {vdd}

* selector held on at the code, driver input low
ven en 0 {vdd}
vleg0 leg0 0 {code > 0 ? vdd : 0}
vleg1 leg1 0 {code > 1 ? vdd : 0}
vleg2 leg2 0 {code > 2 ? vdd : 0}
vleg3 leg3 0 {code > 3 ? vdd : 0}
vleg4 leg4 0 {code > 4 ? vdd : 0}
vleg5 leg5 0 {code > 5 ? vdd : 0}
vleg6 leg6 0 {code > 6 ? vdd : 0}
xselector en leg0 leg1 leg2 leg3 leg4 leg5 leg6 0 vdd_wl vdd 0 wl_selector
xdriver 0 wl vdd_wl 0 wl_driver

* Written bitline swept down from VDD, the other held at VDD. 1 kohm stands
* for the write driver's stack and the mux NMOS in series. The trip is read
* on bl itself, so the resistor does not enter the figure.
vbl bl_src 0 {vdd}
rbl bl_src bl 1k
vblb blb_src 0 {vdd}
rblb blb_src blb 1k

xcell bl blb wl vdd 0 bitcell

* cell holds 1 on bl at the start of every sweep
.nodeset v(xcell.qb)=0

.save v(vdd) v(code) v(write_code) v(vdd_wl) v(bl) v(xcell.q) v(xcell.qb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(vdd)
set top = "$&top"

* The mismatch draw of the sample holds across alterparam and reset, so all
* eight codes see the same cell. A 20 mV sweep finds the flip and a 1 mV
* sweep from just above it is kept, which costs a tenth of a whole 1 mV
* sweep. The coarse sweep runs on to 0.3 V under ground, so a cell that a
* grounded bitline cannot write still gives a figure, a negative one.
foreach level 0 1 2 3 4 5 6 7
  alterparam code = $level
  reset
  dc vbl $top -0.3 -20m
  let held = mean(v(xcell.q) gt v(xcell.qb)) * length(v(xcell.q))
  let start = $top - 0.02 * (held - 1) + 0.01
  let stop = start - 0.04
  set start = "$&start"
  set stop = "$&stop"
  dc vbl $start $stop -1m
  wrdata write_margin_code{$level}.dat v(vdd) v(code) v(write_code) v(vdd_wl) v(bl) v(xcell.q) v(xcell.qb)
end
.endc

.end
