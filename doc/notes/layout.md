# wl_core, bit cell and array layout

wl_core is the VDD_WL selector and its sixteen word-line drivers, drawn as one cell 15.4 um wide and 134.25 um tall (2067 um²). layout/wl_core.tcl builds it in Magic from the kit's device generators and wires it with rectangles at fixed coordinates, and `make layout` writes build/layout/wl_core.gds. The decoder is meant to sit against the left edge and the array against the right edge. doc/wl_core_layout.png shows the cell turned a quarter, with the decoder side on top and the drivers on the right.

![wl_core](../wl_core_layout.png)

## Floorplan

From the top down the cell holds the driver column, the divider row and the enable row.

The sixteen drivers stack at the array's row pitch of 3.2 um, with row 0 at the bottom. In each row the pull-down (nfet_01v8, one finger of 2 um) sits on the decoder side and the pull-up (pfet_01v8, four fingers of 2 um) beside it, in a well that runs the length of the column. dec_n comes in on met2 at the left edge and reaches the gate contacts at both ends of the fingers through two met2 bars joined on the left. wl leaves on met2 from the three drains to the right edge. A p+ tap stripe on the left (vss) and an n+ tap stripe at the right side of the well (vdd_wl) run the whole column, with a contact in every row.

VDD_WL runs on met3 as one strap 3.2 um wide over the pull-ups and their well tap, from the enable row to the top of the cell, so it is also the bias of the pull-up well. Each row ties its pull-up sources and its tap to the strap through a met2 bar. vss runs on a met3 strap 1 um wide near the left edge.

The divider is one row of 81 res_high_po units (w = 0.35 um, l = 5.5 um) from a single generator call, turned so that each unit lies across the cell, on a pitch of 0.83 um. The generator's p+ guard ring goes around the row and ties the resistor bodies to vss, and six met2 ties between the switches join the ring to the vss strap. From the top the row holds a dummy, legs 0 to 6 (14 down to 8 units in series), the two top-branch units in parallel and a second dummy. Both contact heads of each dummy are tied to the guard ring in li, so LVS drops them. Units in series are joined by met1 bridges between neighbouring heads on alternate sides. An even leg therefore starts and ends on the left heads, and an odd leg starts on the right, so every leg ends on the left next to its 1 um switch. The legs start on vdd_wl through via stacks to the main strap, which lies over the left heads, or to a second vdd_wl strap (met3, 2.3 um) over the right heads. A met3 bar above the row joins the two straps. The switches' sources share a met1 foot line that runs down to N1.

The enable row at the bottom holds N1 (4 um), the clamp (1 um, drain on the vdd_wl strap) and the inverter's nfet (1.5 um) in the substrate. Below them P2 (pfet_01v8_hvt) and P1 (pfet_01v8), ten fingers of 6 um each, share one vdd well with the inverter's pfet (3 um), and an n+ tap stripe runs along the bottom of that well. P1 sits under the top-branch units, and mid reaches their right heads on met2. The two inverter transistors share one poly gate, so no gate contact sits beside the output wire.

The drivers need only the left 7.3 um of the width. The 8.1 um beside them carry nothing but the wl wires, because the divider row, with its switches and guard ring, sets the width of the cell.

## Ports

Positions are the label centres in the cell's own coordinates, in um. Row r of the drivers is centred at y = 84.65 + 3.2 r.

| pin | layer | position |
|---|---|---|
| dec_n0 to dec_n15 | met2, 0.37 um wide | left edge, y = 85.945 + 3.2 r |
| wl0 to wl15 | met2, 0.32 um wide | right edge (x = 15.4), y = 85.1 + 3.2 r |
| leg0 to leg6 | met2 | left edge, y = 69.88, 59.09, 49.13, 40.0, 31.7, 24.23 and 17.59 |
| wl_en | met2 | left edge, y = 11.525 |
| clamp | met2 | left edge, y = 9.725 |
| vdd | met2 | left edge, y = 5.7 |
| vss | met3 strap | x = 0.5 to 1.5, from y = 9.9 to the top |
| vdd_wl | met3 strap | x = 4.0 to 7.2, from y = 10.4 to the top |

## Building and checking

    make layout                                    # build/layout/wl_core.gds, log in build/layout/wl_core.log
    make plot-layout                               # doc/wl_core_layout.png, needs PYTHON_EXE with klayout
    signoff extract signoff/wl_core.toml wl_core    # the LVS match alone, in seconds
    signoff run signoff/wl_core.toml --only drc,lvs

The run of 2026-12-24, `signoff run signoff/wl_core.toml --only drc,lvs,pex,faults` on the drawn cell, gave the following.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck (sky130A_mr.drc, front and back end, off-grid) or in Magic's drc(full) |
| lvs | 124 devices and 44 ports match cells/wl_core.spice |
| pex | 278 fF of wiring capacitance (wl_core.wiring_fF), capacitance only |
| area | 2067.4 um² (wl_core.area_um2), 15.4 by 134.25 um |
| faults | layout_unit_missing caught by lvs:wl_core |

Antenna rules are not run, no LEF abstract is written, and the cell has not yet been placed against the array or the decoder.

## Planted fault

tests/faults/layout_unit_missing.patch draws leg 2 with 11 units instead of 12. signoff's LVS merges the units of a leg in series and compares the summed length, so a unit too few fails even when the leg still reaches its switch. We checked this on a trial layout with one unit of leg 2 strapped out on met2, which LVS reported as L = 60.5 um against 66 um. In the planted fault the legs below leg 2 also move up by one unit and the unit left over beside the top branch is open, and LVS reports that extra resistor first.

## Problems met

**Tap stripe ends (li.5).** Magic flagged both ends of the driver tap stripes, where the li stopped flush with the contact. li must overlap a contact by 0.08 um in one direction, so the li of each stripe now runs 0.08 um past the contact at both ends.

**Via landings beside the gate links (met1.2).** The met1 landing of a via on the first strip of P2 and P1 came within 0.095 um of the link that joins the two gate bars. Each link now sits 0.42 um from the centre of that strip.

**Unused gate contacts (met1.6, poly.2).** The generator puts a gate contact at both ends of a one-finger device. An unused one is 0.067 um² of met1, under the 0.083 um² minimum, on the seven switches, N1 and the clamp, and the lower contact of N1 came within 0.075 um of the upper gate contacts of P2. These devices are now drawn with one gate contact.

**Channel offset with one gate contact.** With a contact at one end only, the generator centres the device's outline rather than its channel, which moves the channel 0.155 um (nfet) or 0.18 um (pfet) towards the missing contact. We noticed this in the generated cell before it caused an error. The script's place procedure shifts such a device back, so every via is drawn against the channel.

**Magic's exit status.** Magic exits with status 0 when the script stops on a Tcl error, which would leave an old GDS in place. The layout target deletes the GDS first and fails when no new one is written.

LVS matched at the first extraction.

## Bit cell and array

The bit cell is the 6T cell of cells/bitcell.spice, painted in Magic by layout/bitcell.tcl on the logic rules, and layout/array.tcl tiles it 16 by 16. Both are built by `make layout`, the array after the cell, because the array script reads build/layout/bitcell.gds. The cell is 2.2 um wide and 3.2 um tall, so two cells give the column periphery 4.4 um. Metal 3 is not used in the cell or the array.

![bit cell](../bitcell_layout.png)

doc/bitcell_layout.png was drawn by `make plot-layout` (`layout/plot_layout.py bitcell`) from the GDS of commit 398b07a on 2026-12-25. It shows the cell upright, vss at the bottom.

### Bit cell floorplan

From the bottom up the cell holds the vss rail, the feet of the two pass-gate legs with the bitline contacts, the word line, the pull-down strip, the gap with the two gate contacts, the pull-up strip and the vdd rail. The rails are met1, 0.28 um tall and centred on the cell's bottom and top edges, so the mirrored rows above and below share them.

The n diffusion is one piece shaped like a gate arch. The pull-down strip (0.42 um tall) runs across the cell with q, vss and qb contacts, and a 0.42 um leg hangs from each end. The word line is one poly line 0.30 um tall that crosses both legs, so the pass gates are 0.42/0.30. Their bitline contacts sit at the legs' feet and go up to the met2 bitlines through li, mcon and via1. The poly is contacted once per cell, at the left edge between neighbouring cells, and an li riser takes it up to a met1 strap at 1.89 to 2.21 um, the height of wl_core's wl pins.

The two inverter gates are vertical poly lines through both strips. Each gate is tied to the far storage node by an li wire across the gap, and each wire has to pass over the other gate. The two gate contacts therefore sit at different heights, the one of PD0 and PU0 (qb) low and the one of PD1 and PU1 (q) high. That stagger sets the gap at 0.935 um: li spacing of 0.17 um between the wires, poly contact to n diffusion 0.19 um and poly contact to p diffusion 0.235 um (licon.9 with the p implant). Below the strip, the gates' end caps must stay 0.21 um from the word line, and at the top they must stay 0.21 um from the end caps of the mirrored row. With those, the column of shapes fills the 3.2 um exactly.

The pull-ups are pfet_01v8_hvt in an n well that runs from 2.2 um to the top edge and joins the well of the mirrored row. The well is tapped at the left edge (n+ tap at 2.6 um, li up to the vdd rail), and the substrate under the vss rail in the middle of the cell (p+ tap on the rail's mcon). Both taps and the word-line contact are centred on the cell's left edge and belong to both neighbours.

signoff's bitcell.area_um2 is the bounding box of every drawn shape, 2.585 by 3.67 um (9.49 um²), because the taps, the well and the implants reach past the pitch into the neighbours. The pitch itself is 2.2 by 3.2 um (7.04 um²).

| pin | layer | position in the cell (um) |
|---|---|---|
| bl | met2, 0.26 wide | x = 0.49, whole height |
| blb | met2, 0.26 wide | x = 1.71, whole height |
| wl | met1 strap | y = 1.89 to 2.21, whole width |
| vdd | met1 rail | y = 3.2 (3.06 to 3.34), whole width |
| vss | met1 rail | y = 0 (-0.14 to 0.14), whole width |

q and qb are labelled on li at their risers, without being ports, so that benches can probe them by name in the extracted cell.

### Array floorplan

Row r has its base at y = 3.2 r. Even rows are upright and odd rows are mirrored about their own middle, so vss rails lie at y = 0, 6.4, ..., 51.2 and vdd rails at 3.2, 9.6, ..., 48.0. The 16 columns abut from x = 1.0, column c at x = 1.0 + 2.2 c holding bl<c> and blb<c>. A 1.0 um word-line column on the left and a 0.9 um strap column on the right make the array 37.1 um wide and 51.2 um from the lowest to the highest rail.

The word-line column brings each row's strap onto a met2 pin at x = 0, 1.89 to 2.21 um above the row's base. An upright row's strap already lies there, and a via1 at x = 0.5 takes it to met2. A mirrored row's strap lies 0.99 to 1.31 um above its base, so its via1 lands on a met2 jog that climbs 0.9 um to the pin. wl_core then abuts the array's left edge with its row 0 base at its own y = 83.05, and its wl pins meet the array's.

Every rail runs on met1 into the strap column. The vss rails land with a via1 on a met2 strap at x = 36.5 and the vdd rails on one at x = 36.9, both from the lowest rail to the highest, so one label each carries the supply.

| pin | layer | position in the array (um) |
|---|---|---|
| wl0 to wl15 | met2, 0.32 tall | left edge (x = 0 to 0.3), centred at y = 2.05 + 3.2 r |
| bl0 to bl15 | met2, 0.26 wide | bottom edge (y = 0), x = 1.49 + 2.2 c |
| blb0 to blb15 | met2, 0.26 wide | bottom edge (y = 0), x = 2.71 + 2.2 c |
| vss | met2 strap | x = 36.37 to 36.63, y = -0.16 to 51.36, labelled at the top |
| vdd | met2 strap | x = 36.77 to 37.03, y = -0.16 to 51.36, labelled at the top |

The bitlines run on through every row, so the column periphery can meet them anywhere along the bottom edge. netlist/array.spice, typed out by netlist/gen_array.py, now holds the 256 cells and no capacitors, because the extracted cell carries its own share of bitline and word line.

### Building and checking

    make layout                                  # bitcell.gds and array.gds under build/layout
    make plot-layout                             # also doc/bitcell_layout.png
    signoff extract signoff/bitcell.toml bitcell array
    signoff run signoff/bitcell.toml             # every check, the SNM row at five corners with 50 samples

signoff/bitcell.toml lists the cell and the array, each with its layout and schematic, so the array's DRC and LVS judge the cells as they abut. Its one row is read SNM at the read code (mean minus three sigma over 50 samples, at least 50 mV) from benches/snm_cell.sp, which is the snm bench with its own include of the schematic selector and driver, so that the row judges the drawn cell alone. The run folder's cells.spice holds the extracted bitcell with its wiring capacitors, and run.sp includes it.

`signoff run signoff/bitcell.toml -j 2` on commit 398b07a, 2026-12-25, ended SIGNOFF PASS in 2 min 36 s (4.5 CPU minutes):

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck or in Magic's drc(full), cell and array |
| lvs | bitcell: 6 devices and 5 ports match; array: 1536 devices and 50 ports match |
| area | bitcell.area_um2 = 9.49, array.area_um2 = 1924 |
| faults | bitcell_bitline_contact_missing caught by lvs:bitcell |

Read SNM at the read code on the extracted cell, in mV, mean minus and plus three sigma over 50 samples:

| | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| mean - 3 sigma | 401.2 | 378.7 | 364.4 | 278.8 | 431.9 |
| mean + 3 sigma | 552.8 | 514.5 | 525.8 | 433.6 | 576.1 |

These sit within 6 mV of the schematic's figures in the datasheet. Antenna rules are not run and no LEF abstract is written.

Wiring capacitance from build/extracted/array.spice (Magic, capacitance only, without the devices' gate and junction capacitance):

| net | extracted | per cell | earlier estimate per cell |
|---|---|---|---|
| word line | 15.4 to 15.5 fF | 0.96 to 0.97 fF | 0.4 fF |
| bitline | 8.9 to 10.0 fF | 0.56 to 0.62 fF | 0.64 fF |

Nearly half of a word line's figure (7.3 of 15.5 fF on wl7) is to vss, which takes in the substrate under the poly, and to vdd. The cell extracted alone gives 1.01 fF on wl and 0.57 fF on bl.

### Planted fault

tests/faults/bitcell_bitline_contact_missing.patch leaves out the diffusion contact at the foot of the bl leg, while the li, mcon and via1 above it stay drawn. LVS reports bl one source/drain short and an unmatched net at the leg's foot.

### Problems met

**Contact overlaps along one axis (li.5, licon.8a).** Magic wants li and poly to pass a contact by 0.08 um on both sides along one axis. At the gate contacts that put the cross-coupling wires 0.12 um from the q and qb risers, so the risers step out by 0.05 um over the gap.

**Poly contact to p diffusion (licon.9).** The upper gate contact first sat 0.19 um from the pull-up strip, which is enough for n diffusion but not for p, where the p implant adds to it. The vss and vdd rails went from 0.34 to 0.28 um, which moved the lower rows down by 0.03 um and let the strips sit 0.935 um apart.

**Port labels over other labels.** Magic refused `port make` where a pin's box also covered the q or qb label, so the pins are labelled on short pieces at the cell's edge.
