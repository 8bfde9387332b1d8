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

* Written bitline ramped down from VDD at 10 mV/ns, the other held at VDD.
* 1 kohm stands for the write driver's stack and the mux NMOS in series. The
* trip is read on bl itself, so the resistor does not enter the figure. The
* ramp runs on to 0.3 V under ground, so a cell that a grounded bitline
* cannot write still gives a figure, a negative one.
.param ramp_ns={100 * (vdd + 0.3)}
vbl bl_src 0 pwl(0 {vdd} 1n {vdd} {1n + ramp_ns * 1n} -0.3)
rbl bl_src bl 1k
vblb blb_src 0 {vdd}
rblb blb_src blb 1k

xcell bl blb wl vdd 0 bitcell

* The cell holds 1 on bl at the start of every ramp. A DC sweep left the
* state to the operating point, which at ff, 1.98 V and -40 C settled on the
* cell's metastable point, so the sweep is a slow transient from a set state.
.ic v(xcell.qb)=0

.save v(vdd) v(code) v(write_code) v(vdd_wl) v(bl) v(xcell.q) v(xcell.qb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let stop = (v(vdd) + 0.3) * 100n + 2n
set stop = "$&stop"

* The mismatch draw of the sample holds across alterparam and reset, so all
* eight codes see the same cell. A 100 ps step moves the bitline by 1 mV.
foreach level 0 1 2 3 4 5 6 7
  alterparam code = $level
  reset
  tran 100p $stop
  wrdata write_margin_code{$level}.dat v(vdd) v(code) v(write_code) v(vdd_wl) v(bl) v(xcell.q) v(xcell.qb)
end
.endc

.end
