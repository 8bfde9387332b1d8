intwordlinesram VDD_WL selector, codes 0 to 7 in the access sequence

vsup vdd 0 {vdd}

* Controls, 100 ps edges through 300 ohm. Slot k starts at 20k ns and carries
* code k, with its clock edge 5 ns into the slot. The clamp is on from 15 ns
* to 22.5 ns, so every code starts from 0 V as after a long idle.
vwlen wl_en_src 0 pulse(0 {vdd} 5n 100p 100p 7.4n 20n)
rwlen wl_en_src wl_en 300
vclamp clamp_src 0 pulse({vdd} 0 2.5n 100p 100p 12.4n 20n)
rclamp clamp_src clamp 300
vdec dec_n_src 0 pulse({vdd} 0 7.5n 100p 100p 2.4n 20n)
rdec dec_n_src dec_n 300

* thermometer legs, leg i comes on at t0 of slot i+1 and stays on
vleg0 leg0_src 0 pwl(0 0 25n 0 25.1n {vdd})
vleg1 leg1_src 0 pwl(0 0 45n 0 45.1n {vdd})
vleg2 leg2_src 0 pwl(0 0 65n 0 65.1n {vdd})
vleg3 leg3_src 0 pwl(0 0 85n 0 85.1n {vdd})
vleg4 leg4_src 0 pwl(0 0 105n 0 105.1n {vdd})
vleg5 leg5_src 0 pwl(0 0 125n 0 125.1n {vdd})
vleg6 leg6_src 0 pwl(0 0 145n 0 145.1n {vdd})
rleg0 leg0_src leg0 300
rleg1 leg1_src leg1 300
rleg2 leg2_src leg2 300
rleg3 leg3_src leg3 300
rleg4 leg4_src leg4 300
rleg5 leg5_src leg5 300
rleg6 leg6_src leg6 300

xselector wl_en leg0 leg1 leg2 leg3 leg4 leg5 leg6 clamp vdd_wl vdd 0 wl_selector

* VDD_WL wire along 16 driver rows and the selector, about 60 um of metal at
* 0.2 fF/um, plus the drivers' n-wells at about 1 fF each
cvddwl vdd_wl 0 28f

* selected row
xdriver dec_n wl vdd_wl 0 wl_driver

* word-line wire, about 45 um across 16 cells at 0.2 fF/um
cwl wl 0 9f

* 16 cells with alternating data, bitlines held at the precharge level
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

* idle rows, dec_n high, each with its own word-line wire
xidle1 vdd idle1 vdd_wl 0 wl_driver
xidle2 vdd idle2 vdd_wl 0 wl_driver
xidle3 vdd idle3 vdd_wl 0 wl_driver
xidle4 vdd idle4 vdd_wl 0 wl_driver
xidle5 vdd idle5 vdd_wl 0 wl_driver
xidle6 vdd idle6 vdd_wl 0 wl_driver
xidle7 vdd idle7 vdd_wl 0 wl_driver
xidle8 vdd idle8 vdd_wl 0 wl_driver
xidle9 vdd idle9 vdd_wl 0 wl_driver
xidle10 vdd idle10 vdd_wl 0 wl_driver
xidle11 vdd idle11 vdd_wl 0 wl_driver
xidle12 vdd idle12 vdd_wl 0 wl_driver
xidle13 vdd idle13 vdd_wl 0 wl_driver
xidle14 vdd idle14 vdd_wl 0 wl_driver
xidle15 vdd idle15 vdd_wl 0 wl_driver
cidle1 idle1 0 9f
cidle2 idle2 0 9f
cidle3 idle3 0 9f
cidle4 idle4 0 9f
cidle5 idle5 0 9f
cidle6 idle6 0 9f
cidle7 idle7 0 9f
cidle8 idle8 0 9f
cidle9 idle9 0 9f
cidle10 idle10 0 9f
cidle11 idle11 0 9f
cidle12 idle12 0 9f
cidle13 idle13 0 9f
cidle14 idle14 0 9f
cidle15 idle15 0 9f

.save v(vdd) v(wl_en) v(dec_n) v(wl) v(vdd_wl)

.control
set num_threads=1
tran 10p 160n
set wr_singlescale
set wr_vecnames
wrdata selector.dat v(vdd) v(wl_en) v(dec_n) v(wl) v(vdd_wl)
.endc

.end
