intwordlinesram VDD_WL per code, drawn core against its schematic

* The schematic copy and the row's cells are the bench's own, so the core's
* configuration can hold the drawn core alone to its rows.
.include $ROOT/cells/wl_selector.spice
.include $ROOT/cells/wl_driver.spice
.include $ROOT/build/cells/bitcell_schematic.spice

vsup vdd 0 {vdd}

* Controls, 100 ps edges, each copy through its own 300 ohm. Slot k starts at
* 20k ns and carries code k, with its clock edge 5 ns into the slot. The clamp
* is on from 15 ns to 22.5 ns, so every code starts from 0 V as after a long idle.
vwlen wl_en_src 0 pulse(0 {vdd} 5n 100p 100p 7.4n 20n)
vclamp clamp_src 0 pulse({vdd} 0 2.5n 100p 100p 12.4n 20n)
vdec dec_n_src 0 pulse({vdd} 0 7.5n 100p 100p 2.4n 20n)

* thermometer legs, leg i comes on at t0 of slot i+1 and stays on
vleg0 leg0_src 0 pwl(0 0 25n 0 25.1n {vdd})
vleg1 leg1_src 0 pwl(0 0 45n 0 45.1n {vdd})
vleg2 leg2_src 0 pwl(0 0 65n 0 65.1n {vdd})
vleg3 leg3_src 0 pwl(0 0 85n 0 85.1n {vdd})
vleg4 leg4_src 0 pwl(0 0 105n 0 105.1n {vdd})
vleg5 leg5_src 0 pwl(0 0 125n 0 125.1n {vdd})
vleg6 leg6_src 0 pwl(0 0 145n 0 145.1n {vdd})

* source resistance, drawn core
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

* source resistance, schematic copy
rwlen_s wl_en_src wl_en_s 300
rclamp_s clamp_src clamp_s 300
rdec_s dec_n_src dec_n_s 300
rleg0_s leg0_src leg0_s 300
rleg1_s leg1_src leg1_s 300
rleg2_s leg2_src leg2_s 300
rleg3_s leg3_src leg3_s 300
rleg4_s leg4_src leg4_s 300
rleg5_s leg5_src leg5_s 300
rleg6_s leg6_src leg6_s 300

* drawn core, row 0 selected, the other rows idle with dec_n high
xcore wl_en leg0 leg1 leg2 leg3 leg4 leg5 leg6 clamp dec_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl idle1 idle2 idle3 idle4 idle5 idle6 idle7 idle8 idle9 idle10 idle11 idle12 idle13 idle14 idle15 vdd_wl vdd 0 wl_core

* schematic copy, with the strap estimate that the schematic was designed with:
* about 60 um of metal at 0.2 fF/um plus the drivers' n-wells at about 1 fF each
xselector_s wl_en_s leg0_s leg1_s leg2_s leg3_s leg4_s leg5_s leg6_s clamp_s vdd_wl_s vdd 0 wl_selector
cvddwl_s vdd_wl_s 0 28f
xdriver_s dec_n_s wl_s vdd_wl_s 0 wl_driver
xidle1_s vdd idle1_s vdd_wl_s 0 wl_driver
xidle2_s vdd idle2_s vdd_wl_s 0 wl_driver
xidle3_s vdd idle3_s vdd_wl_s 0 wl_driver
xidle4_s vdd idle4_s vdd_wl_s 0 wl_driver
xidle5_s vdd idle5_s vdd_wl_s 0 wl_driver
xidle6_s vdd idle6_s vdd_wl_s 0 wl_driver
xidle7_s vdd idle7_s vdd_wl_s 0 wl_driver
xidle8_s vdd idle8_s vdd_wl_s 0 wl_driver
xidle9_s vdd idle9_s vdd_wl_s 0 wl_driver
xidle10_s vdd idle10_s vdd_wl_s 0 wl_driver
xidle11_s vdd idle11_s vdd_wl_s 0 wl_driver
xidle12_s vdd idle12_s vdd_wl_s 0 wl_driver
xidle13_s vdd idle13_s vdd_wl_s 0 wl_driver
xidle14_s vdd idle14_s vdd_wl_s 0 wl_driver
xidle15_s vdd idle15_s vdd_wl_s 0 wl_driver

* word lines of the drawn core, each with the wiring of a drawn row (15.4 fF in
* the array's extraction), the selected one with its 16 schematic cells holding
* alternating data, bitlines at the precharge level
cwl wl 0 15.4f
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
xcell0 vdd vdd wl vdd 0 bitcell_schematic
xcell1 vdd vdd wl vdd 0 bitcell_schematic
xcell2 vdd vdd wl vdd 0 bitcell_schematic
xcell3 vdd vdd wl vdd 0 bitcell_schematic
xcell4 vdd vdd wl vdd 0 bitcell_schematic
xcell5 vdd vdd wl vdd 0 bitcell_schematic
xcell6 vdd vdd wl vdd 0 bitcell_schematic
xcell7 vdd vdd wl vdd 0 bitcell_schematic
xcell8 vdd vdd wl vdd 0 bitcell_schematic
xcell9 vdd vdd wl vdd 0 bitcell_schematic
xcell10 vdd vdd wl vdd 0 bitcell_schematic
xcell11 vdd vdd wl vdd 0 bitcell_schematic
xcell12 vdd vdd wl vdd 0 bitcell_schematic
xcell13 vdd vdd wl vdd 0 bitcell_schematic
xcell14 vdd vdd wl vdd 0 bitcell_schematic
xcell15 vdd vdd wl vdd 0 bitcell_schematic
.ic v(xcell0.q)=0 v(xcell1.q)={vdd} v(xcell2.q)=0 v(xcell3.q)={vdd}
.ic v(xcell4.q)=0 v(xcell5.q)={vdd} v(xcell6.q)=0 v(xcell7.q)={vdd}
.ic v(xcell8.q)=0 v(xcell9.q)={vdd} v(xcell10.q)=0 v(xcell11.q)={vdd}
.ic v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}

* word lines of the schematic copy, loaded as those of the drawn core
cwl_s wl_s 0 15.4f
cidle1_s idle1_s 0 15.4f
cidle2_s idle2_s 0 15.4f
cidle3_s idle3_s 0 15.4f
cidle4_s idle4_s 0 15.4f
cidle5_s idle5_s 0 15.4f
cidle6_s idle6_s 0 15.4f
cidle7_s idle7_s 0 15.4f
cidle8_s idle8_s 0 15.4f
cidle9_s idle9_s 0 15.4f
cidle10_s idle10_s 0 15.4f
cidle11_s idle11_s 0 15.4f
cidle12_s idle12_s 0 15.4f
cidle13_s idle13_s 0 15.4f
cidle14_s idle14_s 0 15.4f
cidle15_s idle15_s 0 15.4f
xcell0_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell1_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell2_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell3_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell4_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell5_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell6_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell7_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell8_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell9_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell10_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell11_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell12_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell13_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell14_s vdd vdd wl_s vdd 0 bitcell_schematic
xcell15_s vdd vdd wl_s vdd 0 bitcell_schematic
.ic v(xcell0_s.q)=0 v(xcell1_s.q)={vdd} v(xcell2_s.q)=0 v(xcell3_s.q)={vdd}
.ic v(xcell4_s.q)=0 v(xcell5_s.q)={vdd} v(xcell6_s.q)=0 v(xcell7_s.q)={vdd}
.ic v(xcell8_s.q)=0 v(xcell9_s.q)={vdd} v(xcell10_s.q)=0 v(xcell11_s.q)={vdd}
.ic v(xcell12_s.q)=0 v(xcell13_s.q)={vdd} v(xcell14_s.q)=0 v(xcell15_s.q)={vdd}

.save v(vdd) v(wl_en) v(dec_n) v(wl) v(vdd_wl) v(wl_s) v(vdd_wl_s)

.control
set num_threads=1
tran 10p 160n
set wr_singlescale
set wr_vecnames
wrdata selector.dat v(vdd) v(wl_en) v(dec_n) v(wl) v(vdd_wl) v(wl_s) v(vdd_wl_s)
.endc

.end
