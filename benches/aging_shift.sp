intwordlinesram aging shift on one kit device

* One high-Vt PMOS of the cell pull-up's size. Its threshold is taken at a
* constant current of 100 nA x W/L at |Vds| = 50 mV, before and after the
* shift is added to the instance's own delvto.
.param dvp=0
.csparam dvp_volts={dvp}

vsup vdd 0 {vdd}
vgate gate 0 {vdd}
vdrain drain 0 {vdd - 0.05}
xdevice drain gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save v(vdd) v(gate) i(vdrain)

.control
set num_threads=1
op
let top = v(vdd)
set top = "$&top"
let shift = dvp_volts
set shift = "$&shift"

* Control variables carry values across plots, vectors do not
let delvto = @m.xdevice.msky130_fd_pr__pfet_01v8_hvt[delvto]
set fresh_delvto = "$&delvto"

* fresh
dc vgate $top 0 -2m
let id = abs(i(vdrain))
let vsg = $top - v(gate)
meas dc vt find vsg when id=280n
set vt_fresh = "$&vt"

* aged
alter @m.xdevice.msky130_fd_pr__pfet_01v8_hvt[delvto] = $fresh_delvto - $shift
let delvto = @m.xdevice.msky130_fd_pr__pfet_01v8_hvt[delvto]
set aged_delvto = "$&delvto"
dc vgate $top 0 -2m
let id = abs(i(vdrain))
let vsg = $top - v(gate)
meas dc vt_aged find vsg when id=280n

let dvp_mv = 1000 * $shift
let delvto_fresh_mv = 1000 * $fresh_delvto
let delvto_aged_mv = 1000 * $aged_delvto
let vt_fresh_mv = 1000 * $vt_fresh
let vt_aged_mv = 1000 * vt_aged
let vt_shift_mv = vt_aged_mv - vt_fresh_mv
let vt_shift_error_mv = vt_shift_mv - dvp_mv
print dvp_mv delvto_fresh_mv delvto_aged_mv vt_fresh_mv vt_aged_mv vt_shift_mv vt_shift_error_mv
.endc

.end
