# Column slice layout

The column slice is one bit of the column periphery: two precharge cells, the 2:1 column mux, the write driver, the StrongARM sense amplifier and the output latch of cells/column_slice.spice, under one pair of columns. layout/column_slice.tcl paints it in Magic at explicit coordinates, without device generators, and `make build/layout/column_slice.gds` writes it. The tile is 4.4 um wide, two bit-cell widths, and 33.2 um tall (146.1 um²). It sits under the array with its top edge against the array's bottom edge, and slice b goes at array x = 1.0 + 4.4 b. layout/column.tcl abuts eight slices into the column row of netlist/column.spice (35.2 by 33.2 um).

The script gives every shape as x from the left edge and depth d from the top edge, and paints them once the depth of the lowest shape is known, so the origin ends up at the lower left. The sense amplifier and the output latch are written in their own depth frames (`dshift`). In the text below, heights y are from the bottom edge.

## Floorplan

From the top down:

| y (um) | what | well |
|---|---|---|
| 32.8 to 33.2 | bitlines only, because the array's lowest vss rail and substrate taps reach into this band | |
| 32.35 to 32.75 | vdd line, n tap under it | n well |
| 29.8 to 32.1 | precharge pull-ups, one island a column with vdd in the middle; pre_n; the equalisers | n well |
| 27.1 to 29.7 | read mux, one row a select (rsel_n0 for bl0 and blb0, rsel_n1 for bl1 and blb1), gates across the row | n well |
| 24.9 to 26.85 | write mux, two stacks (bl0 over wbl over bl1, blb0 over wblb over blb1) with wsel0 and wsel1 across both | substrate |
| 22.0 to 24.7 | wde; the write driver as one stack, wbl over wblb with vss shared in the middle; the data inverter beside it in its own well; the metal3 vdd rail; the vss line | |
| 21.4 to 21.7 | sae | |
| 17.8 to 21.1 | tail, the upper row of the input quad | substrate |
| 14.0 to 17.6 | the two drain bars (p above n), the lower row of the quad, the gate lanes | substrate |
| 11.0 to 13.8 | latch NMOS, one island each side, and the cross-coupling bars | substrate |
| 7.6 to 11.0 | latch PMOS with vdd in the middle, the reset row, the sense amplifier's vdd rail and n tap | n well |
| 0 to 7.0 | output latch: input inverters, the NOR gate of q, the NOR gate of qb, the buffer; vss rail with p tap at the bottom | PMOS in the well on the left |

The read mux, the write mux and the write driver are drawn with their gates across the tile (width along x), so each device sits under its bitline and its bitline contact lands straight on the metal2 bitline. The precharge devices, the sense amplifier and the data inverter have their gates along the height. The output latch has its gates across: PMOS on the left in a well that comes down from the sense amplifier, NMOS on the right, and each gate runs from one to the other.

The vertical wiring is on metal2. Under the muxes the tracks are bl0 (x = 0.49, then wbl from the write mux down), sbl (1.1), blb0 (1.71), wblb (2.2), bl1 (2.69), sblb (3.3, moved to 2.7 under the write mux by a short metal2 step) and blb1 (3.91). Lower down there are vdd (3.3), vss (1.5 and 3.7), sae (1.95, between sbl and sblb) and dq (4.15). Every vdd and vss line is joined inside the tile.

## Pins

| pin | layer | position |
|---|---|---|
| bl0, blb0, bl1, blb1 | metal2, 0.26 wide | top edge (y = 33.2), x = 0.49, 1.71, 2.69, 3.91 |
| vdd | metal1 line | y = 32.35 to 32.75, x = 0 to 4.4 |
| pre_n | metal1 line | y = 30.535 to 30.765 |
| rsel_n0 | metal1 line | y = 29.5 to 29.7 |
| rsel_n1 | metal1 line | y = 28.1 to 28.3 |
| wsel0 | metal1 line | y = 26.65 to 26.85 |
| wsel1 | metal1 line | y = 24.9 to 25.1 |
| wde | metal1 line | y = 24.435 to 24.665 |
| vss | metal1 line | y = 23.03 to 23.26 |
| sae | metal1 line | y = 21.4 to 21.66 |
| dq | metal2, 0.26 wide | bottom edge (y = 0), x = 4.15 |
| dout | metal2, 0.26 wide | bottom edge (y = 0), x = 2.0 |

Three more supply lines cross the whole width without a label: vdd on metal3 at y = 23.895 to 24.305 and on metal1 at y = 7.72 to 7.98, and vss on metal1 at y = 0.2 to 0.47. Every line runs from x = 0 to 4.4, so the slices of a row join them by abutment. Metal4 is not used.

sbl and sblb are labelled on their metal2 tracks and the output latch's q and qb on li as xol_q and xol_qb. In build/extracted/column_slice.spice the nets are called sbl, sblb, xol_q and xol_qb, and a bench probes them as v(xslice0.sbl) and sets `.ic v(xslice0.xol_q)=0 v(xslice0.xol_qb)={vdd}`. The sense amplifier's outputs are s_n and r_n, and its inner nodes xsa_p, xsa_n and xsa_tail.

## Input pair

Each input device (4.0/0.5) is drawn as two fingers of 2.0/0.5, in two rows of four gates:

    upper row   D  A  B  D      drains  p p | tail | n n
    lower row   D  B  A  D      drains  n n | tail | p p

A is xinp (gate sbl, drain p) and B is xinn (gate sblb, drain n). The two devices share one centroid in both directions, so a linear gradient of threshold or oxide across the quad cancels to first order. Every active finger has a dummy on its outer side and a finger of the other device on its inner side, so A and B see the same neighbours and the same diffusion length. The dummies at both ends of each row are 2.0/0.5 fingers with gate, source and drain on the drain of their neighbour (p or n), so each of p and n carries two dummies and the same diffusion, and LVS drops them as shorted devices. The tails of both rows are joined in li straight through the gap. The drains cross over on two metal1 bars in the gap, p above n, each as long as the other.

The latch NMOS (2.0/0.3) and the latch PMOS (1.0/0.3) are placed mirror-symmetric about the tile's centre line, with s_n and r_n on their own li columns (x = 1.17 and 3.23 at the latch, stepped to 1.5 and 2.9 at the reset row) and the cross-coupling on two poly bars at different heights, each with its own metal1 lane.

## Results

`signoff run signoff/column_slice.toml -j 2` on commit 26c9cbb, 2026-12-25, took 18.0 s of wall time (29 s of CPU). Every check but the lock passed:

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck or in Magic's drc(full), for column_slice, column and bitcell |
| lvs | column_slice: 45 devices and 15 ports match; column: 360 devices and 57 ports; bitcell: 6 and 5 |
| pex | 51.2 fF of wiring in the slice (column_slice.wiring_fF), 398.8 fF in the row, capacitance only |
| area | column_slice.area_um2 = 146.08, column.area_um2 = 1168.6 |
| spec | slice_function: 0 wrong bits at tt, ss, ff, sf and fs, on the extracted slice and bit cells |
| faults | slice_inputs_crossed caught by lvs:column_slice |
| lock | failed: signoff/macro.limits.toml of the lock is not on this branch |

The 45 devices are the 47 of the schematic with each input pair counted once; the four fingers are merged in parallel and the four dummies dropped. One run of the slice bench through `signoff sim signoff/column_slice.toml slice --corner tt` takes 5.7 s (5.8 s of CPU).

### Wiring capacitance

From build/extracted/column_slice.spice (Magic, capacitance only, without gate and junction capacitance), in fF, for one slice and for the row of eight in build/signoff/column_slice/netlists/column.spice:

| net | slice | row |
|---|---|---|
| pre_n | 1.56 | 12.3 |
| rsel_n0 | 1.22 | 9.6 |
| rsel_n1 | 1.23 | 9.7 |
| wsel0 | 1.39 | 11.0 |
| wsel1 | 1.46 | 11.5 |
| wde | 1.69 | 13.8 |
| sae | 3.99 | 31.6 |
| bl0, blb0 stubs | 1.88, 2.57 | |
| bl1, blb1 stubs | 2.87, 2.02 | |
| sbl, sblb | 4.53, 4.95 | |

sae is the largest because it also runs down the sense amplifier on metal2 to the reset row. The bitline stubs are not equal within a pair: blb0 and bl1 take the metal1 steps to their write-mux stacks, and they carry 0.7 and 0.85 fF more than their partners. That is about 5% of a bitline with its 16 cells.

### Offset of the drawn sense amplifier

benches/slice_offset.sp is the offset bench's bisection applied to the extracted slice: the split is set on bl0 and blb0 through 5 kohm and 25 fF, column 0 is selected for read, and the split is taken at sbl and sblb when sae starts to rise. It runs with measure/offset.py unchanged. No mismatch is simulated, so the figure is the layout's own asymmetry. signoff runs only benches that a row uses, so `signoff run` notes the bench as not run, and the figures below are from `signoff sim signoff/column_slice.toml slice_offset --corner CORNER` on commit 26c9cbb:

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| offset_mv | 3.2 | 7.6 | -3.3 | 0.6 | 5.3 |

The same deck on the schematic slice, rerun by hand with ngspice from signoff's run folder, reads -0.15 mV at tt. The largest remaining asymmetry that we found is r_n's li column in the output latch, which passes under the set line and takes 0.21 fF from it against 0.01 fF from s_n to reset; leaving that capacitor out of the extracted netlist moved the figure at tt by about 5 mV in an earlier version of the layout. With the 12 to 15 mV sigma of the mismatch in doc/notes/column.md, the systematic part is no longer the larger one.

## Planted fault

tests/faults/slice_inputs_crossed.patch swaps the two gate lanes under the lower row of the input quad, so that row's A finger is driven by sblb and its B finger by sbl. Each input device then has one finger on either sense line. signoff applies the patch to a copy and rebuilds with `make build/layout/column_slice.gds`, and LVS reports 23 NMOS against 21 (the fingers no longer merge) and sbl, sblb and xsa/p unmatched.

## Testbench

benches/slice.sp puts one extracted slice (xslice0) on two columns of 16 extracted bit cells and drives row 15 from a schematic wl_driver, which the deck includes itself. VDD_WL comes from a bench source through 20 ohm, at VDD for writes (code 0) and 75% of VDD for reads (code 7), switched while the word line is low. The other rows' word lines are tied to vss. Row 15's word line also carries 14 more drawn cells on bitlines tied to vdd, so it sees their wiring and pass gates. Every control line is a PWL source with 100 ps edges through 300 ohm, and dout is loaded with 7 fF for an inv_1 and its wire.

The accesses start at 1 ns and repeat every 20 ns: dq is set at the start; pre_n, the unaddressed rsel_n, and for a write wsel and wde rise at +2.5 ns together with the word line; the word line falls, sae rises for a read, and wde and wsel fall for a write at +5.0 ns; and sae, pre_n and rsel_n return at +7.5 ns. The sequence is write 1 to column 0, write 0 to column 1, read both, write 0 to column 0, write 1 to column 1, read column 1 and then column 0. The cells start at 0 (column 0) and 1 (column 1) and the output latch at 0, so every write flips its cell and every read turns dout over. The transient is 161 ns with a 100 ps step cap, and the deck saves dout, vdd and both cells' q and qb.

measure/slice.py counts a read as wrong if dout is not above 80% of VDD (for 1) or under 20% (for 0) 12 ns after the access starts, and a write as wrong if the cell's q and qb are not on the written side at the end of the access. tests/test_measure_slice.py checks it on tables made from the sequence, with a wrong dout, a missed write, a dout that comes too late, a run that ends early, a missing column and a garbled line; `python3 -m pytest -q tests/test_measure_slice.py` runs them.

## Problems met

**Poly across the tile edge (poly.2).** The write-mux gates first ran to 0.13 um from both edges, and in the row two neighbours' gates came within 0.14 um of each other. The stacks moved 0.04 um inwards, so each gate's end cap stops 0.105 um from the edge. The single slice was clean before; only the row showed it.

**Four gates in a 2 um stack (poly.2, li.3).** In the write driver the pads of the two middle gates collided with the end gates and with the vss strip's li. The uncontacted series nodes (mid0 and mid1) became 0.33 um long instead of 0.21, the enable gates are joined by a poly bar on one side and the data gates contacted on the other, and the vss strip's contact starts 0.2 um in from the pad side.

**Tap of the data inverter's well (licon.7, poly.5).** The inverter's small well beside the driver had no room for a tap that encloses its contact by 0.12 um on two sides. The tap now sits under the PMOS, the well was widened to x = 3.25, and the inverter's NMOS moved down below it.

**vdd past the muxes.** Every metal2 track under the read and write mux is taken by a bitline, a sense line or a write line, so the top vdd line cannot reach the rest of the tile on metal2. It goes down on a metal3 strap (x = 2.0 to 2.4) to the metal3 rail at the write driver, and from there on metal2 (x = 3.3) to the sense amplifier. This is the only vertical metal3, and the macro's horizontal metal3 must keep clear of it.

**sae coupled into one input (44 mV of offset).** The first sae run down to the reset row was on metal2 at x = 0.49, 0.6 um from sbl and far from sblb. It coupled 0.65 fF into sbl and 0.09 fF into sblb, and the slice offset bench read -44 mV at tt without mismatch. We found it by removing groups of capacitors from a copy of the extracted netlist: without those of sbl and sblb the figure fell to -18 mV, and without all capacitors to -0.15 mV. sae now runs at x = 1.95, between the two sense lines (0.55 and 0.63 fF), and the offset is 3.2 mV at tt.

**Implants past the bottom edge.** Magic grows the p implant 0.125 um around the bottom tap, which put the tile's bounding box at y = -0.125. The tile now ends 0.2 um lower, and dq and dout run on to the new edge.

**Word-line driver listed as a cell.** With wl_driver listed in the configuration as a cell without layout, signoff judged slice_function as met on the schematic only and failed the row. The bench now includes cells/wl_driver.spice itself, as benches/snm_cell.sp does, and the row is judged on the extracted slice.

LVS matched at the first extraction. Antenna rules are not run, no LEF abstract is written, and the slice has not been placed against the array in one layout yet.
