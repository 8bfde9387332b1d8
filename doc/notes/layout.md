# wl_core layout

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
