Word-line rise and VDD_WL per code, drawn core

* The controller's delays come from the controller run at the same corner
* (timing.inc, written by model/bench.py): dec_delay is the time from wl_en to
* the selected dec_n, as in the macro.
.include timing.inc
.include $ROOT/benches/clock.inc

vsup vdd 0 {vdd}

* Slot k starts at 20k ns and carries code k. wl_en rises 5 ns into the slot,
* dec_n falls dec_delay later for the clock's low phase, and wl_en falls a
* period and a high phase after it rose, as the controller times them.
* The clamp holds VDD_WL at 0 V between slots, as after a long idle.
vwlen wl_en_src 0 pulse(0 {vdd} 5n 100p 100p {clock_period + clock_high - 100p} 20n)
vclamp clamp_src 0 pulse({vdd} 0 2.5n 100p 100p 12.4n 20n)
vdec dec_n_src 0 pulse({vdd} 0 {5n + dec_delay} 100p 100p {clock_low - 100p} 20n)

* thermometer legs, leg i comes on with wl_en in slot i+1 and stays on
vleg0 leg0_src 0 pwl(0 0 25n 0 25.1n {vdd})
vleg1 leg1_src 0 pwl(0 0 45n 0 45.1n {vdd})
vleg2 leg2_src 0 pwl(0 0 65n 0 65.1n {vdd})
vleg3 leg3_src 0 pwl(0 0 85n 0 85.1n {vdd})
vleg4 leg4_src 0 pwl(0 0 105n 0 105.1n {vdd})
vleg5 leg5_src 0 pwl(0 0 125n 0 125.1n {vdd})
vleg6 leg6_src 0 pwl(0 0 145n 0 145.1n {vdd})

rwlen wl_en_src wl_en 300
rclamp clamp_src clamp 300
rdec dec_n_src dec_n 300
rleg0 leg0_src leg0 300
rleg1 leg1_src leg1 300
rleg2 leg2_src leg2 300
rleg3 leg3_src leg3 300
rleg4 leg4_src leg4 300
rleg5 leg5_src leg5 300
rleg6 leg6_src leg6 300

* row 0 selected, the other rows idle with dec_n high
xcore wl_en leg0 leg1 leg2 leg3 leg4 leg5 leg6 clamp dec_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl idle1 idle2 idle3 idle4 idle5 idle6 idle7 idle8 idle9 idle10 idle11 idle12 idle13 idle14 idle15 vdd_wl vdd 0 wl_core

* The selected word line carries its 16 drawn cells, holding alternating data
* with the bitlines at the precharge level, and their extracted wiring. Each
* idle one is only the wiring of a drawn row, 15.4 fF in the array's extraction.
cidle1 idle1 0 15.4f
cidle2 idle2 0 15.4f
cidle3 idle3 0 15.4f
cidle4 idle4 0 15.4f
cidle5 idle5 0 15.4f
cidle6 idle6 0 15.4f
cidle7 idle7 0 15.4f
cidle8 idle8 0 15.4f
cidle9 idle9 0 15.4f
cidle10 idle10 0 15.4f
cidle11 idle11 0 15.4f
cidle12 idle12 0 15.4f
cidle13 idle13 0 15.4f
cidle14 idle14 0 15.4f
cidle15 idle15 0 15.4f
xcell0 vdd vdd wl vdd 0 bitcell
xcell1 vdd vdd wl vdd 0 bitcell
xcell2 vdd vdd wl vdd 0 bitcell
xcell3 vdd vdd wl vdd 0 bitcell
xcell4 vdd vdd wl vdd 0 bitcell
xcell5 vdd vdd wl vdd 0 bitcell
xcell6 vdd vdd wl vdd 0 bitcell
xcell7 vdd vdd wl vdd 0 bitcell
xcell8 vdd vdd wl vdd 0 bitcell
xcell9 vdd vdd wl vdd 0 bitcell
xcell10 vdd vdd wl vdd 0 bitcell
xcell11 vdd vdd wl vdd 0 bitcell
xcell12 vdd vdd wl vdd 0 bitcell
xcell13 vdd vdd wl vdd 0 bitcell
xcell14 vdd vdd wl vdd 0 bitcell
xcell15 vdd vdd wl vdd 0 bitcell
.ic v(xcell0.q)=0 v(xcell1.q)={vdd} v(xcell2.q)=0 v(xcell3.q)={vdd}
.ic v(xcell4.q)=0 v(xcell5.q)={vdd} v(xcell6.q)=0 v(xcell7.q)={vdd}
.ic v(xcell8.q)=0 v(xcell9.q)={vdd} v(xcell10.q)=0 v(xcell11.q)={vdd}
.ic v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}

.save v(vdd) v(wl_en) v(dec_n) v(wl) v(vdd_wl)
.tran 20p 160n 0 20p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wordline.dat v(vdd) v(wl_en) v(dec_n) v(wl) v(vdd_wl)
.endc

.end
