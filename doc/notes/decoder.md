# Row decoder layout

The decoder is the header, the two 2:4 predecoders and the sixteen NAND2 row gates of cells/decoder.spice, drawn as one tile 12.2 um wide and 134.25 um tall. layout/decoder.tcl builds it in Magic from the kit's device generators and painted wires, and `make build/layout/decoder.gds` writes build/layout/decoder.gds. The tile uses wl_core's y coordinates and abuts wl_core's left edge, so wl_core's x = 0 is the decoder's x = 12.2. Only li, metal 1 and metal 2 are drawn, which leaves metal 3 and metal 4 free for the control straps that cross the decoder.

## Floorplan

From the bottom up the tile holds the header, predecoder A, predecoder B, an empty band and the row gates.

| block | y (um) |
|---|---|
| header | 0.6 to 4.6 |
| predecoder A (row0, row1, wle, gives pa0 to pa3) | 5.2 to 40.2 |
| predecoder B (row2, row3, gives pb0 to pb3) | 40.2 to 75.2 |
| vdd_dec strap join | 76.0 to 76.4 |
| row gates, row r centred at 84.65 + 3.2 r | 83.05 to 134.25 |

Across the tile, from the left, there are ten metal2 tracks on a 0.42 um pitch (x = 0.4 + 0.42 t), the vss strap on metal2 (x = 4.55 to 4.95, the full height), the devices, the vdd_dec strap on metal1 and the 1.0 um strip at the right edge that carries nothing but the dec_n stubs. The vdd_dec strap runs at x = 10.8 to 11.2 beside the predecoders and at x = 9.6 to 10.0 over the row gates' n+ tap, and a metal1 bar at y = 76.2 joins the two.

Every input, complement and predecoded line runs on its own track between the heights where it is used. The stages of each predecoder go up from output 3 to output 0, so a1 is last needed at output 2 and a0 at output 1, and outputs 1 and 0 take over those two tracks. Tracks 2, 5 and 6 (wle and A's complements) pass to B's complements and to pb3 once A's last stage has tapped them. The rows then find the eight predecoded lines on straight tracks with no jog:

| line | pb0 | pb1 | pa0 | pa1 | pb3 | pa3 | pa2 | pb2 |
|---|---|---|---|---|---|---|---|---|
| track | 0 | 1 | 3 | 4 | 6 | 7 | 8 | 9 |
| x (um) | 0.40 | 0.82 | 1.66 | 2.08 | 2.92 | 3.34 | 3.76 | 4.18 |

**Row gate.** Each row is drawn by one pass of a loop. The two nfets (w = 2) stand at x = 5.65 and 6.65 in the substrate, and the two pfets (w = 1) at x = 7.95 and 8.95 in an n well that runs the length of the column. Every device has a single gate contact, b at the bottom and a at the top, and the pfets sit 0.455 um above the row centre so that pa's top contact lines up with na's. The a input comes in on a metal1 bar 1.275 um above the centre from its pa track, and the b input on a bar 1.275 um below it from its pb track, with a short climb to pb's contact. Metal2 joins na's drain and both pfet drains at 0.76 um above the centre, climbs at x = 10.25 to the pin height and leaves as the stub at the right edge. pa's source reaches the vdd_dec strap on metal2 and pb's on metal1. A p+ tap stripe under the vss strap and an n+ tap stripe under the rows' vdd_dec strap run the whole column, with a contact in every row.

**Predecoder stage.** A stage is 6.9 um tall. Its base holds the vss rail over a p+ tap, then four nfets of 1.5 um on columns 1 um apart (x = 5.45 to 8.45), the NAND3 stack and the inverter's nfet. Above them four metal1 levels (2.93, 3.39, 3.85 and 4.31 um above the base) bring in en, a1 and a0 from their tracks and take the output to its track, and li risers take each gate from the nfet's top contact to the pfet's bottom contact across those levels. The three NAND3 pfets (0.5 um) sit above the levels, under the vdd_dec rail and its n+ tap. The inverter's pfet (6 um, two fingers of 3 um) is centred beside the stack at x = 10.01, in its own arm of the well. Its outer strips are the output and its middle strip is vdd_dec. The left strip is bridged to the nfet's drain on metal1 and carries the output bar on level 3, a metal2 bar on level 3 joins the right strip to it, and a metal2 bar from the middle strip reaches the vdd_dec strap. The NAND3 output runs on metal2 from the first nfet's drain to the pfet drains and on to the inverter's gates. The generator gives the left finger of the inverter's pfet its gate contact at the bottom and the right finger at the top, because there is no room for a row of contacts at l = 0.15. The metal2 reaches the top contact, and a poly bar under the diffusion joins the two gates (the bottom contact is widened like the others). Predecoder B's enable is tied to vdd_dec by a metal2 bar from the strap on the lowest level, where no other metal2 of the stage crosses. The pair of address inverters at the bottom of each predecoder uses the same frame, 7.4 um tall.

**Header.** The header pfet_01v8_hvt is drawn as four fingers of 3 um (12 um in all) in its own well, tied to vdd by an n+ tap beside it. Its drains reach the vdd_dec strap on an upper metal2 bar and its sources the vdd pin on a lower one. The well ends 2.6 um from the right edge, clear of wl_core's vdd well below y = 8 um.

A gate contact that is reached only through li keeps 0.067 um² of metal1, under the 0.083 um² minimum (the same problem as in wl_core), so those contacts have their metal1 widened to 0.4 um.

## Ports

Positions are in the tile's own coordinates, in um.

| pin | layer | position |
|---|---|---|
| row0 | metal2, 0.26 wide | bottom edge, x = 1.66 |
| row1 | metal2, 0.26 wide | bottom edge, x = 2.08 |
| row2 | metal2, 0.26 wide | bottom edge, x = 0.40 |
| row3 | metal2, 0.26 wide | bottom edge, x = 0.82 |
| wle | metal2, 0.26 wide | bottom edge, x = 1.24 |
| dec_sleep | metal2, 0.26 wide | bottom edge, x = 6.22 |
| vdd | metal2, 0.26 wide | bottom edge, x = 9.20 |
| vss | metal2 strap | x = 4.55 to 4.95, y = 0 to 134.05, labelled at the bottom edge |
| dec_n0 to dec_n15 | metal2 stub | x = 11.9 to 12.2, y = 85.76 + 3.2 r to 86.13 + 3.2 r |

The dec_n stubs are exactly wl_core's dec_n pins. The inner nets pa0 to pa3 and pb0 to pb3 are labelled on their tracks and vdd_dec on the rows' strap. In build/extracted/decoder.spice they keep those names (pa0, pb3, vdd_dec), and the nets inside the blocks are named after their instances, for example xpredecode_a_a0_n, xpredecode_b_y2_s1 and xgate7_mid.

## Results

`signoff run signoff/decoder.toml -j 2` on commit a5fafc9, 2026-12-25, on the extracted layout:

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck or in Magic's drc(full) |
| lvs | 137 devices and 24 ports match cells/decoder.spice |
| pex | 337 fF of wiring capacitance (decoder.wiring_fF), capacitance only |
| area | 1605.6 um² (decoder.area_um2), the bounding box from x = 0.24, on a tile of 12.2 by 134.25 um |
| decoder_function | decode.errors = 0 at tt, ss, ff, sf and fs |
| faults | decoder_row_contact_missing caught by lvs:decoder |

The verdict is SIGNOFF PASS. The run took 17 s of wall time and 29 s of CPU. Antenna rules are not run, no LEF abstract is written, and the tile has not yet been placed against wl_core in one layout.

The worst delay from wle's rising 50% crossing to the addressed dec_n's falling 50% crossing (decode.delay_ns, over all sixteen slots) is given below, from the same run.

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| delay (ns) | 0.198 | 0.289 | 0.169 | 0.247 | 0.245 |

Rows 3, 7, 11 and 15 are still the slowest at every corner, because pa3 is the longest line. The fastest slot is 0.190 ns at tt and 0.263 ns at ss.

Wiring capacitance from build/extracted/decoder.spice of the same commit (Magic, capacitance only, each net's sum to every other net, without the devices' gate and junction capacitance):

| net | pa0 | pa1 | pa2 | pa3 | pb0 | pb1 | pb2 | pb3 |
|---|---|---|---|---|---|---|---|---|
| wiring (fF) | 27.4 | 29.2 | 31.9 | 35.0 | 15.1 | 18.1 | 22.6 | 25.9 |

The pa lines are longer than the pb lines because predecoder A sits below B and its lines climb through B to the rows. Each line gained 1.2 to 1.3 fF over the 3 um pull-up, from the wiring of the second drain strip. Each dec_n carries 2.0 fF inside the tile. The inputs carry 10.4 fF (row1) to 19.3 fF (row3), wle 14.8 fF and dec_sleep 2.3 fF, and vdd_dec 113 fF.

## The bench

benches/decode.sp holds the decoder with each dec_n driving one schematic wl_driver on a bench vdd_wl of 75% of VDD, and each word line loaded by 60 fF. dec_sleep is held low. Every input is driven through 200 ohm with 100 ps edges. Slot k runs from 10k ns and addresses row k, the row bits change at the slot's start, wle rises 2.5 ns into it and falls at 5 ns, and the run lasts 160 ns. The deck writes decode.dat, and measure/decode.py counts the wrong rows of every slot. The addressed row must be above 80% of VDD 0.2 ns before wle's rising 50% crossing, fall below VDD/2 before wle's falling 50% crossing and be above 80% of VDD again 1 ns after it. Every other row must stay above VDD/2 through the whole slot. The word-line drivers are the bench's own include, so signoff notes two kit devices in no layout. One bench run (`signoff sim signoff/decoder.toml decode --corner ss`, commit a5fafc9) took 4.9 s of wall time and 5.5 s of CPU.

## Planted fault

tests/faults/decoder_row_contact_missing.patch leaves out the via1 between row gate 9's b bar and the pb2 track, so the gates of its nb and pb float while the bar stays drawn. LVS reports the floating net and pb2 with three row gates instead of four.

## Problems met

**Shared strips between one-contact devices (poly.2, licon.2, ct.2).** The first cut put nb and na 0.44 um apart so that they shared the mid strip, and pa and pb so that they shared the dec_n strip. The gate contact of one device then came 0.20 um from the poly end of the other, where poly.2 asks for 0.21 um. In the pfet pair the contacts of the shared strip did not line up either (licon.2, ct.2, poly.4, licon.9), because the placement shifted a one-contact pfet by 0.1775 um where the generator moves its channel by 0.18 um, and the two pfets, shifted in opposite directions and rounded to the grid, ended 5 nm apart. The shift is now the generator's own 0.155 um (nfet) or 0.18 um (pfet), and a trial with the pfets shared again left only poly.2. The devices of a row now stand 1 um apart, with metal1 for mid and metal2 for dec_n.

**Inverter pfet well over its nfet (diff/tap.8, diff/tap.9).** On a 1 um column beside the inverter's nfet, the pfet's well could not both enclose its own diffusion by 0.18 um and keep 0.34 um from the nfet's. The pfet was moved to 1.3 um from the nfet. The two-finger pfet now stands 1.56 um from it, and its well keeps 0.39 um from the nfet's diffusion.

**b inputs on the wrong height (LVS).** The first extraction found every row gate's b input floating, because the loop reused the name of predecoder B's base height for the height of the b bar, and the via1 went to y = 40.2. The row loop now has its own names.

**Row judged on the schematic.** With the word-line driver listed as a cell without a layout, signoff held decoder_function on the schematic alone. The driver now comes from the deck's own include of cells/wl_driver.spice, and the row runs on the extracted decoder.

**Predecoded lines slower than planned (delay).** The output inverters of the predecoders were sized for about 8 fF of wire, but drawn, pa0 to pa3 carry 26 to 34 fF, because they run from predecoder A (y = 5 to 40 um) up to the row gates (y = 83 to 134 um). With 3 um pull-ups the ss decode delay on the extracted tile was 0.362 ns (commit c32bb24), and most of it was the pull-up raising pa3. The pull-ups are now 6 um, drawn as two fingers of 3 um. The wider device did not fit beside the stack under the old vdd_dec strap, so the strap moved 0.55 um to the right and the tile grew by the same amount. On commit a5fafc9 the ss delay is 0.289 ns, and the tt delay is 0.198 ns against 0.239 ns before.
