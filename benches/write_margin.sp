intwordlinesram write margin, bitline trip voltage at every code, both write directions, aged or not

* The margin is the voltage of the written bitline at which the cell flips,
* in % of VDD, and the guard is 10% of VDD (the write_margin row). A cell
* that trips only near ground flips late in the 2.5 ns write window, and
* ground bounce or the drop across the write driver comes straight off the
* trip voltage. Section II of the reference paper (Word-Line Power Supply
* Selector for Stability Improvement of Embedded SRAMs in High Reliability
* Applications) puts the knee of the write margin at a word line about 26% of
* VDD under VDD, just past code 7.

.include $ROOT/benches/codes.inc

* schematic cell under a name of its own, as in the snm bench
.include $ROOT/build/cells/bitcell_schematic.spice

* Aging is a threshold shift dvp in V on a cell that has held 1 on bl through
* its life, applied in .control below. The kit has no aging model.
.param dvp=0

* "over" runs at codes 0 to last_code and "back" at the write code, or at
* every code swept with back_sweep=1
.param last_code=7 back_sweep=0

* The code and the direction are swept with alterparam. These sources only
* bring them and the deck's settings out into the tables and .control.
.param code=0 back=0
vcode code 0 {code}
vwcode write_code 0 {wcode}
vback back 0 {back}
vaging aging 0 {dvp}
vlast last_code 0 {last_code}
vsweep back_sweep 0 {back_sweep}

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
* "over" ramps bl with the cell holding 1 on it, "back" ramps blb with the
* cell holding 0 on bl. 1 kohm stands for the write driver's stack and the
* mux NMOS in series. The trip is read on the ramped bitline itself, so the
* resistor does not enter the figure. The ramp runs on to 0.3 V under
* ground, so a cell that a grounded bitline cannot write still gives a
* figure, a negative one.
.param ramp_ns={100 * (vdd + 0.3)}
vbl bl_src 0 pwl(0 {vdd} 1n {vdd} {1n + ramp_ns * 1n} {back ? vdd : -0.3})
rbl bl_src bl 1k
vblb blb_src 0 pwl(0 {vdd} 1n {vdd} {1n + ramp_ns * 1n} {back ? -0.3 : vdd})
rblb blb_src blb 1k

xcell bl blb wl vdd 0 bitcell_schematic

* The cell is set at the start of every ramp. A DC sweep left the state to
* the operating point, which at ff, 1.98 V and -40 C settled on the cell's
* metastable point, so the sweep is a slow transient from a set state.
.ic v(xcell.qb)={back ? vdd : 0}

.save v(vdd) v(code) v(write_code) v(back) v(aging) v(vdd_wl) v(bl) v(blb) v(xcell.q) v(xcell.qb)
.save v(last_code) v(back_sweep)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let stop = (v(vdd) + 0.3) * 100n + 2n
set stop = "$&stop"
let value = v(aging)
set shift = "$&value"
let value = v(last_code)
set last = "$&value"
let value = v(back_sweep)
set every = "$&value"
let value = v(write_code)
set written = "$&value"

* The mismatch draw of the sample holds across alterparam and reset, so all
* eight codes see the same cell. A 100 ps step moves the bitline by 1 mV.
foreach level 0 1 2 3 4 5 6 7
  foreach direction 0 1
    if ($level le $last) and (($direction eq 0) or ($every eq 1) or ($level eq $written))
      alterparam code = $level
      alterparam back = $direction
      reset

      * Aging shifts, applied again after every reset, which restores the
      * instance values. Each starts from the instance's own delvto, which
      * holds the model's terms and the sample's mismatch draw. The pull-up
      * that held 1 (xpu0) and the selector's PMOS take dvp, the pass gates
      * and pull-downs dvp/4 (an assumption), xpu1 and the driver none. The
      * targets go in the const plot, which the transient's plot still sees.
      setplot const
      let pu0 = @m.xcell.xpu0.msky130_fd_pr__pfet_01v8_hvt[delvto] - $shift
      let pg0 = @m.xcell.xpg0.msky130_fd_pr__nfet_01v8[delvto] + $shift / 4
      let pg1 = @m.xcell.xpg1.msky130_fd_pr__nfet_01v8[delvto] + $shift / 4
      let pd0 = @m.xcell.xpd0.msky130_fd_pr__nfet_01v8[delvto] + $shift / 4
      let pd1 = @m.xcell.xpd1.msky130_fd_pr__nfet_01v8[delvto] + $shift / 4
      let p1 = @m.xselector.xp1.msky130_fd_pr__pfet_01v8[delvto] - $shift
      let p2 = @m.xselector.xp2.msky130_fd_pr__pfet_01v8_hvt[delvto] - $shift
      alter @m.xcell.xpu0.msky130_fd_pr__pfet_01v8_hvt[delvto] = pu0
      alter @m.xcell.xpg0.msky130_fd_pr__nfet_01v8[delvto] = pg0
      alter @m.xcell.xpg1.msky130_fd_pr__nfet_01v8[delvto] = pg1
      alter @m.xcell.xpd0.msky130_fd_pr__nfet_01v8[delvto] = pd0
      alter @m.xcell.xpd1.msky130_fd_pr__nfet_01v8[delvto] = pd1
      alter @m.xselector.xp1.msky130_fd_pr__pfet_01v8[delvto] = p1
      alter @m.xselector.xp2.msky130_fd_pr__pfet_01v8_hvt[delvto] = p2

      tran 100p $stop

      * The shifts are read back after the run. A table is written only
      * where every one held, so a lost shift fails the post on a missing
      * table.
      let miss = abs(@m.xcell.xpu0.msky130_fd_pr__pfet_01v8_hvt[delvto] - pu0)
      let miss = miss + abs(@m.xcell.xpg0.msky130_fd_pr__nfet_01v8[delvto] - pg0)
      let miss = miss + abs(@m.xcell.xpg1.msky130_fd_pr__nfet_01v8[delvto] - pg1)
      let miss = miss + abs(@m.xcell.xpd0.msky130_fd_pr__nfet_01v8[delvto] - pd0)
      let miss = miss + abs(@m.xcell.xpd1.msky130_fd_pr__nfet_01v8[delvto] - pd1)
      let miss = miss + abs(@m.xselector.xp1.msky130_fd_pr__pfet_01v8[delvto] - p1)
      let miss = miss + abs(@m.xselector.xp2.msky130_fd_pr__pfet_01v8_hvt[delvto] - p2)
      let pu1 = @m.xcell.xpu1.msky130_fd_pr__pfet_01v8_hvt[delvto]
      echo "code $level back $direction dvp $shift: delvto xpu0 $&pu0 xpu1 $&pu1 xpg0 $&pg0 xp1 $&p1, read back off by $&miss"
      if miss lt 1e-9
        if $direction eq 0
          wrdata write_margin_code{$level}.dat v(vdd) v(code) v(write_code) v(back) v(aging) v(vdd_wl) v(bl) v(blb) v(xcell.q) v(xcell.qb)
        else
          wrdata write_back_code{$level}.dat v(vdd) v(code) v(write_code) v(back) v(aging) v(vdd_wl) v(bl) v(blb) v(xcell.q) v(xcell.qb)
        end
      else
        echo "aging shift lost at code $level back $direction, no table written"
      end
    end
  end
end
.endc

.end
