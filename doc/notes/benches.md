# Whole-macro benches

The macro benches share one stimulus generator, benches/sequences.py. It types out each bench's pin waveforms (a PWL source and 200 ohm a pin, 100 ps edges, inputs changed at the falling edge before the sampling edge) and a JSON file of what the bench expects: each read's clock edge and data, the pd release, and the averaging window. measure/macro.py reads the table that the deck writes with wrdata and that JSON file, and prints the figures. The same sequence therefore drives the circuit and judges it.

Every read is sampled 12 ns after its clock edge, and a dout bit counts as right only beyond 80% or below 20% of VDD. The timed read of the read and wake benches must turn all eight dout bits over. The wake bench first reads the complement word. The read bench starts from a preset state instead: every cell and output latch is set by .ic (each latch on the complement of the word read) and VDD_WL starts at 0 V, as after a long power-down, so the deck simulates 18 ns instead of 115 ns. The pattern and march benches prove the writes. Power-down is entered at the worst point, with pd raised together with the last access, and the clock runs for exactly three rising edges after pd rises.

Every bench runs its clock 55% high, the end of the datasheet's 45 to 55% range that shortens the low phase, in which the word line must rise before sae and a write must flip its cell. The period and duty are written once, in benches/clock.inc, which the stimulus generator and the model bench read.

## Cells started metastable

Without initial conditions the operating point leaves every bit cell and output latch that is not yet written at its metastable point. A read or write resolves the cells it touches, but the 250 or so untouched cells would sit there through a retention window and draw crowbar current. benches/stim/initial.inc now gives every bit cell and output latch a power-up value. It sets only the low node of each latch, because ngspice's .ic takes no expression of vdd, and the operating point pulls the other node to the rail.

## Output latches lost their initial state in the drawn slices

Once the column slice was drawn, the first read at ss voided its run with "IC on non-existent node - xdut.xcore.xcolumn.xslice0.xol.qb, ignored" for all eight latches. signoff simulates each slice as its flat extraction, in which the latch's nodes are named xol_q and xol_qb. It renames a probe written with the schematic's path only where the deck instantiates the drawn cell itself (it did so for a probe into the decoder in a small test deck), not one that reaches the slice through the macro's own netlists (the top level and netlist/column.spice). benches/sequences.py now writes the flat names, so the .ic lines name xslice0.xol_qb and so on. The sense lines sbl and sblb are nets of the slice itself and keep their names. A run with `--schematic` names the schematic's nodes, so it should void on the same warning rather than start the latches unset (not run here).

## Runs killed for memory

A whole-macro run with mismatch takes about 2.3 GB, because every MOSFET gets its own model card. Nine such runs at once beside other simulations exhausted the 24 GB of the machine, and the kernel killed one sample. Nothing in the design was at fault. We run the mismatch samples of the read bench with nothing else heavy beside them.

## Cost of the macro benches

A whole-macro run costs about 55 s of CPU before its first time point (reading 4,500 MOSFETs with their model cards and the operating point), and then about 0.15 s a time point. Most time points are set by the truncation error around the clock edges and accesses, so a step cap only pays where the deck is idle, and the fine cap is kept where an edge is measured.

Each setting was compared with the deck of 0cc1c44 on 0cc1c44's netlists (Yosys controller, 50% clock) by running both with `/usr/bin/time` on one machine, with eight to ten other simulations beside them, on 2026-12-24. The tolerance is 2% of every printed timing, split, power and current figure, and an error count must be equal. CPU is user plus system seconds of the ngspice run.

| bench, corner | deck of 0cc1c44 | new deck | figures of 0cc1c44 | figures, new | CPU, 0cc1c44 (s) | CPU, new (s) |
|---|---|---|---|---|---|---|
| read, tt | 115 ns, writes and power-down first, 50 ps cap | 23 ns from a preset state, 50 ps cap | 6.3825 ns, split 825.3 mV | 6.3838 ns, 826.1 mV | 303 | 107 |
| read, ss | as above | as above | 6.8337 ns, 655.2 mV | 6.8330 ns, 662.1 mV | | |
| pattern, tt | 200 ps cap | 1 ns cap | 0 wrong bits | 0 | 511 | 431 |
| pattern, ss | 200 ps cap | 1 ns cap | 0 | 0 | | 548 |
| wake, tt | 50 ps cap | 250 ps cap | 18.6024 ns | 18.6269 ns | 445 | 198 |
| wake, ss | 50 ps cap | 250 ps cap | 19.3337 ns | 19.3173 ns | | 293 |
| power, tt | 100 ps cap | 1 ns cap | 303.45 uW (controller 136.22) | 304.47 uW (136.85) | 427 | 252 |
| retention, tt | 1 ns cap | 10 ns cap, Gear | 23.98 nA | 23.61 nA | 430 | 251 |
| march, tt | 200 ps cap | 1 ns cap, trtol 20 | 0 wrong bits | see the CI run | | |

The function and wake benches then took a truncation-error tolerance (trtol) of 20 instead of ngspice's 7, on the same netlists and with the same tolerance. The CPU figures of this second set were taken with fewer runs beside them, so they compare with each other and not with the table above.

| bench, corner | trtol 7 | trtol 20 |
|---|---|---|
| pattern, tt, 1 ns cap | 0 wrong bits, 2885 time points, 480 s | 0 wrong bits, 2002 time points, 331 s |
| wake, tt, 250 ps cap | 18.6269 ns, 1261 time points | 18.5506 ns (0.3% under 0cc1c44's), 1122 time points, 164 s |

After these runs the first sampling edge of every sequence moved from 10 to 5 ns (reset is still released at 3 ns), which takes 100 of the read's 500 or so time points off, and the read now stops at 18 ns. On the routed controller the read at tt gave 6.35704 ns and 867.54 mV with either edge. The new read's CPU above was taken on the 55% clock with the edge at 10 ns, and its figures on a 50% copy of the same deck, so that only the preset state differs from 0cc1c44. The march was not rerun on the old netlists. Its new figure and time come from the CI run in the README. The model bench's transistor read is now the read bench's deck, so it gains nothing more.

Settings tried and not taken:

| setting | result | why not |
|---|---|---|
| read at a 250 ps cap, tt | 6.4496 ns, 827.4 mV, 91 s | access 1.05% late for a 15% saving, on the locked figure |
| read with 1 ns outside and a breakpoint every 50 ps in the access window | split 868.7 mV | each breakpoint cuts the integration order and the step, which costs more than a 50 ps cap and moved the split by 5% |
| retention at a 10 ns cap, trapezoidal | -20.67 nA | trapezoidal steps ring in the supply current, and the average over the window came out negative. Gear holds it within 2% |
| pattern with Gear, 1 ns cap | 3869 time points against 2885, 601 s | more time points than the trapezoidal run |

With the runs that CI makes (read 13, pattern 5, wake 5, power 1, retention 2), the CPU of those benches at the figures above falls from about 10,000 s to about 5,300 s, 53%. Scaling the pattern and wake by the trtol runs below (0.69 and 0.88) and the read by the earlier first edge (about 0.9) brings it to about 4,400 s, 44%. These are products of ratios measured in pairs, not one run of every bench. The read's mismatch samples cost more than a nominal run in both decks. The README's CPU table gives the time of every bench in the CI run pinned to two cores.

### Time step of the march

The march is the longest run in CI, so we tried two cheap settings on it at tt on 2026-12-25 (working tree of branch h-conv, schematic blocks and the routed controller). Each run was `signoff sim signoff/intwordlinesram.toml march --corner tt --samples 0 -j 1 --out /tmp/runs/conv-march-N` with the deck changed only in the line named, one or two other simulations of ours beside it and other work on the machine. CPU is the user time of the whole command. The march prints only its wrong bits, so we also read every dout bit at its strobe from march.dat. In every run each bit sat at its rail, 0.36 V beyond the 20% or 80% level.

| run | deck | rows in march.dat | wrong bits | CPU (s) |
|---|---|---|---|---|
| 0 | as committed (`.tran 1n {stop_time} 0 1n`, trtol 20) | 9650 | 0 | 790 |
| 1 | 2.5 ns cap | 9586 | 0 | 822 |
| 2 | trtol 40 | 8594 | 0 | 676 |
| 3 | as committed, beside run 4 | 9650 | 0 | 914 |
| 4 | trtol 40, beside run 3 | 8594 | 0 | 853 |

Neither setting saved the 15% that a lever must, so the deck is unchanged. The cap hardly matters because the clock runs for the whole march with an edge every 2.5 ns, and about 60% of the time points fall in the 0.5 ns after an edge (a fifth of the time), where the truncation error sets the step. A trtol of 40 took 11% of the rows off and saved 14% and 7% in the two pairs, which is within the spread of the machine's load (790 and 914 s for the same deck). The time is set by the clock edges of 64 accesses of four cycles each, so a much shorter run would need fewer accesses.

The pattern deck has the same clock and shares the result. Its tt run (`signoff sim signoff/intwordlinesram.toml pattern --corner tt --samples 0 -j 1 --out /tmp/runs/conv-pattern-0`) gave 0 wrong bits, 2439 rows and 235 s. Copies of its run.sp with `rusage all` added, run side by side by `ngspice -b` with that run's own start-up file, gave 2555 transient time points and 244 s as committed against 2202 and 243 s with trtol 40, both with 0 wrong bits and every bit at its rail.

## Solver

Every whole-macro deck (read, pattern, march, wake, power, retention, leakage) and the timed write carry `.option klu noopiter` after their title: the KLU sparse solver, with the operating point sent straight to gmin stepping. Direct Newton on the macro's operating point converges slowly at tt and not at all at fs, where it first used up its iterations and only then fell back to gmin stepping. The small block decks (snm, write margin, offset, selector and the model bench's block decks) keep ngspice's default solver, because noopiter tripled the SNM sweeps, and a bench that runs .noise must keep KLU off.

The same tolerance holds as above: 2% of every printed figure, and equal error counts. Each run below was made with `signoff sim signoff/intwordlinesram.toml BENCH --corner CORNER --samples 0 -j 1` on 2026-12-25 with the line, several runs at once on an 8-core machine, and is compared with the figure of the CI run of c6205cc in the README, which used the default solver on the same netlists and decks. CPU is the user time of the whole command.

| bench, corner | default solver (CI run of c6205cc) | KLU and noopiter | CPU with the line (s) |
|---|---|---|---|
| pattern, tt | 0 wrong bits | 0 | 208 |
| march, tt | 0 wrong bits | 0 | 754 |
| wake, tt | 18.60 ns | 18.5971 ns | 127 |
| power, tt | 360.7 uW | 360.704 uW | 194 |
| retention, tt | 39.5 nA, 0 wrong bits | 39.4986 nA, 0 | 182 |
| retention, ff | 394 nA, 0 wrong bits | 394.291 nA, 0 | 157 |
| model bench, tt (access, split, word line and VDD_WL errors) | -0.29, 2.20, 1.77, 0.55% | -0.286, 2.202, 1.768, 0.551% | 104 |

The timed write was run at ss and code 5 with two mismatch samples (`--samples 2 --at wcode=5 -j 2`), once with the line and once in a copy of the deck without it: both gave 2.0861 and 2.1154 ns and no wrong cell, in 65 s of CPU with the line against 92 s without. The read was run at every corner with both solvers on the netlists of 8b39308, one corner at a time, with the CPU of the whole command below, and every figure came out the same.

| corner | default solver | KLU, noopiter | figures with both |
|---|---|---|---|
| tt | 138 s | 65 s | 6.35704 ns, 867.541 mV |
| ss | 190 s | 83 s | 6.7525 ns, 637.493 mV |
| sf | 142 s | 76 s | 6.33277 ns, 878.506 mV |
| ff | 134 s | 92 s | 6.0977 ns, 1040.75 mV |
| fs | 151 s | 67 s | 6.2957 ns, 814.933 mV |

The CI run of f616318, pinned to two cores on 2026-12-25, was the first with the line in every whole-macro deck and the timed write. Every figure that it printed agreed with the CI run of c6205cc, which used the default solver on the same netlists, to the digits that the README gives, so well inside the 2% tolerance: read access 6.36, 6.75, 6.10, 6.33 and 6.30 ns and 6.77 to 6.82 ns over the ss samples, split at sae 868, 637, 1041, 879 and 815 mV and 604 to 638 mV over the samples, wake 18.60, 19.37, 18.43, 18.87 and 18.95 ns, power 360.7 uW (controller 192.5 uW), retention 39.5 nA at tt and 394 nA at ff, the timed write 2.09 to 2.16 ns at ss and 2.18 to 2.24 ns at fs with no wrong cell, the four model errors at every corner, and no wrong bit in the pattern, march and retention write. The block benches, which kept the default solver, also printed the same figures. The run took 77.1 minutes against c6205cc's 144.0.

## Memory

A whole-macro run takes 2.2 to 2.5 GB, with or without mismatch. Ten at once on this 24 GB machine, beside other work, had the kernel kill three of them (exit code -9). CI on two cores runs two at a time.

## Where a macro run's set-up goes

The read deck of the CI run at tt, rerun alone to 0.2 ns with `rusage all` (2026-12-24, routed controller), took 90 s. Netlist expansion and parsing took 20 s, and the operating point 48 Newton iterations, whose device loads took 71 s, about 1.5 s an iteration, against about 20 ms an iteration in the transient. The same deck started with `uic`, without the operating point, took 23 s in all. The operating point is therefore the largest cost of every short macro run, and finding why its loads are 75 times dearer than a transient's is the next lever on CI time. `uic` itself is no fix as the decks stand, because the preset state gives only the low node of each latch and relies on the operating point to pull the other node up.
