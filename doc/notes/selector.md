# VDD_WL selector and word-line driver: problems met on the way

The selector (cells/wl_selector.spice) is a ratioed divider in which every branch is a switch in series with res_high_po resistors. Every resistor is built from one unit segment, 0.35 um by 5.5 um, about 6.43 kohm at tt. The top branch is two units in parallel (3.22 kohm) and leg i is 14, 13, 12, 11, 10, 9 or 8 units in series (90.0 down to 51.4 kohm), so code 7 sits near 75% of VDD in steps of 3.4 to 3.7%. The output resistance at code 7 is 2.5 kohm at tt (2.3 to 2.75 kohm over the corners) at 133 uA. The notes below are what went wrong on the way there and how each was handled. Their figures come from the selector and snm benches run with `signoff sim` at one corner, and from scratch decks of the selector alone that are not in the repository.

## Word-line driver too slow at ss

With a 4 um pull-up, the word line at ss and code 7 took 1.05 ns from dec_n to 90% of VDD_WL, against about 0.8 ns. The pull-up has only 1.2 V of gate drive there, and the row takes about 60 fF from VDD_WL, which droops by roughly 90 mV and recovers through the divider. We widened the pull-up to 8 um, which gives 0.79 ns.

A low-Vt pull-up (pfet_01v8_lvt, 6 um by 0.35 um) reached 0.59 ns, but its off current on the fifteen idle rows loads the divider at code 0, where the idle pull-ups see no reverse gate bias. At ff, 1.98 V and 125 C it pulled code 0 down to 96.9% of VDD, so we kept the standard device.

## Code 0 sits below VDD at ff

Even with the standard pull-up, code 0 reads 98.0% of VDD at the word-line peak at ff, because the idle drivers leak through the 3.3 kohm top branch. The step from code 0 to code 1 shrinks to 50 mV there, which still holds monotonicity with a wide margin. Note that any extra load on VDD_WL at code 0 shows up directly in this step.

## VDD_WL kicked by the falling edge of the row

The first measurement took VDD_WL at the highest point of the word line and read code 0 as 101% of VDD. That point falls on the rising edge of dec_n, where the gate-drain and gate-source overlap of the driver kicks both the word line and VDD_WL up by 20 to 40 mV. measure/selector.py now takes the peak before dec_n leaves its low level (2% of VDD), which is the level the cells actually see while the row is open.

## Switch share of the top branch

With two 40 um PMOS, P1 and P2 came to about 210 ohm at ss and -40 C, close to 7% of the top resistor. They were widened to 60 um each (about 140 ohm, under 5%) and the resistor lengthened from 12.54 um to 12.79 um to keep 3.33 kohm at tt.

## VDD_WL rises after release

When wl_en falls, the nodes between P2, P1 and the top resistor are still near VDD and share their charge with VDD_WL, which rises from 1.35 V to about 1.59 V at tt and code 7 within 2 ns. This is harmless because the word line is already low, and the next access pulls VDD_WL back within its first 2.5 ns. It does mean that a floating VDD_WL between accesses is not at its code level.

## ngspice: vectors do not survive a new plot

In benches/snm.sp the sweep end was kept in a vector (`let top = v(vdd)`), and the second `dc` failed with "no such variable" because each analysis opens a new plot. The value is now copied into a control variable (`set top = "$&top"`), which persists across plots.

## Resistors drawn as units

The first cut used one resistor per branch, 1.41 um wide for the top and 0.35 um wide and 53 to 89 um long for the legs. The kit's res_high_po model adds 0.247 um to every device's length and a head of about 720 ohm at 0.35 um width (about 960 ohm with the length term), so a branch drawn as units in series is not one resistor of the summed length, and LVS does not compare resistor bodies. We now draw every resistor from one unit and let the unit counts set the ratio. cells/wl_selector.spice is typed out unit by unit by cells/gen_wl_selector.py, which holds the unit size and the counts.

With the top branch at two units, the leg counts follow from R_top G_i = 1/28, 1/26, ... 1/16, which sums to 0.329 and puts code 7 at 75.2% before the switches and the droop. Two units in parallel also halve the current density in the top branch, which carries the whole divider current (about 130 uA). The counts were checked with the selector bench on the schematic at all five corners (`signoff sim signoff/intwordlinesram.toml selector`, before the bench took the drawn core):

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| code 7, % of VDD at the word-line peak | 75.05 | 74.70 | 75.25 | 75.05 | 75.00 |
| smallest step between codes (mV) | 61.5 | 54.6 | 50.9 | 54.3 | 55.7 |

The first cut spread from 74.41% (ss) to 75.97% (ff), so the unit resistors also narrowed the corner spread from 1.6% to 0.55% of VDD.

## P2 leaked in power-down

In power-down P2 sits off with the full supply across it. As a 60 um standard-Vt device it leaked about 4 uA at ff, 1.98 V and 125 C through P1, the top resistor and the clamp, which alone broke the 2 uA stretch. P2 is now a pfet_01v8_hvt of the same size. Its higher threshold costs overdrive at ss and -40 C, and the table above already includes it (with a standard P2 and the same resistors, code 7 read 74.78% at ss instead of 74.70%, from a copy of the ss run with only P2 changed).

## The drawn core charges VDD_WL more slowly

The first comparison of the extracted core with its schematic took both at the word-line peak, and at ss it differed by 2.07% of VDD at code 0 against the 0.5% that the project row holds. The resistors were not the cause. The extracted VDD_WL net carries about 40 fF to ground, 2.3 fF to each word line and 1.3 fF to each dec_n line, and the drivers' n-well adds its junction to the substrate, against the 28 fF that the schematic was designed with. Every slot starts from VDD_WL at 0 V, so at code 0, where only the top branch charges the node, the extracted core reaches 96.9% of VDD at the peak at ss and the schematic 99.0%. At code 7 the two differ by 0.5% (74.20% against 74.69%), because the legs lower the source resistance.

LVS cannot see the units' head resistance, and that is what the row is for, so the row now compares the level each copy settles to, read as wl_en starts to fall, 5 ns after the row opened. There the two copies agree within 0.25% of VDD at the five locked corners (worst at ss, code 0) and within 0.36% at the crossings (worst at ss and 125 C), and within 0.07% at code 7 everywhere (selector bench of the wl_core configuration and of `make crossings`, 2026-12-24). The bench still prints the gap at the peak as peak_gap_pct. vddwl_lowest is judged at the peak on the extracted core, as before.
