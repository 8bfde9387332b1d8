# Write margin and the write-safe floor

A lower word line weakens the pass gate, which helps the read SNM and hurts writes. We measure writability as the bitline trip voltage. The cell holds 1 on the side being written, its word line sits at VDD_WL of the code under test, the other bitline is held at VDD, and the written bitline is swept down from VDD. The bitline voltage at which the cell flips, in % of VDD, is the write margin. A larger margin is an easier write, and a margin below zero means that a grounded bitline cannot write the cell at all. Taking it as a share of VDD lets one guard hold at every supply.

The guard is 10% of VDD, and its reason is given with the write_margin row. The model takes the same definition and guard for its write-safe flag.

## Bench

The write-margin bench has one bit cell whose word line comes from the schematic selector and word-line driver, held on at a code as in the SNM bench. Both bitlines are fed through 1 kohm, and the trip is read on the cell's bitline itself. All eight codes are swept inside one run with alterparam, so every code sees the same mismatch draw of the cell, selector and driver. For each code the written bitline is ramped down from VDD at 10 mV/ns in a transient that starts from the cell holding 1 (.ic on its 0 node), and the table is written with a 100 ps step, 1 mV of bitline a step. measure/write_margin.py takes the trip halfway between the last point that still held and the next one, because the bitline jumps by about 90 mV at the flip as the cell's current through the 1 kohm changes. It prints `margin_code0_pct` to `margin_code7_pct` and, as `write_margin_pct`, the margin at the write code of the default code pair (wcode 0). The ramp runs on to 0.3 V under ground, so a cell that cannot be written still gives a negative figure instead of failing the run. A sample costs 2 to 3 s of CPU.

## The first bench left the state to the operating point

The first version swept the bitline with two DC sweeps (20 mV steps to find the flip, then 1 mV steps from just above it) and set the cell's state with a .nodeset on its 0 node. At the crossing of ff, 1.98 V and -40 C all 50 samples failed: the operating point settled on the cell's metastable point (q at 0.87 V and qb at 0.96 V with both bitlines high) instead of the stored 1, and the sweep started from there. A .nodeset on both nodes settled on the same point. A DC sweep restarts from an operating point, so no guess holds the state reliably. The bench now ramps the bitline in a transient from a state set by .ic, which the solver holds while it finds the initial point. At the five locked corners the two versions agree within 1.2% of VDD on every code.

## Results

Mean minus three sigma over 50 mismatch samples, in % of VDD, on the schematic, from `signoff sim` of 2026-12-24 with the transient bench. The write-safe floor is the highest code up to which every code holds the guard. A higher code gives a lower VDD_WL and a weaker write, so a write code above the floor is flagged.

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | write-safe floor |
|---|---|---|---|---|---|---|---|---|---|
| tt | 33.6 | 30.3 | 26.7 | 23.1 | 19.5 | 15.9 | 12.3 | 8.8 | 6 |
| ss | 33.2 | 29.4 | 25.8 | 22.2 | 18.6 | 15.0 | 11.4 | 7.7 | 6 |
| ff | 31.9 | 28.5 | 25.1 | 21.7 | 18.2 | 14.7 | 11.2 | 7.7 | 6 |
| sf | 36.7 | 33.0 | 29.8 | 26.1 | 22.7 | 19.2 | 15.7 | 12.1 | 7 |
| fs | 27.0 | 23.2 | 19.5 | 15.9 | 12.2 | 8.6 | 4.9 | 1.3 | 4 |

The table was made by these commands:

    signoff sim signoff/intwordlinesram.toml write_margin -j 3 --out build/work/wm5
    python3 -m measure.write_margin --floor 10 build/work/wm5/spec/write_margin

The row itself, at wcode 0, is met at every corner, with fs lowest at 27.0%. Across the corners the floor is code 4, set by fs (slow NMOS pass gate, fast PMOS pull-up, -40 C). The default write code of 0 is therefore safe everywhere. Tying both codes to the read code of 7 would not be, because code 7 keeps only 1.3% at fs.

The margin falls by about 3.6% of VDD a code at every corner, which is close to the 3.57% step of VDD_WL itself. Down to code 7 (VDD_WL at 75% of VDD) we see no knee of the kind that the reference paper places at a word line about 26% under VDD. The sigma is 1.4 to 1.7% of VDD and barely changes with the code.

The values.csv of a run holds only the row's mean minus and plus three sigma, so the per-code figures above are computed by `--floor` from the sample folders' tables with the same code as the bench's post.

## Floors at 4.5 sigma

With 256 cells a die has a cell beyond three sigma about 29% of the time, so the floors are stated at 4.5 sigma, which leaves about one die in a thousand with a cell beyond. `floor_at_sigma` in measure/write_margin.py takes each code's mean and sigma over the 50 samples and returns the highest code up to which every code keeps mean minus 4.5 sigma at or above the 10% guard. 50 samples reach only about 2.3 sigma, so the figure is a Gaussian extrapolation of their mean and sigma. Since 2026-12-25 the sigma is taken at its upper confidence bound (next section). The table below is the earlier one, with the sample sigma.

Mean minus 4.5 sigma (sample sigma) in % of VDD, on the schematic, from `signoff sim signoff/intwordlinesram.toml write_margin --corner ss,fs --samples 50 -j 2 --out build/h2_wm` and the same with `--corner tt,ff,sf --out build/h2_wm3` (2026-12-24):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | floor at 4.5 sigma | floor at 3 sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 31.1 | 27.9 | 24.4 | 20.8 | 17.2 | 13.6 | 10.1 | 6.6 | 6 | 6 |
| ss | 30.7 | 27.0 | 23.3 | 19.9 | 16.2 | 12.6 | 9.0 | 5.4 | 5 | 6 |
| ff | 29.4 | 26.1 | 22.7 | 19.4 | 16.0 | 12.5 | 9.1 | 5.7 | 5 | 6 |
| sf | 34.1 | 30.4 | 27.3 | 23.6 | 20.3 | 16.8 | 13.3 | 9.7 | 6 | 7 |
| fs | 24.4 | 20.7 | 17.0 | 13.4 | 9.7 | 6.1 | 2.5 | -1.1 | 3 | 4 |

The floor drops by one code at ss, ff, sf and fs and holds at tt, where code 6 keeps 10.1%, so the lowest floor across the corners is now code 3, at fs. The floors at three sigma are those of the table above. The sigma is 1.4 to 1.7% of VDD at every corner and code, so 1.5 more sigma costs 2.1 to 2.6% of VDD, a little under one code's step of about 3.6%.

## Sigma at its upper confidence bound

The sigma of 50 samples is itself uncertain by about a tenth, so mean minus 4.5 sigma has a standard error of about half a sigma, 0.7% of VDD at tt. Every floor now takes each code's sigma at its one-sided 90% upper confidence bound, the sample sigma times sqrt((n - 1) / chi2), where chi2 is the lower 10% point of the chi-square distribution with n - 1 degrees of freedom. At n = 50 that point is 36.82 and the factor 1.1536, so 4.5 sigma at the bound is 5.19 sample sigma. `sigma_bound` in measure/samples.py finds the point by bisection on the regularized incomplete gamma function, and the floor bench, `sample_floor` in measure/write_margin.py and the datasheet's tables all take it from there. The 3-sigma floors take the bound as well. The write_margin row and the SNM figures are not floors and keep the sample sigma.

Mean minus 4.5 sigma at the bound in % of VDD, on the schematic, from the 50 write-margin samples per corner of the CI run of commit f616318 (pinned to two cores, 2026-12-25), printed by `python3 -m measure.write_margin --floor 10 --sigma 4.5 build/signoff/intwordlinesram/spec/write_margin` on that run's folder on the working tree of branch h-floor. The floor bench's own samples of that run (write_samples.csv, the same seeds) give the same figures to 0.01%.

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | floor at 4.5 sigma | with the sample sigma | floor at 3 sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 29.96 | 26.80 | 23.34 | 19.70 | 16.10 | 12.60 | 9.04 | 5.60 | 5 | 6 | 6 |
| ss | 29.58 | 25.85 | 22.21 | 18.79 | 15.12 | 11.57 | 7.97 | 4.35 | 5 | 5 | 6 |
| ff | 28.21 | 24.98 | 21.67 | 18.35 | 14.97 | 11.54 | 8.13 | 4.70 | 5 | 5 | 6 |
| sf | 32.95 | 29.20 | 26.14 | 22.48 | 19.22 | 15.66 | 12.20 | 8.63 | 6 | 6 | 7 |
| fs | 23.26 | 19.54 | 15.83 | 12.27 | 8.59 | 4.98 | 1.42 | -2.19 | 3 | 3 | 4 |

The bound costs 1.1 to 1.2% of VDD at 4.5 sigma, a third of a code. Only tt moves. The floor bench was then run at each corner on the working tree of branch h-floor (`signoff sim signoff/intwordlinesram.toml floor --corner C --samples 0 -j 1 --out /tmp/runs/floor-floor-C`, 2026-12-25, 2.3 to 2.8 CPU minutes a corner). Its sample margins (write_samples.csv) matched the CI run's byte for byte at every corner, so it printed the floors of the table, and model/params/ holds them.

## The floor at tt stood on the point estimate

The floor at tt was published as code 6, where mean minus 4.5 sample sigma was 10.07% against the 10% guard. That is a tenth of the figure's own standard error from the guard, so another 50 seeds would have put the floor at 5 about as often as at 6. The cause was taking the sample sigma of 50 samples as the cell's sigma. The fix is the bound above, which puts code 6 at tt at 9.04% and the floor at 5. The floors at ss (5) and fs (3), at which the timed write runs, and the default write code of 0 are unchanged. The model's write_unsafe at tt now flags code 6.

## Aged write margin in both directions

The codes are chosen on the tester at time zero, so the write code must still write at end of life. The kit has no aging model, so aging is a threshold shift dVp on a cell that has held 1 on bl through its life: dVp on the pull-up that held 1 (xpu0) and on the selector's P1 and P2, dVp/4 on the pass gates and pull-downs (an assumption, for hot carriers at a low duty), and none on xpu1 and the word-line driver. The deck takes `.param dvp=0` in volts, and signoff's `--at dvp=0.05` or a row's `at` overrides it, since signoff repeats its at-values after the deck's own lines. The deck reads each aged instance's own delvto after every `reset` and alters it by the shift. The instance's value holds the model's terms and the sample's own mismatch draw (xpu0 read 0.1702 V at fs without mismatch and 0.1492 V in sample 1). The shifts are read back after each transient, and a table is written only where every one held, so a lost shift fails the post.

The bench writes in two directions:

| direction | cell before the ramp | ramped bitline | flips when |
|---|---|---|---|
| over | holds 1 on bl | bl | q falls under the trip point of the inverter driving qb (xpu1, xpd1) |
| back | holds 0 on bl, as after a write of 0 | blb | qb falls under the trip point of the inverter driving q (xpu0, xpd0) |

Aging helps "over", because the node being pulled down is held by the weakened xpu0. It hurts "back", because the weakened xpu0 lowers the trip point of its own inverter, so qb must be pulled further down before the cell turns over. Without a shift the two directions are mirror images and agree exactly on a cell without mismatch.

By default the deck runs "over" at every code and "back" at the write code only, which adds one transient of nine to the write_margin row's runs. `last_code` ends the code sweep early and `back_sweep=1` runs "back" at every code swept. The post prints `write_margin_pct`, which stays the "over" direction that the write_margin row has always held, and beside it `write_margin_back_pct` and `write_margin_worse_pct`, the lower of the two.

Without mismatch at fs, at 0 and 50 mV (`signoff sim signoff/intwordlinesram.toml write_margin --corner fs --samples 0 --at back_sweep=1 -j 1 --out /tmp/runs/wmage-dev2`, and the same with `--at dvp=0.05`, working tree of branch h-wmage, 2026-12-25, schematic), in % of VDD:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| either direction, 0 mV | 32.13 | 28.23 | 24.57 | 20.81 | 17.27 | 13.54 | 9.83 | 6.05 |
| over, 50 mV | 32.28 | 28.41 | 24.69 | 20.86 | 17.32 | 13.52 | 9.78 | 6.16 |
| back, 50 mV | 31.57 | 27.76 | 23.83 | 20.12 | 16.37 | 12.66 | 9.03 | 5.27 |

"back" loses 0.56 to 0.95% of VDD at 50 mV, somewhat less than the 1.1% that a trip point falling by a third of the shift would give. "over" moves by at most 0.2%. VDD_WL moves by under 1 mV a code.

## The aged row at fs, and fs at 4.5 sigma

The write_margin_aged row holds the worse direction to the 10% guard at fs, at dVp = 50 mV (a design point, not a process figure) and at the floor code of fs, code 3, at mean minus three sigma of 50 samples. It runs the same deck under its own bench name, so that its samples stay out of the write-margin folder. The datasheet's tables group the sample folders of a bench by corner whatever their at-values (measure/samples.py), so aged samples in that folder would be mixed into fs's unaged ones.

`signoff sim signoff/intwordlinesram.toml write_margin_aged --corner fs --samples 50 --at dvp=0.05 --at wcode=3 -j 1 --out /tmp/runs/wmage-aged-fs` (working tree of branch h-wmage, 2026-12-25, schematic, 132 CPU seconds) gave the following at code 3, in % of VDD. `python3 -m measure.write_margin --worse --sigma 4.5` on its folder prints the same table.

| figure | mean | sigma | mean - 3 sigma | mean - 4.5 sigma, sigma at its 90% upper bound |
|---|---|---|---|---|
| over | 20.96 | 1.66 | 15.98 | 12.33 |
| back | 20.06 | 1.96 | 14.19 | 9.90 |
| worse of the two, per sample | 19.65 | 1.64 | 14.73 (the row) | 11.13 |

The row is met at 14.73%. "back" was the lower direction in 35 of the 50 samples.

At 4.5 sigma, fs misses the guard at code 3 by 0.1% of VDD. The figure that counts there is "back" on its own (9.90%), not the per-sample worse (11.13%). The lower of two spreads has a narrower sigma than either, so its Gaussian tail lies above the tail of the direction that loses, and a cell fails if either write fails. The floor bench therefore takes each direction on its own statistics, below. The cause of the miss is the aged xpu0's lower trip point, and there is no design change for it. Instead the floor at fs moves down to code 2 at 50 mV, while the row stays at code 3 and three sigma.

## Floors at 0 and 50 mV

The floor bench runs 50 more samples at dVp = 50 mV with the same seeds, in both directions, at codes 0 to the unaged floor only, since aging cannot raise the floor. Each code keeps the lower of the two directions' mean minus 4.5 sigma (sigma at its 90% upper bound), and floor.params carries the floor at 50 mV as write_floor_dvp50 beside write_floor. Runs of `signoff sim signoff/intwordlinesram.toml floor --corner C --samples 0 -j 1 --out /tmp/runs/wmage-floor-C` (working tree of branch h-wmage, 2026-12-25, schematic, two runs at once):

| corner | floor at 0 mV | floor at 50 mV | at the 0 mV floor code, 50 mV, lower direction (% of VDD) | CPU seconds |
|---|---|---|---|---|
| tt | 5 | 5 | 10.60 | 330 |
| ss | 5 | 4 | 9.23 | 302 |
| ff | 5 | 4 | 9.38 | 377 |
| sf | 6 | 5 | 9.80 | 358 |
| fs | 3 | 2 | 9.90 | 253 |

The unaged figures are those of the section above to the last digit. The bench took 2.3 to 2.8 CPU minutes a corner before the aged runs, so they add about 100 s at fs to 200 s at sf, about 14 CPU minutes over the five corners. A first cut of the bench took the floor at 50 mV from the per-sample worse of the two directions, which kept the unaged floor at every corner (code 3 at fs at 11.13%). That is the optimistic tail described above, and it was replaced before the model's parameters were made.

The default write code of 0 keeps at least two codes of headroom at 50 mV at every corner. The timed write still runs at the unaged floor codes (5 at ss, 3 at fs), which are above the floors at 50 mV at both corners.

## The floor took one direction at time zero

The unaged floor was taken on the "over" direction alone, writing 0 over a stored 1, because the two directions of an unaged cell are the same circuit. They rest on different devices of the cell, though, so under mismatch each direction is its own set of 50 draws. The aging table (doc/notes/aging.md) ran both at every code and found "back" with a 11 to 20% wider sample sigma at every corner at dVp = 0, the means within 0.22% of VDD. At ss, code 5 kept 9.98% of VDD at 4.5 bounded sigma in that direction, under the guard, while the floor bench still gave 5. A cell must take either value, so the floor bench now runs both directions at every code at dVp = 0 too and keeps, per code, the lower of the two directions' own 4.5-sigma figures, as the aged floor already did. `signoff sim signoff/intwordlinesram.toml floor --corner ss --samples 0 -j 1` (2026-12-25) then gave 4 at ss, and the timed write's ss rows moved to code 4. The other corners keep their floors in the aging table at dVp = 0 (5 at tt and ff, 6 at sf, 3 at fs). A second set of 50 seeds at ss gave "back" a wider sigma again but a higher mean, with the floor at 5, so ss sits on the guard and the floor there rests on the samples drawn. The write-margin bench's own row and the datasheet's per-code tables stay on the "over" direction.
