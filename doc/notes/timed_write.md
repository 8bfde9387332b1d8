# Timed write at the write-safe floor

A write drives the bitline from the clock's falling edge, when wde and the word line rise, until wde falls after the next rising edge. The word line follows wde down about 0.6 ns later at ss (0.45 ns at fs), and precharge comes back at the next falling edge. At a reduced write code the word line rises slowly, so the static write-margin bench alone does not show that a cell flips while it is driven. The timed write writes cells at each corner's floor code from the controller's own edges, under cell mismatch, and measures how long before the end of its drive each cell has flipped.

## Bench

benches/timed_write.sp is a reduced deck. It keeps every block that a write passes through and replaces the rest of the array and periphery by the load it puts on the shared lines.

| part | in the deck |
|---|---|
| controller | build/controller.spice, the subcircuit that the macro uses, with the macro's routing capacitors on its outputs |
| decoder | the drawn decoder, which signoff replaces by its extracted netlist |
| wl_core | the drawn core, which signoff replaces by its extracted netlist |
| column periphery | bit 0 only, as the schematic leaf cells: the precharge of columns 0 and 1, the column mux, the write driver, the sense amplifier and the output latch, with the wire estimates that the column carried before its slice was drawn |
| columns 0 and 1 | 16 drawn cells each, whose extraction carries the bitline's wiring, and the column's 1.2 fF |
| row 0, columns 2 to 15 | 14 drawn cells, each on its own bitline pair with a real precharge, 8.6 fF for the wiring of the 15 idle cells (0.57 fF a cell in the drawn cell's extraction) and the column's 1.2 fF |
| rows 1 to 15, columns 2 to 15 | 29.5 fF on each word line, the pass-gate load of 14 cells (1.10 fF each) and their word-line wiring (1.01 fF each in the drawn cell's extraction) |
| bits 1 to 7 of the periphery | capacitors on rsel_n0 and rsel_n1 (12.9 fF each), wsel0 and wsel1 (16.3 fF each), wde (22.9 fF), sae (36.4 fF), and 4.1 fF on each of dq1 to dq7 |
| pins | benches/stim/timed_write.inc from the stimulus generator, 200 ohm source resistance and 0.1 ns edges, clock 55% high at 200 MHz from the clock include, static code pins through 200 ohm, an hd inverter and 5 fF on dout0 and ready |

Every word line sees the load of its 16 cells and 32 pass gates. Row 0 is the written row, so its other 14 cells are real. A half-selected cell draws read current from its bitline, and its pass gates load the word line differently as that bitline droops. The other rows never rise during the run, so their remaining cells are capacitors. The cell's load of 1.10 fF and each bit's load on the control lines are the charge drawn over a full swing in a transient at tt and 1.8 V, one bit's mux, write driver and sense amplifier at a time, with the bitlines held at VDD. That transient was a short deck of our own, run once with plain ngspice and not kept in the project. All 16 precharge cells are real, because pre_n must release before the write driver pulls a bitline down. The 15 idle cells on each bitline of columns 2 to 15 are left out. They only slow the half-selected bitline's droop.

The pins come from the sequence timed_write in benches/sequences.py, like those of every other macro bench, and `make stimulus` regenerates benches/stim/timed_write.inc and its .json (generated files, committed with the generator). Every pin is set half a period (2.5 ns) before the rising edge that samples it, as the flow's input delay and the datasheet assume. Reset is released at 3 ns and two writes are sampled at 5 and 25 ns, four cycles apart. The run ends two cycles after the second write, at 37.75 ns, when its word line is down and precharge is back:

| sampled at | word | din0 | cell | holds before |
|---|---|---|---|---|
| 5 ns | 0 | 1 | r0c0 | 0 |
| 25 ns | 1 | 0 | r0c1 | 1 |

So both directions are written, one in each column of the pair. Cells and the output latch start from .ic, and VDD_WL starts at 0 V as after power-down, so the first write also charges VDD_WL within its own enable time. That first write is the slower one by about 0.1 ns (1.499 against 1.598 ns at ss without mismatch). An earlier version wrote four times, turning each cell over and back, with a 20 ps cap on the time step, and took 3.7 minutes at ss. Its first write set the figure there too, and writing twice with a 50 ps cap moved the figure by 7 ps (both measured to the word line's fall, with the pins of that time).

The column bit is still the schematic leaf cells with estimated wiring, not the drawn column slice that the macro simulates. The planted fault write_select_swapped swaps a gate in the schematic mux and is caught by this bench's timed_write_errors_ss row, so the bench moves to the drawn slice together with a version of that fault drawn in both the slice's layout and its schematic. The drawn row of eight slices (doc/notes/column_slice.md) carries 9.6 to 13.8 fF of wiring on each control line against the 8 fF estimated here, 31.6 fF on sae, and 1.9 to 2.9 fF on each bitline stub against 1.2 fF.

measure/timed_write.py finds each pulse of wl0, reads addr0 and din0 at its rise to know which cell is written with which bit, and takes the flip as the last crossing of that cell's q and qb in the direction of the written bit, between the pulse's rise and the next pulse. The drive ends at the earlier of two edges: wde's fall through VDD/2, when the write driver lets go of the bitlines, and the word line's fall through half of its own peak, when the cell lets go of them. The word line is taken at half its peak, not at half of VDD, because it peaks at VDD_WL, about 84% of VDD at ss and code 5 and 92% at fs and code 3. In the controller wde falls first, and the script prints for each write which edge ended its drive. It prints `margin_ns`, the smallest time from a flip to the end of its drive, `errors`, the written cells that did not flip or did not keep the value until the next write, and `wordline_peak_pct`, the lowest word-line peak in % of VDD. A write into a cell that already holds the bit fails the measurement, since it would time nothing, and so do a table without v(wde) and a wde or word line that does not fall before the next write. With any error the margin is not printed, so the margin rows fail too. The word-line peak is printed because signoff judges a count that is the same in every mismatch sample only when an analog figure beside it shows that mismatch acts (see Problems met).

## Floor codes

The timed write runs at the floor code at 4.5 sigma of the floor bench, with sigma at its one-sided 90% upper confidence bound, in the worse of the two write directions (write-margin note, section The floor took one direction at time zero): code 4 at ss and code 3 at fs. Until the floor took both directions the ss rows ran at code 5, where the runs below were made. At code 4 without mismatch the margin at ss is 1.19 ns (`signoff sim signoff/intwordlinesram.toml timed_write --corner ss --samples 0 -j 1 --at wcode=4`, 2026-12-25, on the drawn cells). `at = {wcode = N}` on each row sets the code, and the deck's own code pair stays the macro's default.

## Margin and its reason

A write is safe when the cell is past its metastable point by the time its drive ends. We measured how much drive that takes with benches/timed_write_settle.sp. Two cells of one row, one written 1 over 0 and one 0 over 1, sit behind their own precharge, column mux and write driver, with the word line from the schematic selector and driver held on at the floor code. wde is cut off at a time that is swept in 20 ps steps from 1.12 ns, just after it has risen, to 2.10 ns, past the flip, and the word line is cut the controller's own delay later, as in a write. Each step records whether the cells keep the written value. `python3 -m measure.timed_write --settle` takes, per cell, the shortest cut after which every longer cut writes, and the time from the flip to the end of drive at that cut, with the end of drive found as in the timed write.

The delay is the time from wde's fall at VDD/2 to the word line's fall at half its peak in the timed write (Results below): 0.615 ns at ss and code 5 and 0.448 ns at fs and code 3 without mismatch, and 0.609 to 0.610 ns and 0.449 to 0.457 ns in its two mismatch samples. The settle deck delays its row select by `wordline_delay_ns`, 0.555 ns at ss and 0.39 ns at fs, which gives 0.610 to 0.615 ns and 0.447 to 0.451 ns from wde's fall to the word line's over every cut and sample.

| corner, code | samples | shortest cut that writes (ns) | flip after the end of drive at that cut (ns) |
|---|---|---|---|
| ss, 5 | 8 | 1.18 to 1.22 | 0.547 to 0.592 |
| fs, 3 | 8 | 1.18 to 1.30 | 0.269 to 0.442 |

In every sample the cut 20 ps shorter left the cell uncrossed, and in none of the 1600 cut writes (2 cells, 50 cuts, 8 samples, 2 corners) did a cell cross and then fall back, or cross more than once. A wde pulse of 0.1 to 0.2 ns already takes the bitline low enough that the word line, which stays up for the controller's delay, finishes the write from the bitline's own charge after the driver has let go. So a cell that has crossed by the end of its drive keeps the written value, and so did every cell that crossed up to 0.27 ns later. Every figure measured is negative, so the rows keep the 0.05 ns that the earlier sweep had set, when wde and the word line were cut at the same time and the flip came 5 to 44 ps before the word line's fall (8 samples at each corner, 2026-12-24).

The settle deck has no row, so it is not in the macro's configuration. It was run through a configuration of its own, /tmp/runs/timed-settle.toml, which is not kept in the project:

    include = "signoff/intwordlinesram.toml"
    name = "settle"

    [[bench]]
    name = "timed_write_settle"
    deck = "benches/timed_write_settle.sp"

and these commands (schematic selector, driver and column, 2026-12-25, working tree of branch h-timed), 224 s of CPU each:

    signoff sim /tmp/runs/timed-settle.toml timed_write_settle --corner ss --samples 8 --at wcode=5 --at wordline_delay_ns=0.555 -j 1 --out /tmp/runs/timed-settle-ss
    signoff sim /tmp/runs/timed-settle.toml timed_write_settle --corner fs --samples 8 --at wcode=3 --at wordline_delay_ns=0.39 -j 1 --out /tmp/runs/timed-settle-fs
    python3 -m measure.timed_write --settle /tmp/runs/timed-settle-ss/spec/timed_write_settle
    python3 -m measure.timed_write --settle /tmp/runs/timed-settle-fs/spec/timed_write_settle

The delay was set from runs at each corner without mismatch. With no delay the deck's own time from wde's fall to the word line's is about 0.05 ns. A run with the delay but with the sweep still starting at 1.30 ns, as before, wrote both cells even at the shortest cut, which is why the sweep now starts just after wde rises.

## Results

On the extracted wl_core with every other block as a schematic, 2026-12-25, working tree of branch h-timed (the deck, pins and measurement of commit 40de980):

    signoff sim signoff/intwordlinesram.toml timed_write --corner ss --samples 2 --at wcode=5 -j 1 --out /tmp/runs/timed-tw-ss
    signoff sim signoff/intwordlinesram.toml timed_write --corner fs --samples 2 --at wcode=3 -j 1 --out /tmp/runs/timed-tw-fs
    signoff sim signoff/intwordlinesram.toml timed_write --corner ss --samples 0 --at wcode=5 -j 1 --out /tmp/runs/timed-tw-ss0
    signoff sim signoff/intwordlinesram.toml timed_write --corner fs --samples 0 --at wcode=3 -j 1 --out /tmp/runs/timed-tw-fs0

| corner, code | samples | margin_ns | errors | wordline_peak_pct | CPU of the command |
|---|---|---|---|---|---|
| ss, 5 | none | 1.499 | 0 | 84.8 | 38 s |
| ss, 5 | 2 | 1.477 and 1.506 | 0 in both | 84.1 and 84.4 | 81 s |
| fs, 3 | none | 1.767 | 0 | 92.3 | 38 s |
| fs, 3 | 2 | 1.724 and 1.734 | 0 in both | 91.7 in both | 83 s |

All four rows were met in these runs, and in every write wde ended the drive. The smaller figure is always the first write's, which also charges VDD_WL from 0 V. The CI run of f616318 gave 2.09 to 2.16 ns at ss and 2.18 to 2.24 ns at fs with 4 samples, measured to the word line's fall. Run beside the ss command above, the deck of 4bb85ed gave 2.086 and 2.115 ns for the same two samples. The difference is the 0.61 ns from wde's fall to the word line's, and moving the pins half a period ahead of the sampling edge moved no edge of the write by as much as a picosecond. The 8-sample runs at each corner and the runs at tt, ff and sf of 2026-12-24 measured to the word line's fall and were not repeated.

At ss without mismatch the first write's wde rises 1.02 ns after the falling clock edge, its word line crosses 50% of its peak 1.44 ns and 90% 2.19 ns after that edge, and the cell flips at 1.76 ns, between the two. wde falls 1.01 ns after the next rising edge and the word line falls through 50% of its peak 1.62 ns after it. So the cell flips about 0.3 ns after its word line is half up, well before it is fully up, and about 1.5 ns of drive is left after the flip, where the settle sweep shows that none is needed. At fs the same edges come at 0.75, 1.01, 1.79 and 1.23 ns after the falling edge, and 0.75 and 1.20 ns after the rising edge. The worry that the driven window is too short for a reduced code does not hold on this deck, because the write driver has the bitline near ground long before the word line is up. The cells, column and decoder are schematics with estimated wire loads, and only wl_core is extracted.

The controller that was put back on its power line (doc/notes/controller.md) raises wde behind its phase gate, while wde still falls from first_cycle on the free clock. In the CI run of 279e018 pinned to two cores (2026-12-25), with that controller, wde rose 1.19 ns after the falling edge at ss in the first mismatch sample, against 1.02 ns above, and fell 0.60 ns before the word line at ss and 0.45 ns at fs, as in the settle sweep. With 4 samples at each corner that run gave 1.22 to 1.33 ns at ss and code 5 and 1.57 to 1.65 ns at fs and code 3, with no wrong cell, every figure measured to wde's fall. wde now rises from the precharge_off latch on the free clock, and the controller's kit cells are simulated from their layouts (doc/notes/controller.md, section The kit cells on their layouts). The CI run of c6e1b8d pinned to two cores (2026-12-26) gave 1.13 to 1.44 ns at ss and code 4 and 1.37 to 1.61 ns at fs and code 3, with no wrong cell.

CI runs 4 samples at each corner. With a sigma of about 0.055 ns in the 8-sample runs of 2026-12-24, the smallest margin sits more than 25 sigma above the 0.05 ns limit, so 4 samples lose little.

The CPU above is that of the whole command, with the two corners running at once and other simulations on the machine. Two samples at ss took 81 s, against 78 s for the deck of 4bb85ed run the same day. The run now ends at 37.75 ns, against 40 ns with the hand-typed pins. With the stimulus generator's usual four cycles after the last access it ran to 47.75 ns and took 94 s, so the timed-write sequence ends two cycles after its last write.

## Planted fault

tests/faults/write_select_swapped.patch gives the column mux's write pass device on blb0 its gate from wsel1 instead of wsel0, a one-character slip. A 1 can then never be written into column 0, and a write to the odd word also drives blb0.

Applied to a copy of commit 40de980 and run on the extracted wl_core at each corner's floor code without mismatch on 2026-12-25 (`signoff sim signoff/intwordlinesram.toml timed_write --corner ss --samples 0 --at wcode=5 -j 1 --out /tmp/runs/timed-fault-ss`, and fs at code 3):

| corner, code | first write, 1 into r0c0 | second write, 0 into r0c1 | errors |
|---|---|---|---|
| ss, 5 | not written | flips 1.598 ns before its drive ends | 1 |
| fs, 3 | not written | flips 1.817 ns before its drive ends | 1 |

The second write's figure is the same as without the fault.

The fault is listed against timed_write_errors_ss. With the row's own 8 mismatch samples on a patched copy (`signoff sim signoff/intwordlinesram.toml timed_write --corner ss --at wcode=5 --samples 8 -j 2`, 2026-12-24, with the pins then typed by hand), the row was missed with 1 cell in each of the 8 samples, and timed_write_ss was not measured because no sample printed a margin. That run was not repeated with the generated pins. signoff's own fault check, which also reruns the whole specification as its baseline, was not run. The pattern bench, which writes both words of a row and reads them back, was not run with the fault.

We also tried slips in the write path that only weaken or slow the write. None is caught, and none should be, because each leaves more than 1.3 ns between the flip and the word line's fall (ss at code 5 unless noted, without mismatch, each on a patched copy of the worktree, 2026-12-24, with the pins then typed by hand). These figures run to the word line's fall and were not repeated. Since wde falls 0.61 ns before the word line at ss, each would be about that much smaller to the end of drive, still far above 0.05 ns.

| slip | margin_ns |
|---|---|
| none, write driver pull-downs at w=2.0 l=0.15 | 1.931 |
| write driver pull-down stacks at w=0.42 | 1.551 |
| write driver pull-down stacks at l=1.5 | 1.361 |
| write driver data inverter's pull-up at l=1.5 | 1.931 |
| cell pull-ups standard Vt instead of high Vt (fs, code 3) | 2.032, against 2.089 as designed |

The timed write therefore catches a write path that cannot write at the floor code, not one that is a few times too weak.

## Problems met

**Pins changed at the falling edge.** The timed write's pins were once typed by hand, and changed at the clock's falling edge, 2.25 ns before the sampling edge at 55% high, while the flow's input delay, the datasheet and every other bench change them half a period (2.5 ns) before it. cs to the controller's half_q flop needs 2.24 ns at ss with the derate, so the rows stood on about 10 ps of setup, and a slower controller would have failed the timed write for a reason that no user would meet. The pins now come from the stimulus generator, which takes its clock from the clock include, and tests/test_sequences.py checks the sequence's edges against their known times.

**Margin ran past the end of drive.** The margin was taken to the word line's fall, but wde falls first, and the write driver lets go of the bitlines then. At ss, code 5, without mismatch, on the deck of that time, the cell flipped at 14.564 ns, wde fell at 16.063 ns and the word line at 16.678 ns, so 0.6 ns of the 2.11 ns reported came after the drive had ended. The settle deck behind the 0.05 ns limit cut wde and the word line at the same time, so it did not show what the cell does in that gap either. The margin now runs to the earlier of wde's and the word line's fall, and the settle deck cuts wde first and the word line the controller's delay later (section Margin and its reason).

The first run of the planted fault with mismatch left both error rows unmeasured. Every sample printed `errors = 1` and, with an error, no margin, so the run printed no figure that mismatch moves, and signoff refused to judge a count that was the same in all 8 samples. The bench now always prints the lowest word-line peak, which spreads over about 1% of VDD between samples (83.9 to 84.9% at ss, code 5, sigma 0.37%), and the same fault then missed timed_write_errors_ss in all 8 samples.

`signoff sim ... timed_write --corner ss,fs --samples 8` without `--at` runs every code that a row of the bench names at every corner given, so it also started fs at code 5, which was stopped. Give each corner its own `--at wcode=N`, as in the commands above.
