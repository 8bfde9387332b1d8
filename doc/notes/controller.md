# Controller

The controller is rtl/controller.sv. `make controller` takes it through the OpenROAD flow (see below) and writes the routed block, with each net's wiring capacitance, as build/controller.spice for the macro netlists. Every macro bench simulates its kit cells as extracted from the kit's own layouts (see the last section). At each rising edge first_cycle records whether an access is taken, and precharge_off, a latch that is open while the clock is low, takes first_cycle over at the next falling edge. These two, the load gate and the sleep gate are the only cells that see every clock edge. The load gate opens at the accepting edge for the row, code, write_access and half_q flops, the data gate behind it opens for the data flops at an accepting write, and the sleep gate opens for the power-down flops while pd, asleep or waking is high.

## Flops

| flop | bits | clock | notes |
|---|---|---|---|
| first_cycle | 1 | clk | high from the accepting edge to the next rising edge |
| precharge_off | 1 | clk low (dlrtn latch) | high from F0 to F1 |
| asleep, waking | 2 | sleep_clock (dlclkp_1 on clk, enable pd, asleep or waking) | asleep drives dec_sleep and clamp, waking keeps ready low for one edge after wake |
| row | 4 | load_clock (dlclkp_4 on clk, enable accept) | |
| code, write_access, half_q | 5 | load_clock | cleared while asleep; the code is wcode for a write and rcode for a read, in dfrbp flops for their inverted outputs |
| dq | 8 | data_clock (dlclkp_1 on load_clock, enable we) | hold the last written word |

The outputs are single gates on these flops: wl_en is first_cycle or precharge_off, each rsel_n is wl_en for the half that is not addressed (so both are low while precharge is on), wle is first_cycle and precharge_off, wde is wle with write_access, sae is precharge_off without first_cycle or write_access, each wsel is write_access for its half, each leg is decoded from the code (leg[i] is code > i), and ready is low while any of first_cycle, precharge_off, asleep or waking is high. Each output but sae is decoded in its own driver cell, and ready in a NOR4 of its own. At the accepting edge first_cycle, the code, write_access and half_q change together, so the legs, wsel and rsel_n can glitch there, while precharge is still on and wde is low. At the other edges only one input of each changes. At a rising edge precharge_off is never high without first_cycle, which is why acceptance looks at the rising-edge flops only.

## Measured at tt and ss

These figures come from scratch ngspice decks that are not in the repository, run on the Yosys netlist without a clock tree or wiring, before the rsel_n change and the duty-cycle changes described below. The netlist was simulated in ngspice with the kit cell netlists, loads of 100 fF on pre_n, 80 fF on sae, 50 fF on dec_sleep, 40 fF on each rsel_n and wsel, 30 fF on wde, 20 fF on wl_en, 15 fF on wle, 10 fF on row, dq, ready and clamp and 5 fF on each leg. Inputs came through 200 ohm with 0.1 ns edges. The codes were rcode 7 and wcode 0, and a read at 10 ns, a write at 30 ns and alternating accesses every 20 ns up to 110 ns were followed by power-down at 170 ns. Delays are from the 50% point of the clk edge to the 50% point of the output.

| event | edge | tt, 1.80 V, 25 C | ss, 1.62 V, -40 C |
|---|---|---|---|
| ready falls | R0 | 0.44 ns | 0.72 ns |
| wl_en rises | R0 | 0.48 ns | 0.81 ns |
| leg rises (read) or falls (write) | R0 | 0.48 ns | 0.79 to 0.81 ns |
| rsel_n or wsel changes | R0 | 0.60 to 0.71 ns | 0.99 to 1.22 ns |
| row, dq change | R0 | 0.52 ns | 0.86 ns |
| wle rises | F0 | 0.56 ns | 0.95 ns |
| pre_n rises | F0 | 0.64 ns | 1.09 ns |
| wde rises | F0 | 0.60 ns | 1.01 ns |
| wle falls | R1 | 0.49 ns | 0.79 ns |
| wde falls | R1 | 0.54 ns | 0.86 ns |
| sae rises | R1 | 0.67 ns | 1.15 ns |
| pre_n falls | F1 | 0.54 ns | 0.86 ns |
| sae falls | F1 | 0.57 ns | 0.93 ns |
| wl_en falls | F1 | 0.60 ns | 1.02 ns |
| ready rises | F1 | 0.63 ns | 1.09 ns |
| clamp, dec_sleep rise | power-down edge | 0.41, 0.48 ns | 0.68, 0.78 ns |
| leg falls, rsel_n rises | power-down edge | 0.62, 0.82 ns | 0.95, 1.29 ns |

| figure | tt | ss |
|---|---|---|
| supply power, one access per 20 ns, 30 to 110 ns | 138 uW | 107 uW |
| supply power, clock running with no access | 15.0 uW | 11.7 uW |
| supply current in power-down with the clock stopped, 20 ns average | 14 nA | 11 nA |
| CPU time of the 200 ns transient at a 10 ps print step | 220 s | 236 s |

Neither gated clock showed a runt pulse, and neither did wl_en, pre_n, wle, sae, wde, ready, clamp or leg0. wle, wde and sae stayed below 0.1 mV wherever they must be low. About 40 uW of the active power at tt goes into the load capacitors above (measured on the first cut, which had the same loads). The netlist has 68 cells and 1,315 MOSFETs, which adds roughly a third to a whole-macro transient.

## Design failures and fixes

**Acceptance waited for the falling-edge flop.** In the first cut, ready and the acceptance decision were one NOR4 of all four state flops. It drove eight gates and rose 1.03 ns after F1 at tt. The load gate enable followed it, so about half of the 2.5 ns low phase was gone at tt. That version was never run at ss. Acceptance now uses first_cycle, asleep and waking only, and ready rises 0.63 ns after F1 at tt and 1.09 ns at ss.

**Hold race at the load gate.** The gated clock reaches the access flops 0.2 to 0.5 ns after clk, depending on corner and gate size, which is about the clock-to-output delay of first_cycle and asleep. The first cut cleared the legs and column selects through D at the power-down edge, and D depended on those two flops (an earlier version also used accept), so D could change before the gated edge. No run showed a wrong value, because none had the legs high at power-down. The legs, column selects and write_access are now cleared by their asynchronous reset while asleep, and every D of the access flops comes from an input pin.

**Power over budget.** The first cut drew 159 uW at tt against 150 uW. Powering each group of cells from its own source showed 52 uW in the output buffers (40 uW of it into the loads), 51 uW in the gated flops, 28 uW in the logic, 15 uW in the two clock gates and 13 uW in the three free flops. Three changes brought it to 138 uW. Hold muxes on row and dq were removed, because their select toggled twice per access on twelve muxes. The legs and column selects no longer take accept into D. The pre_n driver went from buf_8 to buf_4, because its edges are not on a critical path.

**Sense lines left floating.** The first cut raised both rsel_n for writes and the unaddressed one for reads, and held them until the next access. The sense lines are precharged only through the read mux (see the column notes), so they floated between accesses and during power-down. rsel_n is now decoded from wl_en and the latched addr[0]: both are low whenever precharge is on, and only the half that is not addressed is cut off from R0 to F1. Every whole-macro bench in the README's results runs on this netlist.

## Through the OpenROAD flow

flow/run.sh takes the RTL through the stock flow for sky130hd on a 60 by 60 um die and then times the routed block with OpenSTA and the flow's SPEF at four of the kit's hd libraries, one session each, with the 5% derate of the SDC. The datasheet allows a clock of 45 to 55% high, so every library is timed at both ends of that range, and the flow's figures are the worst over all eight sessions.

The flow itself cannot time two waveforms at once. It sees a 50% clock with 0.25 ns of extra setup uncertainty between opposite edges only (rising to falling and falling to rising), which is exactly what either end of the range takes from a half-period path. timing.tcl then sets CLOCK_HIGH_NS, and the SDC creates the clock with that waveform and drops the extra uncertainty. No path is set false for the duty cycle.

The figures below come from the flow bench of the CI run of c6e1b8d (pinned to two cores, 2026-12-26), from the routed block with its extracted wiring.

| library | setup, 45% high | setup, 55% high | hold, either end |
|---|---|---|---|
| ss_n40C_1v60 | 0.028 ns | 0.101 ns | 0.667 ns |
| ss_100C_1v60 | 0.124 ns | 0.357 ns | 0.709 ns |
| ff_n40C_1v95 | 1.556 ns | 1.608 ns | 0.264 ns |
| ff_100C_1v95 | 1.544 ns | 1.613 ns | 0.278 ns |

The worst setup paths at 45% high run from half_q to rsel_n[1] and from the data flops to dq, and at 55% high from the precharge_off latch to sae, ready and pre_n. No tree is built (flow/no_tree.tcl), so the data flops, behind two gates, see their clock 1.04 ns after clk at ss_n40C_1v60 and 0.37 ns at ff_n40C_1v95. The block has 57 cells on its 3600 um² die (the CORE cells that flow/layout.tcl counts, without taps and fill), 903 um² of them.

The block of the commit that put the controller back on its power line gave, on 2026-12-25:

| library | setup, 45% high | setup, 55% high | hold, either end |
|---|---|---|---|
| ss_n40C_1v60 | 0.182 ns | 0.131 ns | 1.210 ns |
| ss_100C_1v60 | 0.301 ns | 0.319 ns | 1.139 ns |
| ff_n40C_1v95 | 1.598 ns | 1.569 ns | 0.389 ns |
| ff_100C_1v95 | 1.573 ns | 1.573 ns | 0.404 ns |

The block of 8b39308, with the flow's tree under the load gate and its delay-cell port buffers, gave:

| library | setup, 45% high | setup, 55% high | hold, either end |
|---|---|---|---|
| ss_n40C_1v60 | 0.128 ns | 0.217 ns | 1.056 ns |
| ss_100C_1v60 | 0.266 ns | 0.492 ns | 1.002 ns |
| ff_n40C_1v95 | 1.578 ns | 1.623 ns | 0.342 ns |
| ff_100C_1v95 | 1.544 ns | 1.631 ns | 0.359 ns |

Before the duty-cycle work, at a 50% clock, the slack was:

| library | setup slack | hold slack |
|---|---|---|
| ss_n40C_1v60 | 0.089 ns | 0.907 ns |
| ss_100C_1v60 | 0.179 ns | 0.954 ns |
| ff_n40C_1v95 | 1.729 ns | 0.317 ns |
| ff_100C_1v95 | 1.696 ns | 0.324 ns |

**Slow library outside the supply range.** The only ss library inside 1.62 to 1.98 V is ss_n40C_1v76, which is optimistic for a 1.62 V supply. The slow pair is taken at 1.60 V, just below the range, and the fast pair at 1.95 V, because the kit has no library at 1.98 V. The hd libraries stop at 100 C, so 125 C is covered by the transistor benches only. An or2_1 into 10 fF gave 0.60 ns in ss_n40C_1v60 and 0.41 ns in a scratch deck of the kit's ss SPICE models at the same supply and temperature, so much of the thin setup margin at the slow library is the library's.

**No room for a periphery budget.** A first SDC gave the outputs 1.0 ns of budget for the periphery and failed setup by about 1.5 ns, because clock-to-output reaches about 2.4 ns at ss_n40C_1v60. Every output is now checked against the next clock edge of either polarity, with no further budget. The periphery's own delays are timed by the transistor benches, which run the controller's netlist.

**A half-period path that cannot happen.** write_access loads at an accepting edge, where precharge_off and sae are low, and sae can first rise at the next rising edge. The half-period check from write_access to sae, which failed by 0.15 ns, was set false in the SDC. Since write_access moved to clk (see the duty cycle below) that path met its check and the false path went, and later sae came from read_phase, which sampled write_access at F0. Since read_phase is gone (see the last section), sae takes write_access directly, so the SDC again declares the check against the falling edge false for setup, from write_access through sae's buffer, and keeps the check against the rising edge.

**Clock tree on clk left out.** clk drives first_cycle and the clock gates directly. A tree on clk, padded to match the gates' delay, put 0.6 to 1.7 ns of latency ahead of every output at ss, so for a while the tree was built under the load gate only, and now no tree is built at all (see the power line below).

**Reset.** rst_n is released only while the clock is stopped, in every bench, so it is constrained as a 2.5 ns bound rather than against an edge. Hold repair at the fast library put a 1 ns delay cell on access_reset_n, and later one on asleep (hold37), for the removal check from asleep to the leg and wsel resets. That check cannot occur, because asleep changes only at an edge where accept is low, and the load gate passes no edge then. The SDC now declares it false for hold, and recovery against the next edge is still timed.

## Duty cycle and the routed netlist

**Half-period paths failed at both ends of the duty cycle.** The block of 0cc1c44 had 0.09 ns of setup slack at a 50% clock. Routed with the edge-specific uncertainty in the SDC and timed at both ends, it still failed setup at ss_n40C_1v60 by 0.17 ns at 45% high (write_access to wde and half_q to rsel_n, against the falling edge) and by 0.25 ns at 55% (precharge_off to rsel_n, ready, wle and sae, against the rising edge). The flow's repair_timing gave up (RSZ-0062). It may not size the outputs' own buffers, which keep.tcl keeps, and the kit has no stronger falling-edge flop with reset than dfrtn_1. The causes were clock latency and shared logic. write_access and half_q sat behind the load gate and its tree (0.83 ns at ss), precharge_off behind a second clock gate (0.28 ns), and wl_en, both rsel_n and ready shared one OR gate that took about 0.7 ns at ss_n40C_1v60. The fix is in the RTL. write_access and half_q run on clk with a hold through D, precharge_off runs on clk without its gate, and an instantiated copy of it (select_phase) carries wl_en and rsel_n, whose drivers decode them in one cell (or2_2, o21a_2, o21ba_2). ready has its own NOR4. The phase gate is gone, so precharge_off and select_phase see every falling edge, which costs two flops' clock power against the gate's own. The planted thermometer fault's patch was moved to the new lines of the leg flops.

**The routed block replaces the Yosys netlist.** `make controller` runs flow/run.sh in build/flow/controller, reads its 6_final.v into Yosys JSON (synth/routed.tcl), and scripts/netlist_to_spice.py writes it as the `controller` subcircuit with the port order of the RTL's Yosys netlist. Each net gets its total capacitance from 6_final.spef as one capacitor to ground (130 of them, 1 fF or so each). Wire resistance is left out, and coupling capacitance is counted as if to ground, without its Miller effect. The final netlist holds no tap or fill cell, and the converter drops any cell whose kit subcircuit holds no device. The flow placed no decap cell. build/controller.json stays the plain Yosys netlist, for the logic bench's reset test and for the thermometer fault, which rebuilds only that file.

**An open pin had no direction.** The clock tree's dummy load (clkload0, a clkbuf_1 with X open) stopped the converter with "input X of clkload0 is not connected". Yosys lists pin directions on an instance only for its connected pins. The converter now takes the others from the cell's black-box module in the same JSON, so an open output becomes a dangling node and an open input, or a pin of unknown direction, still stops it.

**Port order.** OpenROAD writes the module's ports sorted, scalars first, which is not the RTL's order. The converter takes the order from build/controller.json and stops if the two port lists differ.

**Kit headers on two lines.** The converter took each cell's pin order from its `.subckt` line alone, but four kit cells carry their last pins on a `+` line (lpflow_isobufsrckapwr_16 its X, sdfbbn_1 and sdfbbn_2 their Q and Q_N, sdfbbp_1 its Q_N). An instance of one of them would have lost those pins without a word, leaving an instance line shorter than its subcircuit. The controller uses none of the four, so nothing changed in the netlist. The reader now appends continuation lines to the header and stops on a header that repeats a pin or holds a parameter, a `.subckt` without a name or `.ends`, a cell given twice, and a stray `+` line. The converter also stops on any instance whose pins differ in number from its kit subcircuit's, naming the instance and the cell. After the change, `make controller` (2026-12-25, working tree of branch h-conv) reran the flow and wrote a build/controller.spice that is byte for byte the one it replaced, header line included, from a 6_final.v that was also the same.

**The read with the routed controller.** `signoff sim signoff/intwordlinesram.toml model --corner ss --out build/h1_model` on 2026-12-24 (schematic blocks, the drawn core and the routed controller, on transistors) measured clk to wl_en 0.95 ns, clk to wle 0.93 ns and clk to sae 1.04 ns, against 0.85, 0.98 and 1.12 ns in model/params/ss.params from the Yosys netlist. The transistor read's access was 6.75 ns (README 6.83 ns at ss, from the read bench), and its word line reached 90% 4.46 ns after the sampling edge (the model 4.50 ns, README 4.52 ns). The model rows held (access -0.81%, split 3.98%, word line 0.89%, VDD_WL 1.23%). The clock tree's 0.83 ns does not show up in the read, because wle, sae and pre_n come from flops on clk, and the tree reaches only the leg, wsel, row and dq flops, which settle before wle rises. sae comes 0.08 ns earlier than before because precharge_off lost its clock gate, and wl_en 0.10 ns later, now driven by an or2_2 straight from the flops. model/params was not regenerated here.

**Active power rose with the routed controller.** The power bench at tt in the CI run pinned to two cores gave 360.7 uW, 192.5 uW of it in the controller, against 303.4 and 136.2 uW on the Yosys netlist. The limit of 400 uW holds, but the controller is now 42 uW over the 150 uW that the power budget gives it, and the margin of 70 uW is down to 39 uW. Most of the rise follows from the duty-cycle fix. precharge_off, select_phase, write_access and half_q now see every edge of the free clock, about 37 uW at 46 fJ a flop and cycle. The rest is the clock tree, the hold and port buffers and the SPEF wiring capacitance (263 fF), none of which the Yosys netlist carried. A gate on those four flops that opens one cycle before an access would take most of it back, if its own latency can be kept off the half-period paths.

## Back on the power line

The routed block of 8b39308 drew 192.5 uW at tt in the power bench, against the 150 uW line that the power budget gives the controller, and its retention share read 34.1 nA against 20 nA. Three things in the flow and the RTL caused most of it. The flow's port buffering put a delay cell (clkdlybuf4s15_1) on every input, because buffer_ports picks that cell unless told otherwise. The clock tree under the load gate was three clkbuf_8 and a dummy load for 17 flops in a 50 um core, with 0.83 ns of latency at ss. To escape that latency, write_access and half_q had moved to the free clock, and with precharge_off and select_phase four flops saw every edge.

**What changed.** The inputs now get no port buffers (DONT_BUFFER_PORTS in flow/controller.mk). Plain buf_1 cells in their place were tried first and still cost power and leakage for nothing, since each pin drives only a few gates. The flow builds no clock tree. ORFS has no switch to leave its tree step out, so flow/no_tree.tcl replaces the tree builder with a stub before cts.tcl calls it, and hold repair still runs. Each clock gate drives its flops directly. The removal check from asleep to the leg and wsel resets is declared false for hold in the SDC, with its reason, so hold repair no longer puts a delay cell on asleep. In the RTL every flop but first_cycle loads through a gate:

| gate | cell | enable | flops | why |
|---|---|---|---|---|
| load_gate | dlclkp_2 | accept | row, leg, wsel | loaded once per access |
| data_gate | dlclkp_2 | accept and we | dq | the write drivers read dq only while wde is high |
| select_gate | dlclkp_1 | accept | write_access, half_q | behind a gate with 21 clock pins their clock came 0.58 ns late with a 0.41 ns edge at ss, and wde and rsel_n missed the half period by 0.21 and 0.17 ns |
| phase_gate | dlclkp_1 | accept or first_cycle | precharge_off, select_phase, read_phase | passes the two falling edges of an access |
| sleep_gate | dlclkp_1 | pd, asleep or waking | asleep, waking | with all three low both flops would load 0 over 0 |

The phase gate puts about 0.3 ns ahead of the falling-edge flops at ss. sae then came 0.07 ns late at 55% high, so sae now comes from read_phase, a third phase flop that is precharge_off for reads only, through one and2b gate. wle rose 0.19 ns later than before through its and2_1 and buf_2, and the word line's lead over sae at ss fell from 0.31 to 0.13 ns, so wle and wde are now decoded in their driver cells (and2_4, and3_4) like wl_en and rsel_n.

**Attempts at the 150 uW line.** Each row is one flow run and one power and retention run at tt with `signoff sim signoff/intwordlinesram.toml power --corner tt --samples 0 -j 1` (and the same for retention), 2026-12-25, on the working tree. The retention figures of the first two attempts were taken with the averaging window that held the wake's pd edge (see the retention note), so only the last column is a leakage figure.

| attempt | change | controller power | macro power | controller retention |
|---|---|---|---|---|
| 8b39308 | delay-cell port buffers, clock tree, four flops on clk | 192.5 uW | 360.7 uW | 34.1 nA, old window |
| 1 | buf_1 port buffers, no tree, the select and phase gates, read_phase | 169.5 uW | 338.6 uW | 28.7 nA, old window |
| 2 | no port buffers, the data gate | 166.0 uW | 334.4 uW | 23.0 nA, old window, 1.68 nA with the window fixed |
| 3 | the sleep gate | 159.2 uW | 328.1 uW | 1.74 nA |
| final | wle and wde decoded in their drivers | 159.9 uW | 329.3 uW | 1.76 nA |

The line is still missed by about 10 uW, so the row controller_power stays in the pending list with its figure. A scratch deck of the controller alone (attempt 2's netlist, the SDC's output loads, the power bench's pins at tt, each group of cells on its own supply, not kept in the project) drew 172 uW: 57 uW in the output drivers, most of it into the periphery's loads, 27 uW in the four gates of that attempt with their clock nets, 26 uW in the row, leg and wsel flops, 17 uW in the logic, 16 uW in the three free flops, 13 uW in the phase flops, 9 uW in the data flops, 4 uW in placement buffers and 4 uW in write_access and half_q. An idle gate costs about 4 uW, because its latch sees every edge, so each further gate buys back only what its flops cost beyond that. The sleep gate took 7 uW. The rest is the load charge and the legs, which turn over at every access when rcode and wcode differ, as the bench's default pair does. The macro's power row keeps 71 uW of its 400 uW, against the 70 uW of margin that the budget planned.

The final figures come from the CI run of 279e018 pinned to two cores (2026-12-25), which gave the same 159.9 uW as the single run.

**Timing.** The model bench of that CI run measured these delays from the clock edge on transistors, against the model bench of the CI run of f616318, whose netlists were those of 8b39308:

| corner | clk to wl_en | clk to wle | clk to sae | word line at 90% ahead of sae | transistor read access |
|---|---|---|---|---|---|
| tt | 0.58 ns (0.57) | 0.60 ns (0.55) | 0.63 ns (0.64) | 1.07 ns (1.11) | 6.35 ns (6.36) |
| ss | 0.99 ns (0.95) | 0.99 ns (0.92) | 1.00 ns (1.04) | 0.26 ns (0.31) | 6.71 ns (6.75) |
| ff | 0.47 ns (0.45) | 0.47 ns (0.43) | 0.51 ns (0.48) | 1.25 ns (1.30) | 6.11 ns (6.10) |
| sf | 0.67 ns (0.64) | 0.71 ns (0.63) | 0.77 ns (0.77) | 0.88 ns (0.95) | 6.34 ns (6.33) |
| fs | 0.72 ns (0.69) | 0.72 ns (0.67) | 0.74 ns (0.75) | 0.87 ns (0.90) | 6.28 ns (6.30) |

wle rises behind the phase gate, so it comes 0.04 to 0.08 ns later than before and the word line's lead over sae shrinks by as much. The read access is set by sae, which comes from first_cycle on the free clock, and moved by at most 0.04 ns.

## The kit cells on their layouts

**The fault.** Every transistor bench converted the routed netlist onto the kit's sky130_fd_sc_hd SPICE netlists. Those carry no ad, as, pd or ps and no wiring inside the cell, so ngspice gave every diffusion in the controller zero junction capacitance and the cells' inner nets only their gate load. The kit's Liberty for tt_025C_1v80 gives a dfrtp_1 about 40 fJ of internal energy on CLK per cycle, and the power budget was built on 46 fJ a flop, but the controller drew 170.0 uW on those netlists at tt in the CI run of d8650b9. Extracted from the kit's own layouts, the same routed block drew 257.8 uW and the macro 447.2 uW, against the 400 uW of the power row (the power bench through `signoff sim` at tt, 2026-12-26, on the working tree of the commit that moved the view). The power row had been met on a view that lacks what the silicon has.

**The view.** Each kit cell that the routed block or a bench instantiates has a [[cell]] entry in signoff/intwordlinesram.toml with `parasitics = "c"` and no schematic, so signoff extracts it from the kit's layout with Magic, capacitance only, with device areas and perimeters, as the tiles are extracted. The model bench lists the same cells and takes them from signoff's netlist instead of the kit's SPICE file. A kit cell without an entry would quietly fall back to its SPICE netlist, so scripts/kit_views.py, run by `make controller`, stops the build when the entries, the model bench's list and the instances in build/controller.spice and the benches differ.

**Where the power went.** Each controller cell was given its own supply source in a copy of the power bench's run deck at tt (scratch decks, not kept), and the average current over the bench's 45 to 165 ns window was read per cell:

| group | routed block of d8650b9 | now |
|---|---|---|
| first_cycle | 17.5 uW | 17.8 uW |
| clock gates | 50.1 uW (five) | 25.5 uW (three) |
| precharge_off, with select_phase and read_phase before | 25.9 uW (three gated falling-edge flops) | 13.6 uW (one latch) |
| legs | 31.5 uW (seven thermometer flops) | 27.1 uW (three code flops, 18.2 uW, and seven leg drivers, 8.9 uW) |
| wsel | 6.3 uW (two flops) | in its drivers |
| row, write_access, half_q, dq | 40.1 uW | 40.7 uW |
| output drivers and ready's NOR4 | 62.0 uW | 62.6 uW |
| other logic and the flow's buffers | 24.5 uW | 13.5 uW |
| controller | 257.8 uW | 200.8 uW |

An idle dlclkp_1 costs about 5.2 uW on the layout view, and a flop about 2 uW for each clock pulse at 50 MHz and as much again when it turns over. The default code pair alternates rcode 7 and wcode 0, so all seven leg flops turned over at every access, and the code logic ahead of them switched with we.

**What changed.** precharge_off is a dlrtn latch on the free clock, open while the clock is low. It takes first_cycle over at the falling edge after the accepting edge and lets it go at the next falling edge, as the gated falling-edge flop did, without the phase gate and its 0.3 ns at ss, and wl_en, rsel_n and sae decode it with first_cycle. The code of the access loads into three flops, and each leg is decoded from it in its own driver. The code flops are dfrbp for their inverted outputs, because leg 0 and leg 1 are ORs of the code bits, and an OR gate's falling edge took 1.04 ns (or3_1) and 1.41 ns (or3_2) at ss_n40C_1v60, where NAND gates on the inverted bits meet the half period. wsel is decoded in its drivers from write_access and half_q, which now load through the load gate and clear while asleep. The data gate sits behind the load gate, so it sees the clock only at an accepting edge. abc maps for the 2.25 ns half period. sae takes write_access directly, so its check against the falling edge after the accepting edge is declared false again (see above). Declaring it through the net sae crashed OpenROAD at floorplan (signal 11 in ExceptionThru::matches), so it goes through sae's buffer's input pin.

**Attempts on the way.** Each was one run of `make controller`, timed at ss_n40C_1v60 45% high:

| attempt | change | setup slack |
|---|---|---|
| 1 | legs decoded from write_access with separate read and write codes | -0.82 ns at global route, where the resizer could not buffer write_access's ten loads (RSZ-3006) and the flow stopped |
| 2 | one code register, legs from an RTL thermometer | -0.31 ns, an or3_1 into leg 0 |
| 3 | dlclkp_4 load gate, abc at 2.25 ns | -0.19 ns, the same or3_1; write_access to sae at the falling edge (-0.14 ns) stopped the resizer |
| 4 | the false path, legs in their own drivers | -0.49 ns, or3_2 into leg 0 |
| 5 | dfrbp code flops, NAND legs | 0.028 ns setup, 0.264 ns hold |

**Results.** The CI run of c6e1b8d (pinned to two cores, 2026-12-26) took the power bench to 388.5 uW at tt, 200.8 uW of it in the controller, so the power row holds with 11.5 uW to spare and the controller's own line of 150 uW stays pending. On the kit's SPICE netlists the same block draws 143.3 uW (signoff sim at tt, 2026-12-26). Its retention share is 1.53 nA. The model bench of that run measured these delays from the clock edge on transistors, with the kit cells on their layouts:

| corner | clk to wl_en | clk to wle | clk to sae | word line at 90% ahead of sae | transistor read at the corner's own supply |
|---|---|---|---|---|---|
| tt | 0.83 ns | 0.75 ns | 0.96 ns | 0.75 ns | 6.59 ns |
| ss | 1.45 ns | 1.28 ns | 1.66 ns | -0.29 ns | 7.70 ns |
| ff | 0.64 ns | 0.56 ns | 0.71 ns | 1.04 ns | 6.19 ns |
| sf | 0.96 ns | 0.94 ns | 1.17 ns | 0.47 ns | 6.96 ns |
| fs | 1.03 ns | 0.87 ns | 1.16 ns | 0.53 ns | 6.94 ns |

Against the block runs of the CI run of d8650b9, on the kit netlists and the same drawn tiles, the clock reaches wle 0.07 to 0.24 ns and sae 0.18 to 0.60 ns later. sae now follows first_cycle, which drives ten gate inputs, through a NOR3 and the buf_8, and its fall at ss keeps 0.10 ns at 55% high. The word line's lead over the sense edge shrank with wle, and at ss it is now 0.29 ns late, so that row stays pending. Read access at 1.62 V is 7.70 ns at ss against the 12 ns limit and the 8 ns stretch.

