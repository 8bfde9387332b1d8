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

With 256 cells a die has a cell beyond three sigma about 29% of the time, so the floors are stated at 4.5 sigma, which leaves about one die in a thousand with a cell beyond. `floor_at_sigma` in measure/write_margin.py takes each code's mean and sigma over the 50 samples and returns the highest code up to which every code keeps mean minus 4.5 sigma at or above the 10% guard. 50 samples reach only about 2.3 sigma, so the figure is a Gaussian extrapolation of their mean and sigma.

Mean minus 4.5 sigma in % of VDD, on the schematic, from `signoff sim signoff/intwordlinesram.toml write_margin --corner ss,fs --samples 50 -j 2 --out build/h2_wm` and the same with `--corner tt,ff,sf --out build/h2_wm3` (2026-12-24):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | floor at 4.5 sigma | floor at 3 sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 31.1 | 27.9 | 24.4 | 20.8 | 17.2 | 13.6 | 10.1 | 6.6 | 6 | 6 |
| ss | 30.7 | 27.0 | 23.3 | 19.9 | 16.2 | 12.6 | 9.0 | 5.4 | 5 | 6 |
| ff | 29.4 | 26.1 | 22.7 | 19.4 | 16.0 | 12.5 | 9.1 | 5.7 | 5 | 6 |
| sf | 34.1 | 30.4 | 27.3 | 23.6 | 20.3 | 16.8 | 13.3 | 9.7 | 6 | 7 |
| fs | 24.4 | 20.7 | 17.0 | 13.4 | 9.7 | 6.1 | 2.5 | -1.1 | 3 | 4 |

The floor drops by one code at ss, ff, sf and fs and holds at tt, where code 6 keeps 10.1%, so the lowest floor across the corners is now code 3, at fs. The floors at three sigma are those of the table above. The sigma is 1.4 to 1.7% of VDD at every corner and code, so 1.5 more sigma costs 2.1 to 2.6% of VDD, a little under one code's step of about 3.6%.
