* VDD_WL selector, a resistor-ratioed divider
.subckt wl_selector wl_en leg0 leg1 leg2 leg3 leg4 leg5 leg6 clamp vdd_wl vdd vss

* enable inverter, drives the 60 um gate of P2
xenp en_n wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xenn en_n wl_en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Top branch, 3.33 kohm at tt. P1 and P2 together are about 140 ohm at ss and
* -40 C, under 5% of the resistor, so the poly sets the ratio. P1 is held on.
xp2 top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xp1 mid vss top vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 3.22 kohm, wide for matching and a small head share
xrtop mid vdd_wl vss sky130_fd_pr__res_high_po w=1.41 l=12.79

* Legs N2 to N8. Leg i has conductance (1/f(i+1) - 1/f(i)) / 3.33 kohm, with
* f(k) = 1 - k/28 of VDD at code k, which gives steps of 3.57% and 75% at
* code 7. The resistors run from 89.9 to 55.0 kohm and each 1 um switch is
* about 1% of its leg.
xr0 vdd_wl leg0_r vss sky130_fd_pr__res_high_po w=0.35 l=88.64
xn2 leg0_r leg0 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 vdd_wl leg1_r vss sky130_fd_pr__res_high_po w=0.35 l=82.18
xn3 leg1_r leg1 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 vdd_wl leg2_r vss sky130_fd_pr__res_high_po w=0.35 l=75.96
xn4 leg2_r leg2 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 vdd_wl leg3_r vss sky130_fd_pr__res_high_po w=0.35 l=69.97
xn5 leg3_r leg3 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 vdd_wl leg4_r vss sky130_fd_pr__res_high_po w=0.35 l=64.23
xn6 leg4_r leg4 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5 vdd_wl leg5_r vss sky130_fd_pr__res_high_po w=0.35 l=58.73
xn7 leg5_r leg5 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr6 vdd_wl leg6_r vss sky130_fd_pr__res_high_po w=0.35 l=53.46
xn8 leg6_r leg6 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* foot enable N1, 2% of the 10 kohm bottom branch at code 7
xn1 foot wl_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamp, empties VDD_WL in under a nanosecond
xclamp vdd_wl clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wl_selector
