# Timed write at the write-safe floor

A write drives the bitline from the clock's falling edge, when wde and the word line rise, until wde and the word line fall after the next rising edge. At a reduced write code the word line rises slowly, so the static write-margin bench alone does not show that a cell flips inside that window. The timed write writes cells at each corner's floor code from the controller's own edges, under cell mismatch, and measures how long before its word line falls each cell has flipped.

## Bench

benches/timed_write.sp is a reduced deck. It keeps every block that a write passes through and replaces the rest of the array and periphery by the load it puts on the shared lines.

| part | in the deck |
|---|---|
| controller | build/controller.spice, the subcircuit that the macro uses, with the macro's routing capacitors on its outputs |
| decoder | netlist/decoder.spice |
| wl_core | the drawn core, which signoff replaces by its extracted netlist |
| column periphery | bit 0 only: the precharge of columns 0 and 1, the column mux, the write driver, the sense amplifier and the output latch, with the wire capacitors of netlist/column.spice |
| columns 0 and 1 | 16 real cells each, with the array's bitline wire (16 times 0.64 fF) and the column's 1.2 fF |
| row 0, columns 2 to 15 | 14 real cells, each on its own bitline pair with a real precharge and 11.44 fF of wire |
| rows 1 to 15, columns 2 to 15 | 15.4 fF on each word line, the pass-gate load of 14 cells |
| word lines | 6.4 fF of wire each, as in netlist/array.spice |
| bits 1 to 7 of the periphery | capacitors on rsel_n0 and rsel_n1 (12.9 fF each), wsel0 and wsel1 (16.3 fF each), wde (22.9 fF), sae (36.4 fF), and 4.1 fF on each of dq1 to dq7 |
| pins | 200 ohm source resistance and 0.1 ns edges, clock 55% high at 200 MHz, an hd inverter and 5 fF on dout0 and ready |

Every word line sees the load of its 16 cells and 32 pass gates. Row 0 is the written row, so its other 14 cells are real. A half-selected cell draws read current from its bitline, and its pass gates load the word line differently as that bitline droops. The other rows never rise during the run, so their remaining cells are capacitors. The cell's load of 1.10 fF and each bit's load on the control lines are the charge drawn over a full swing in a transient at tt and 1.8 V, one bit's mux, write driver and sense amplifier at a time, with the bitlines held at VDD. That transient was a short deck of our own, run once with plain ngspice and not kept in the project. All 16 precharge cells are real, because pre_n must release before the write driver pulls a bitline down. The 15 idle cells on each bitline of columns 2 to 15 are left out. They only slow the half-selected bitline's droop.

The pins are typed by hand in benches/timed_write_pins.inc, which was written before the stimulus generator took its clock from benches/clock.inc. Its clock is 55% high like that include's, but typed out, so a change of the duty must be made in both. Reset is released at 3 ns and two writes are sampled at 10 and 30 ns, four cycles apart:

| sampled at | word | din0 | cell | holds before |
|---|---|---|---|---|
| 10 ns | 0 | 1 | r0c0 | 0 |
| 30 ns | 1 | 0 | r0c1 | 1 |

So both directions are written, one in each column of the pair. Cells and the output latch start from .ic, and VDD_WL starts at 0 V as after power-down, so the first write also charges VDD_WL within its own enable time. That first write is the slower one by about 0.1 ns. A first version wrote four times, turning each cell over and back, with a 20 ps cap on the time step, and took 3.7 minutes at ss. Its first write set the figure there too (1.924 ns, the other three 2.009 and 2.010 ns). The deck now writes twice with a 50 ps cap, and the figure moved by 7 ps (1.931 ns).

measure/timed_write.py finds each pulse of wl0, reads addr0 and din0 at its rise to know which cell is written with which bit, and takes the flip as the last crossing of that cell's q and qb in the direction of the written bit, between the pulse's rise and the next pulse. The word line's fall is taken at half of its own peak, not at half of VDD, because the word line peaks at VDD_WL, about 84% of VDD at ss and code 5 and 91% at fs and code 3. It prints `margin_ns`, the smallest time from a flip to its word line's fall, `errors`, the written cells that did not flip or did not keep the value until the next write, and `wordline_peak_pct`, the lowest word-line peak in % of VDD. A write into a cell that already holds the bit fails the measurement, since it would time nothing. With any error the margin is not printed, so the margin rows fail too. The word-line peak is printed because signoff judges a count that is the same in every mismatch sample only when an analog figure beside it shows that mismatch acts (see Problems met).

## Floor codes

The timed write runs at the floor code at 4.5 sigma of the write-margin bench, from the table in the write-margin note (section Floors at 4.5 sigma): code 5 at ss and code 3 at fs. `at = {wcode = N}` on each row sets the code, and the deck's own code pair stays the macro's default.

## Margin and its reason

A write is safe when the cell has passed its metastable point before the drive stops. We measured how long that takes with benches/timed_write_settle.sp. Two cells of one row, one written 1 over 0 and one 0 over 1, sit behind their own precharge, column mux and write driver, with the word line from the schematic selector and driver held on at the floor code. The word line and wde are cut off at a time that is swept in 20 ps steps across the flip, and each step records whether the cells keep the written value. `python3 -m measure.timed_write --settle` takes, per cell, the shortest cut after which every longer cut writes, and the time from the flip to the word line's fall at that cut.

| corner, code | samples | flip before the fall at the shortest cut that writes (ps) |
|---|---|---|
| ss, 5 | 8 | 5 to 44 |
| fs, 3 | 8 | 10 to 42 |

In every sample the cut 20 ps shorter left the cell unflipped, and in none of the 1280 cut writes (2 cells, 40 cuts, 8 samples, 2 corners) did a cell cross and then fall back. A cell whose q and qb have crossed is therefore past its metastable point within the 20 ps resolution. The rows ask for 0.05 ns, the largest figure measured rounded up. The settle deck has no row, so it is not in the macro's configuration. It was run through a configuration of its own, build/h2_settle.toml, which is not kept in the project:

    include = "signoff/intwordlinesram.toml"
    name = "settle"

    [[bench]]
    name = "timed_write_settle"
    deck = "benches/timed_write_settle.sp"

and these commands (schematic selector, driver and column, 2026-12-24):

    signoff sim build/h2_settle.toml timed_write_settle --corner ss --samples 8 --at wcode=5 -j 1 --out build/h2_settle_ss
    signoff sim build/h2_settle.toml timed_write_settle --corner fs --samples 8 --at wcode=3 -j 1 --out build/h2_settle_fs
    python3 -m measure.timed_write --settle build/h2_settle_ss/spec/timed_write_settle

## Results

On the extracted wl_core with every other block as a schematic, 2026-12-24:

    signoff sim signoff/intwordlinesram.toml timed_write --corner ss --at wcode=5 --samples 8 -j 2 --out build/h2_final_ss
    signoff sim signoff/intwordlinesram.toml timed_write --corner fs --at wcode=3 --samples 8 -j 2 --out build/h2_final_fs

| corner, code | samples | margin_ns, smallest to largest | mean | sigma | mean - 4.5 sigma | errors | wordline_peak_pct |
|---|---|---|---|---|---|---|---|
| ss, 5 | 8 | 1.833 to 1.998 | 1.907 | 0.057 | 1.65 | 0 in every sample | 83.9 to 84.8 |
| fs, 3 | 8 | 1.989 to 2.137 | 2.056 | 0.052 | 1.82 | 0 in every sample | 91.0 to 92.1 |

All four rows were met in these runs.

Without mismatch the figure is 1.931 ns at ss and 2.089 ns at fs. Outside CI, each at its own floor code and without mismatch, it is 2.042 ns at tt (code 6), 2.070 ns at ff (code 5) and 2.124 ns at sf (code 6). In every run the smaller figure is the first write's, which also charges VDD_WL from 0 V. The column of mean minus 4.5 sigma is a Gaussian extrapolation of the 8 samples, given only to show how far the array's worst cell is from the 0.05 ns limit.

At ss the word line of the first write crosses 50% of its peak 1.47 ns after the falling clock edge and 90% after 2.07 ns, and the cell flips 1.78 ns after the edge, between the two. The word line falls back through 50% 1.45 ns after the next rising edge. So the cell flips about 0.3 ns after its word line is half up, well before it is fully up, and the window that is left after the flip, about 1.9 ns, is far longer than the 0.05 ns the cell needs. The worry that a 1.5 ns driven window is too short for a reduced code does not hold on this deck, because the write driver has the bitline near ground long before the word line is up. The cells, column and decoder are schematics with estimated wire loads, and only wl_core is extracted.

CI runs 4 samples at each corner instead of 8, to keep CI on two cores near its time budget. The 8-sample runs above were made while designing. With a sigma of about 0.055 ns, the smallest margin sits more than 30 sigma above the 0.05 ns limit, so 4 samples lose little.

A run took 41 to 62 s, from its deck to its table, with two runs at once and other simulations on the machine (6.3 minutes of user time for 8 samples at fs, about 47 s a run), so the 16 runs take about 13 minutes of CPU, about 7 minutes of wall time on 2 cores. The fault reruns the 8 samples at ss, about 6 more minutes of CPU.

## Planted fault

tests/faults/write_select_swapped.patch gives the column mux's write pass device on blb0 its gate from wsel1 instead of wsel0, a one-character slip. A 1 can then never be written into column 0, and a write to the odd word also drives blb0.

Applied to a copy of the worktree and run at each corner's floor code without mismatch (`signoff sim signoff/intwordlinesram.toml timed_write --corner ss --at wcode=5 --samples 0`, and fs at code 3):

| corner, code | first write, 1 into r0c0 | second write, 0 into r0c1 | errors |
|---|---|---|---|
| ss, 5 | not written | flips 2.012 ns before the fall | 1 |
| fs, 3 | not written | flips 2.138 ns before the fall | 1 |

The fault is listed against timed_write_errors_ss. With the row's own 8 mismatch samples on the patched copy (`signoff sim signoff/intwordlinesram.toml timed_write --corner ss --at wcode=5 --samples 8 -j 2`), the row was missed with 1 cell in each of the 8 samples, and timed_write_ss was not measured because no sample printed a margin. signoff's own fault check, which also reruns the whole specification as its baseline, was not run. The pattern bench, which writes both words of a row and reads them back, was not run with the fault.

We also tried slips in the write path that only weaken or slow the write. None is caught, and none should be, because each leaves more than 1.3 ns between the flip and the fall (ss at code 5 unless noted, without mismatch, each on a patched copy of the worktree):

| slip | margin_ns |
|---|---|
| none, write driver pull-downs at w=2.0 l=0.15 | 1.931 |
| write driver pull-down stacks at w=0.42 | 1.551 |
| write driver pull-down stacks at l=1.5 | 1.361 |
| write driver data inverter's pull-up at l=1.5 | 1.931 |
| cell pull-ups standard Vt instead of high Vt (fs, code 3) | 2.032, against 2.089 as designed |

The timed write therefore catches a write path that cannot write at the floor code, not one that is a few times too weak.

## Problems met

The first run of the planted fault with mismatch left both error rows unmeasured. Every sample printed `errors = 1` and, with an error, no margin, so the run printed no figure that mismatch moves, and signoff refused to judge a count that was the same in all 8 samples. The bench now always prints the lowest word-line peak, which spreads over about 1% of VDD between samples (83.9 to 84.9% at ss, code 5, sigma 0.37%), and the same fault then missed timed_write_errors_ss in all 8 samples.

`signoff sim ... timed_write --corner ss,fs --samples 8` without `--at` runs every code that a row of the bench names at every corner given, so it also started fs at code 5, which was stopped. Give each corner its own `--at wcode=N`, as in the commands above.
