# Write margin and the write-safe floor

A lower word line weakens the pass gate, which helps the read SNM and hurts writes. We measure writability as the bitline trip voltage. The cell holds 1 on the side being written, its word line sits at VDD_WL of the code under test, the other bitline is held at VDD, and the written bitline is swept down from VDD. The bitline voltage at which the cell flips, in % of VDD, is the write margin. A larger margin is an easier write, and a margin below zero means that a grounded bitline cannot write the cell at all. Taking it as a share of VDD lets one guard hold at every supply.

The guard is 10% of VDD, and its reason is given with the write_margin row. The model takes the same definition and guard for its write-safe flag.

## Bench

The write-margin bench has one bit cell whose word line comes from the schematic selector and word-line driver, held on at a code as in the SNM bench. Both bitlines are fed through 1 kohm, and the trip is read on the cell's bitline itself. All eight codes are swept inside one run with alterparam, so every code sees the same mismatch draw of the cell, selector and driver. For each code a 20 mV sweep finds the flip, and a 1 mV sweep from 10 mV above it is written out. measure/write_margin.py takes the trip halfway between the last point that still held and the next step, because the bitline jumps by about 90 mV at the flip as the cell's current through the 1 kohm changes. It prints `margin_code0_pct` to `margin_code7_pct` and, as `write_margin_pct`, the margin at the write code of the default code pair (wcode 0).

A whole 1 mV sweep from VDD down cost about 16 s of CPU a sample at tt, against 2 to 4.5 s for the two-step sweep. The coarse sweep runs on to 0.3 V under ground, so a cell that cannot be written still gives a negative figure instead of failing the run.

## Results

Mean minus three sigma over 50 mismatch samples, in % of VDD, on the schematic, from `signoff sim` of 2026-12-24. The write-safe floor is the highest code up to which every code holds the guard. A higher code gives a lower VDD_WL and a weaker write, so a write code above the floor is flagged.

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | write-safe floor |
|---|---|---|---|---|---|---|---|---|---|
| tt | 34.6 | 31.0 | 27.3 | 23.7 | 20.1 | 16.5 | 12.9 | 9.2 | 6 |
| ss | 33.8 | 30.1 | 26.4 | 22.8 | 19.2 | 15.6 | 12.0 | 8.4 | 6 |
| ff | 32.6 | 29.1 | 25.6 | 22.1 | 18.6 | 15.1 | 11.6 | 8.0 | 6 |
| sf | 37.8 | 34.2 | 30.6 | 27.1 | 23.5 | 20.0 | 16.4 | 12.8 | 7 |
| fs | 27.5 | 23.7 | 20.0 | 16.4 | 12.7 | 9.1 | 5.4 | 1.7 | 4 |

The table was made by these commands:

    for corner in tt ss ff sf fs; do
      signoff sim signoff/intwordlinesram.toml write_margin --corner $corner -j 2 --out build/work/write_margin/$corner
      python3 -m measure.write_margin --floor 10 build/work/write_margin/$corner/spec/write_margin
    done

The row itself, at wcode 0, is met at every corner, with fs lowest at 27.5%. Across the corners the floor is code 4, set by fs (slow NMOS pass gate, fast PMOS pull-up, -40 C). The default write code of 0 is therefore safe everywhere. Tying both codes to the read code of 7 would not be, because code 7 keeps only 1.7% at fs.

The margin falls by about 3.6% of VDD a code at every corner, which is close to the 3.57% step of VDD_WL itself. Down to code 7 (VDD_WL at 75% of VDD) we see no knee of the kind that the reference paper places at a word line about 26% under VDD. The sigma is 1.4 to 1.7% of VDD and barely changes with the code.

The values.csv of a run holds only the row's mean minus and plus three sigma, so the per-code figures above are computed by `--floor` from the sample folders' tables with the same code as the bench's post.
