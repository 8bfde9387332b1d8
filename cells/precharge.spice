* bitline precharge and equalise
.subckt precharge bl blb pre_n vdd

* pull-ups, restore a written bitline to 90% in 0.4 ns at ss, -40 C
xpu0 bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu1 blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equaliser, only removes the last few mV between the pair
xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends precharge
