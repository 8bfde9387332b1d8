# Real-number model and its bench: problems met on the way

The model (model/intwordlinesram_model.sv) runs the controller's RTL and builds each read from the stage delays that the model bench (model/bench.py) measures at the corner: the controller's clock-to-wl_en, clock-to-wle and clock-to-sae, the decoder's wle-to-dec_n, the word line's 50% and 90% times and VDD_WL at its peak per code on the extracted core, the sense lines' split, and the sense amplifier with its latch. The figures below come from `signoff sim signoff/intwordlinesram.toml model` at the five corners, run while the bench was written.

## The split at sae is not a straight line

The first bitline model was a slope per volt of word-line overdrive taken over the 2 ns between the word line's 50% point and sae. Its fit through two word-line levels gave a threshold of -55 V, because the slope hardly moved with the word line. The sense lines fall within about 0.5 ns and then level off where the read mux's PMOS stops passing the falling bitline, near its threshold above ground: 1.14 V of split at tt and 0.78 V at ss, whatever the word line.

The model now takes the split as an exponential approach, split_max (1 - exp(-slope t / split_max)). The slope is the time to reach 10% of VDD after the word line's 50% point, taken at 70% and 100% of VDD on the word line and fitted as gain times overdrive. split_max is the split 4 ns after the 50% point. With these, the model's split at sae lies 0.2 to 6.9% above the transistor read's smallest split over the five corners, against 10% allowed.

Note that the split at sae sits on the mux's limit at every corner. A slower bitline therefore moves the split very little, and the split row alone would not show a wrong slope. The word-line row below is the one that reacts to a slower row.

## ngspice errors that exit 0

A table name written as `bitline_$level.dat` made ngspice look for a variable called `level.dat`. It printed an error, wrote no table, and exited 0. The bench now fails on any line of an ngspice log that starts with "Error", besides the exit code and the tables it reads (`{$level}` is the right form). The decks' `$ROOT` in the netlists they include is read by ngspice from the environment, so the bench sets it for every run.

## Reading parameters in Icarus

Icarus's $fscanf does not fill a `string`, so names are read into vectors. The first cut kept the file name in 32 characters and cut the front off a longer path, which the logic bench's first runs showed. Paths now have 512 characters and lines are read whole with $fgets, which also lets the generated files carry a comment line. Every parameter starts at a marker value, so a file that repeats one name and misses another fails to load.

The write-safe floor is -1 where no code holds the guard, which the first cut also used as its marker, and `wcode > write_floor` compared a 3-bit vector with an int as unsigned numbers, so a floor of -1 never raised the flag. The marker is now -100 and the comparison is signed.

## Where the transistor read's word line peaks

The first reading of the transistor read took the word line's peak within one period of the sampling edge. The word line stays up until dec_n rises, about one controller delay after the next rising edge, so that window cut the rise short, and at code 0 and ss it read VDD_WL as 1.49 V where the word line went on to 1.56 V. The read deck now saves dec_n of the selected row, and the peak is taken while dec_n is low, as on the selector bench. The model's error on VDD_WL at the peak fell from 0.9 to 3.6% to 0.4 to 1.5% over the corners, and on the word line's 90% time from 2.2 to 3.4% to 1.4 to 1.8%.

## A planted fault that must not crash the bench

The circuit fault that moves a model figure was first a pass gate typed 4.2 um wide instead of 0.42 um. At ss it moved the model's word-line time from 4.52 to 5.86 ns, past the sae edge, but the transistor read's word line never reached 90% of VDD_WL, and the first bench stopped there and printed nothing. The model's own figures are now printed before the transistor read, and where that read cannot be measured the comparisons are left out, so their rows fail as not measured while the model's figures are still judged. At ff the wide pass gate also flipped the cell in the bitline run, so the model could not be built at all. The fault is now the pass gate typed 3 um long instead of 0.3 um (tests/faults/pass_gate_long.patch). It loads the word line as much and leaves the cell readable, and at ss it moves the model's word-line time to 5.57 ns. With it, the write-margin sweep could not flip the cell at some codes at tt, ff, sf and fs, even with the bitline 0.3 V under ground. The model bench now takes such a code as one under the guard, and the floor stops below it, instead of failing. The write-margin bench of the mismatch row still fails on it.

## The tester's sweep passes every read code

The model's split at sae stays above 687 mV and its access within 6.8 ns at every code and corner, so every read code passes the sweep's rule of 150 mV and 12 ns. The sweep then picks code 7 for reads, because no higher code fails. Writes keep one code under the highest code that the flag allows. That rule was set while the flag took the nominal write margin, and mismatch took about one code of it. With the flag now at 4.5 sigma (below), the code of margin is kept twice, and the sweep picks 5 at sf, 4 at tt, ss and ff and 2 at fs (`make code-sweep CORNER=C` on the parameter files of the bound, below). The rule is left as it is until the datasheet's sweep is redone.

## The write-safe flag at 4.5 sigma

The flag was first set on the nominal write margin, which put its floor one code above the mismatch run's (7 against 6 at tt), so a write at code 7 raised no warning. The floor is now taken where the array needs it. With 256 cells, a floor held at 4.5 sigma of the cell leaves about one die in a thousand with a cell beyond it, where 3 sigma leaves about 29%. The model bench (now the floor bench, below) runs the write-margin deck (benches/write_margin.sp) 50 times more at its corner, with cell mismatch switched on and seeds 1 to 50 in signoff's corner header, and takes the mean and standard deviation of each code's margin. The floor is the highest code up to which every code keeps mean minus 4.5 sigma at or above the 10% guard. This is a Gaussian extrapolation from 50 samples, not a count of failing cells. A code at which one sample's sweep never flips the cell has no statistic and ends the floor.

The seeds are the ones signoff gives the write-margin bench's samples, and the deck is the same, so each sample reproduces that bench's run of the same seed (seeds 1 and 2 at ss agree to 0.001% of VDD). The flag therefore never sits above the floor that the write-margin bench's own statistics give. The sample tables are removed once read, and write_samples.csv in the run folder keeps the margins.

Results of `signoff sim signoff/intwordlinesram.toml model --corner tt,ss,ff,sf,fs -j 2 --out build/h3_model` (schematic cells, 2026-12-24):

| corner | nominal floor | 3-sigma floor | 4.5-sigma floor | code at the 4.5-sigma floor, mean - 4.5 sigma (% of VDD) | next code (% of VDD) |
|---|---|---|---|---|---|
| tt | 7 | 6 | 6 | 10.07 | 6.60 |
| ss | 7 | 6 | 5 | 12.65 | 9.04 |
| ff | 7 | 6 | 5 | 12.54 | 9.11 |
| sf | 7 | 7 | 6 | 13.30 | 9.73 |
| fs | 5 | 4 | 3 | 13.41 | 9.73 |

Every floor now takes each code's sigma at its one-sided 90% upper confidence bound, 1.1536 times the sample sigma at 50 samples (Write margin and the write-safe floor, section Sigma at its upper confidence bound). The floor bench rerun that way at each corner (`signoff sim signoff/intwordlinesram.toml floor --corner C --samples 0 -j 1 --out /tmp/runs/floor-floor-C`, working tree of branch h-floor, 2026-12-25, schematic cells) gives:

| corner | nominal floor | 3-sigma floor | 4.5-sigma floor | code at the 4.5-sigma floor, mean - 4.5 sigma (% of VDD) | next code (% of VDD) |
|---|---|---|---|---|---|
| tt | 7 | 6 | 5 | 12.60 | 9.04 |
| ss | 7 | 6 | 5 | 11.57 | 7.97 |
| ff | 7 | 6 | 5 | 11.54 | 8.13 |
| sf | 7 | 7 | 6 | 12.20 | 8.63 |
| fs | 5 | 4 | 3 | 12.27 | 8.59 |

Only the floor at tt moves, from 6 to 5, and the floor bench's samples give the same figures as the write-margin bench's samples of the CI run of commit f616318.

The floor bench's floor.params carries the 4.5-sigma floor as write_floor, and the bench prints every code's mean minus 4.5 sigma (write_margin_codeN_4p5sigma_pct) and the three floors. The logic bench now runs once with each corner's parameter file, so the flag is checked against every corner's floor.

We first tried one deck holding 50 copies of the selector, driver and cell, since each MOSFET instance draws its own mismatch. One code took 130 s at tt, against about 2.8 s for a whole sample of eight codes in its own run. Every copy's flip forces short time steps on the whole matrix. The 50 separate runs take 132 to 155 s a corner in the run above (two runs at once), which added about 140 s to each model bench, and the planted fault pass_gate_long, which reruns its row's bench at every corner, paid it again. The samples, the nominal write margins and the SNM per code therefore moved to a bench of their own, the floor bench (`python3 -m model.bench --floor`), which writes floor.params. The model bench keeps the read's block runs, the model in Icarus and the transistor read. At tt the two took 104 s and 156 s, against 249 s for the whole bench, with every printed figure the same (`signoff sim signoff/intwordlinesram.toml model` and `floor`, 2026-12-25, several runs at once on an 8-core machine).

The model takes the aging shift as a plusarg, `+dvp_mv=SHIFT` in mV (0 when left out), and moves write_unsafe with it. floor.params gives the floor at 0 mV as write_floor and at 50 mV as write_floor_dvp50 (Write margin and the write-safe floor, section Floors at 0 and 50 mV), and more shifts can be added as write_floor_dvpN. A shift between two given ones takes the floor of the larger, which can only be lower. Beyond the largest given shift the flag is unknown. The logic bench checks the flag at 0 and 50 mV with every corner's file, and at 25 and 75 mV with the first.

## The model's read at 55% high

The macro's clock may run 45 to 55% high, and the end that shortens the low phase is the one the word line must beat, so the model's own read runs at 55% high. benches/model/clock.inc holds the period and duty cycle once. The controller deck takes its clock from it, with its own stimulus of the same read (address 21 sampled at 10 ns), the word-line deck times dec_n and wl_en from it, and model/bench.py passes the duty cycle to the model's Icarus read (+clock_duty). At ss the word line now reaches 90% 4.73 ns after the sampling edge, against 4.52 ns at 50%.

Note that the transistor read that the model is compared with still ran at 50% in the run above. The model's word-line time then reads 6.1 to 8.2% late against it (1.4 to 1.8% before), inside the 10% of the model_wordline row. It should return to about 2% once the transistor read also runs at 55%.

## The word line's lead over sae with a clock tree

The row wordline_before_sense held the model's word line at 90% to at most 5.0 ns after the sampling edge, which assumes that the edge firing sae reaches the controller's flip-flops at exactly 5.0 ns. A routed controller with a clock tree (about 0.8 ns at ss) moves both clk to wle and clk to sae by the insertion delay, so that figure would fail while the word line still leads sae.

The figure is now wl90_lead_ns, the time from the word line at 90% to the edge that fires sae as it reaches the controller's first flip-flop, with a minimum of 0. The controller deck probes the clock pin (CLK) of every sequential cell of the controller's netlist, found from the kit's pin order, and the earliest rising arrival at the sae edge gives clk_tree_ns. The model adds it to the clock edge. Falling-edge flip-flops are left out, and a gated clock that does not rise at that edge is skipped. Without a tree every clock pin sits on clk, clk_tree_ns is 0, and the figure is exactly 5.0 ns minus the old one, so it fails wherever the old row failed. Taking the earliest clock pin errs on the strict side by the tree's skew. The figures were 1.07 ns at tt, 0.27 ns at ss, 1.27 ns at ff, 0.91 ns at sf and 0.89 ns at fs. The pass_gate_long fault moved the old figure to 5.57 ns at ss at 50%. With the fault applied to a scratch copy of the project, `signoff sim signoff/intwordlinesram.toml model --corner ss --samples 0` gave a word line at 90% 5.74 ns after the sampling edge and wl90_lead_ns = -0.74 ns, so the row still catches it. No write code kept the guard at 4.5 sigma there, and some samples never flipped at codes 6 and 7, which the bench took as under the guard without failing. That run was not a `signoff run` of the fault, which reruns the row at every corner.

## The word line on the drawn cell

Once the bit cell was drawn, the macro's array took the extracted cell, whose netlist carries its own 1.01 fF of word-line wiring. The model's word-line deck still put the old 9 fF wire estimate on the selected word line as well, so the cell's wiring was counted twice there. `signoff sim signoff/intwordlinesram.toml model --corner ss --samples 0 -j 1` (2026-12-25, working tree after the bit cell's layout key) gave wl90_lead_ns = -0.085 ns, under the row's 0, with the model's word line 3.9% late against the transistor read. The selected word line now carries only its 16 drawn cells, and each idle one the 15.4 fF of wiring that the array's extraction gives a row. The same run then gave +0.104 ns and 0.04%. The lead at ss was 0.26 ns with the old 9 fF on schematic cells, so the drawn word line's heavier wiring (16.2 fF on the row) costs about 0.16 ns of it. The selector bench and the model's bitline deck take the same 15.4 fF.

## Block runs on the drawn column slice and decoder

The bitline block run (benches/model/bitline.sp) now holds one column slice on its two columns of cells instead of the loose precharge, mux, write driver and sense amplifier with the column's old wire estimates, and the controller block run loads the controller with the eight slices instead of eight bare sense amplifiers, so pre_n, rsel_n, wsel, wde, dq and sae carry the slices' gates. The macro's configuration gives both runs the slice's extraction, and the decoder's too. In the CI run of d8650b9 the model's split at sae follows the transistor read within 10% at every corner (0.60, -5.60, -0.61, -4.27 and -9.95% at tt, ss, ff, sf and fs), so model_split is met, at fs with 0.05% to spare. Its last recorded figure at fs was -13.1% (CI run of 3e27ae0), and no fit of split_max or the slope was changed to get there. The sense run (benches/model/sense.sp) keeps the schematic sense amplifier, so the model's read access is 2.5 to 5.1% short of the transistors', which take 0.3 ns longer from sae to dout at ss on the drawn slice than on its schematic (the read bench at ss through `signoff sim`, before and after the slice got its layout key).

The drawn decoder moved the model's word line at 90% past the edge that fires sae at ss (wl90_lead_ns = -0.025 ns in the same run), and that row is on the pending list (design review case 39).

## Kit cells from their layouts

The model bench no longer includes the kit's sky130_fd_sc_hd SPICE file in its decks. Its cell list in signoff/intwordlinesram.toml names every kit cell of the controller and the benches, so signoff's netlist carries them as extracted from the kit's layouts, as every deck bench takes them (doc/notes/controller.md, section The kit cells on their layouts). A kit cell missing from the list now stops ngspice with an unknown subcircuit. In the CI run of c6e1b8d (2026-12-26) the controller block run at ss measured the clock to wle at 1.28 ns and to sae at 1.66 ns, against 1.04 and 1.05 ns on the kit netlists in the CI run of d8650b9, and the model's read access stayed within -4.91% of the transistor read at ss and -2.43% to -3.93% elsewhere.
