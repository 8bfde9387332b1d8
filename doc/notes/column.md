# Column periphery notes

The column periphery sits under the array and contains, per bit, two precharge cells, one 2:1 column mux, a write driver, a StrongARM sense amplifier and an output latch. The sense amp sees the bitlines through the PMOS half of the mux (sbl, sblb), and the write driver reaches them through the NMOS half (wbl, wblb). Three problems came up while the first cut was simulated, and all three are fixed in the netlists. The last one puts a rule on the controller. The sense amp's offset is measured by its own bench, described below.

## Sense amp hysteresis from the output latch

The first output latch was a NAND SR latch whose gates sat directly on s_n and r_n. The gate capacitance of a NAND input depends on whether the stacked transistor below it is on, so the load on each sense amp output followed the bit the latch held. The sense amp then favoured the stored value. At ss, 1.62 V and -40 C with no mismatch, an input split stepped upwards in 5 mV steps flipped the output only at +30 mV.

We now put an inverter on each of s_n and r_n and build the latch from NOR gates behind them. Both inverters are in the same state during reset whatever the latch holds, so the loads match. The same test now flips between 0 and +5 mV going up and between 0 and -5 mV going down. Ports and polarities of output_latch are unchanged.

## Sense amp offset

The offset bench loads the sense amp with its output latch and feeds both inputs through 5 kohm and 25 fF, with sae rising in 100 ps through 300 ohm. As on a read, the higher input sits at VDD and the lower one |split| under it. Each mismatch sample is one run, in which the split is searched with alterparam and reset, so the sample's mismatch draw holds for every step. The search tries both ends (-600 and +600 mV, four times the split budget, so that a lopsided latch is still measured) and then halves the bracket twelve times, to 0.3 mV, and measure/offset.py prints the split at which the decision turns over as `offset_mv`. A positive offset means that inp must be that much above inn to read 1.

Each row below is 30 samples, on the schematic, from `signoff sim signoff/intwordlinesram.toml offset --corner CORNER -j 2 --out build/work/offset/CORNER` of 2026-12-24, made while the bracket was still -150 to +150 mV. The CI run with the wider bracket gives the same mean and sigma at every corner.

| corner | sigma | mean | largest | six sigma |
|---|---|---|---|---|
| tt | 14.2 mV | -3.8 mV | -31.8 mV | 85 mV |
| ss | 12.1 mV | -3.0 mV | -28.0 mV | 73 mV |
| ff | 15.2 mV | -4.1 mV | -34.1 mV | 91 mV |
| sf | 14.7 mV | -4.0 mV | -33.0 mV | 88 mV |
| fs | 12.0 mV | -3.1 mV | -27.1 mV | 72 mV |

Six sigma stays well inside the 150 mV split of the read access budget at every corner. The sense_offset row holds the window from mean minus to mean plus three sigma within -75 to +75 mV, so a systematic offset counts as well as the spread. In the CI run recorded in the README the window reached -49.7 and +41.5 mV, at ff. The planted fault sense_latch_one_side leaves one latch NMOS at 1.0/0.15, which moves the offset to +179 mV without mismatch at tt, and the row catches it. The mean is within 1.5 standard errors of zero, and it is about the same at every corner because every corner uses the same seeds. Without mismatch the bench reads -0.15 mV at tt and 0.0 mV at ss.

The input pair alone does not set the offset of this StrongARM. The cross-coupled NMOS carry the full tail current at the start of regeneration, and at minimum size they dominated. The table below is the same bench at ss with the sizes changed in a copy of the cell, and its fourth row is in sense_amp.spice. It was run before the output latch's pull-ups became high-Vt, which moves the fourth row from 12.10 to 12.09 mV. Without mismatch and with a 150 mV split at ss, the fourth row takes 0.51 ns from sae to dout, against 0.46 ns with the minimum-size latch of the second row.

| input pair W/L (um) | latch NMOS W/L | latch PMOS W/L | offset sigma | largest offset |
|---|---|---|---|---|
| 2.0/0.3 | 1.0/0.15 | 1.0/0.15 | 32.9 mV | 69.3 mV |
| 4.0/0.5 | 1.0/0.15 | 1.0/0.15 | 25.3 mV | 52.3 mV |
| 4.0/0.5 | 1.0/0.3 | 1.0/0.3 | 19.7 mV | 43.8 mV |
| 4.0/0.5 | 2.0/0.3 | 1.0/0.3 | 12.1 mV | 27.7 mV |
| 4.0/0.5 | 2.0/0.3 | 2.0/0.3 | 12.1 mV | 28.0 mV |

An earlier sweep in 5 mV steps, made outside the repository, gave sigmas about 0.6 times these, 6.9 mV for the chosen sizes. We could not reproduce it. Moving the common mode of the bench to 75 mV under VDD, split evenly, gives 10.6 mV at ss, so the common mode does not explain it. The figures above are the ones to use.

### Latch left metastable near the offset

The first version of the bench ended each step 1.7 ns after sae. At ss, 1.62 V and -40 C a split 0.15 mV from the offset left s_n and r_n at 0.69 and 0.62 V at the end of the step, and all 30 samples at ss failed. Both outputs hang near 0.65 V, where the cross-coupled pair has little gain at ss and -40 C, so their difference grew by only about 40 mV a ns. A split 4.5 mV from the offset still took 1 ns to resolve. A read is not affected, because its split at sae is at least 659 mV at ss. Each step now runs 8 ns. A step that still does not settle has found the balance point, which is the offset itself, so measure/offset.py takes its split as the offset. Without mismatch this happens at a split of exactly zero.

### Reproducing a sample by hand

A sample's run.sp gives other results when ngspice runs it without the start-up file that signoff writes (it sets ngbehavior=hsa, among others). Set SPICE_USERINIT_DIR to the run's spice folder (build/work/offset/CORNER/spice) and PDK=sky130A before running it. With that set, a sample rerun at one fixed split, without alterparam or reset, decides exactly as the search did.

## Sense lines floating above VDD

sbl and sblb have no precharge of their own. They are charged only through the read pass PMOS of the mux. In the first run rsel_n rose at 7.5 ns, on the same edge as sae fell, which left the sense lines floating while the sense amp reset. The reset kick and the gate overlap of the mux PMOS pushed sbl to 2.39 V at tt, until the drain junction of the mux PMOS clamped it.

The fix is in the timing. Both rsel_n0 and rsel_n1 must be low whenever pre_n is low, so the sense lines are precharged with the bitlines. At the start of an access only the half that is not addressed goes high, for reads and writes alike, and both return low with pre_n at 7.5 ns. With this timing the sense lines never rose more than 45 mV above VDD at tt, ss and fs.
