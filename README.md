# intwordlinesram

intwordlinesram is a 256-bit synchronous SRAM hard macro on SKY130, organised as 32 words of
8 bits in a 16 by 16 array of 6T cells with a 2:1 column mux. It keeps the event log and
retention state of an automotive sensor-interface chip that sleeps most of the time. It runs
from one supply of 1.62 to 1.98 V with 1.8 V devices only, takes one access every four cycles
of a 200 MHz clock, and holds its data in power-down with the clock stopped.

The word lines do not swing to VDD. The last inverter of the row decoder runs from an isolated
node, VDD_WL, that a resistor-ratioed divider sets to one of eight levels between VDD and 75% of
VDD. A lower word line weakens the pass gate against the pull-down, so a read disturbs the cell
less and its read SNM grows, at some cost in read current and writability. The divider draws
current only while an access needs it, and the controller picks its level per access from a
read code and a write code.

## Block diagram

```
 clk rst_n cs we addr din rcode wcode pd                                  ready
  |                                                                          ^
  v                                                                          |
 controller (SystemVerilog, sky130_fd_sc_hd, routed) ------------------------+
  | row, wle, dec_sleep    | leg[6:0], wl_en, clamp     | pre_n, rsel_n, wsel, wde, dq, sae
  v                        v                            v
 decoder (drawn)        wl_core (drawn)             bit cell array, 16 x 16 (drawn)
 predecoders and        VDD_WL selector: P2, P1,    ------------------------------------
 row gates on a         2 units over seven legs     8 column slices (drawn): precharge and
 gated header           of 8 to 14 units, N1,       equalise, 2:1 mux, write driver,
  | dec_n[15:0] -------> clamp; 16 word-line         StrongARM sense amp, output latch
                        drivers on VDD_WL ---> wl[15:0]  |
                                                         v dout[7:0]
```

## Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit c6e1b8d
(2026-12-26) on this project's machine pinned to two cores (`taskset -c 0,1`), with a read-only
copy of shared/ beside it, an empty HOME and CI=true. It ran `signoff run` on the five
configurations: signoff/bitcell.toml, signoff/column_slice.toml, signoff/decoder.toml and
signoff/wl_core.toml ended SIGNOFF PASS, and signoff/intwordlinesram.toml ended SIGNOFF OPEN,
because three items are missed and on the pending list: the controller's share of the power
(200.8 uW against its 150 uW line), the model's word line at 90% ahead of the edge that fires
sae at ss (0.29 ns after it) and the planted fault pass_gate_long, which edits the schematic
cell that the macro no longer simulates. The pending list also holds the assembled macro's
configuration, which is not built yet, and the 2-core budget, which this run missed (see CPU
time below). The view column says what was simulated:

- extracted tiles: every analog block as extracted from its layout by Magic, capacitance only:
  wl_core (the selector and its drivers), the bit cells, the eight column slices and the decoder.
  The wiring between the tiles is still the estimated capacitors of netlist/intwordlinesram.spice,
  because the tiles are not assembled into one layout yet. The controller is its routed
  sky130_fd_sc_hd netlist from the OpenROAD flow, with each net's wiring capacitance from the
  flow's SPEF, and each of its kit cells, like the inverters that load the macro's outputs, is
  extracted from the kit's own layout by Magic, capacitance only. The timed write's reduced deck
  keeps bit 0 of the column as schematic leaf cells with estimated wiring
  (doc/notes/timed_write.md), and the model bench's sense block run keeps the schematic sense
  amplifier, so signoff labels the rows of those two benches "on the schematic".
- schematic: the block bench's cells as schematics (snm, write margin, offset), the bit cell
  under its renamed schematic copy.
- extracted: the wl_core, bitcell, column_slice and decoder configurations, whose rows hold the
  drawn block alone.
- model: the real-number model in Icarus, with parameters from the model bench's block runs on
  the extracted tiles and schematics, against the model bench's own transistor read, and the
  write-safe floor from the floor bench's write-margin runs on the schematic cell.
- RTL, routed: the controller's RTL (and for the reset test its Yosys netlist) in Icarus, and
  the controller routed by the stock OpenROAD flow.

The default code pair is rcode 7 and wcode 0. Every bench runs the clock 55% high, the end of the
45 to 55% range that shortens the low phase.

| row | limit | tt | ss | ff | sf | fs | view | status |
|---|---|---|---|---|---|---|---|---|
| read access at 1.62 V (ns) | at most 12 | 7.00 | 7.70 | 6.60 | 6.96 | 6.94 | extracted tiles | met |
| read access at ss, 8 mismatch samples (ns) | at most 12 | | 7.67 to 7.76 | | | | extracted tiles | met |
| read access, stretch (ns) | at most 8 | 7.00 | 7.70 | 6.60 | 6.96 | 6.94 | extracted tiles | met (stretch) |
| smallest bitline split at sae, timed read at 1.62 V (mV) | at least 150 | 633 | 473 | 844 | 697 | 628 | extracted tiles | met (project row) |
| split at sae at ss, 8 mismatch samples (mV) | at least 150 | | 452 to 474 | | | | extracted tiles | met (project row) |
| VDD_WL at code 7, at the word-line peak (% of VDD) | 68 to 82 | 74.64 | 73.98 | 74.92 | 74.54 | 74.62 | extracted core | met |
| smallest VDD_WL step between codes (mV) | at least 1 | 55.8 | 47.7 | 52.5 | 48.6 | 50.7 | extracted core | met |
| wl_core alone: VDD_WL at code 7 (% of VDD) | 68 to 82 | 74.64 | 73.98 | 74.92 | 74.54 | 74.62 | extracted | met |
| wl_core: settled VDD_WL, extracted against schematic (% of VDD) | at most 0.5 | 0.12 | 0.27 | 0.06 | 0.20 | 0.11 | extracted | met (project row) |
| wl_core: DRC (KLayout deck and Magic's full rules), LVS | no error, match | | | | | | layout | passed |
| bit cell alone: read SNM at rcode, mean - 3 sigma of 50 (mV) | at least 50 | 414 | 393 | 375 | 290 | 449 | extracted | met |
| bit cell and 16 x 16 array: DRC (KLayout deck and Magic's full rules), LVS | no error, match | | | | | | layout | passed |
| column slice alone: wrong bits writing and reading both values in both columns | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| column slice alone: sense offset of the drawn slice, no mismatch (mV) | within +-25 | 3.2 | 7.6 | -3.3 | 0.6 | 5.3 | extracted | met (project row) |
| column slice and the row of eight: DRC (KLayout deck and Magic's full rules), LVS | no error, match | | | | | | layout | passed |
| decoder alone: rows wrong inside or outside the wle window, all 16 addresses | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| decoder alone: worst wle to dec_n (ns) | | 0.198 | 0.289 | 0.169 | 0.247 | 0.245 | extracted | printed |
| decoder: DRC (KLayout deck and Magic's full rules), LVS | no error, match | | | | | | layout | passed |
| read SNM at rcode, mean - 3 sigma of 50 (mV) | at least 50 | 417 | 395 | 379 | 292 | 449 | schematic | met |
| half-selected SNM at wcode, mean - 3 sigma of 50 (mV) | at least 50 | 259 | 239 | 223 | 166 | 293 | schematic | met (project row) |
| aged read SNM at rcode, dVp = 50 mV, mean - 3 sigma of 50 (mV) | at least 50 | | | | 295 | | schematic | met (project row) |
| write margin at wcode, mean - 3 sigma of 50 (% of VDD) | at least 10 | 33.6 | 33.2 | 31.9 | 36.7 | 27.0 | schematic | met (project row) |
| aged write margin at the floor code, worse direction, dVp = 50 mV, mean - 3 sigma of 50 (% of VDD) | at least 10 | | | | | 14.7 (code 3) | schematic | met (project row) |
| sense-amp offset, mean -/+ 3 sigma of 30 (mV) | within +-75 | -46, 39 | -39, 33 | -50, 41 | -48, 40 | -39, 33 | schematic | met (project row) |
| timed write at the 4.5-sigma floor code, cell flip to the end of drive (wde's fall), 4 samples (ns) | at least 0.05 | | 1.13 to 1.44 (code 4) | | | 1.37 to 1.61 (code 3) | extracted tiles, schematic column bit | met (project row) |
| timed write, written cells that did not flip, 4 samples | 0 | | 0 | | | 0 | extracted tiles, schematic column bit | met (project row) |
| wake-up, pd release to valid data (ns) | at most 40 | 19.20 | 20.37 | 18.77 | 19.50 | 19.43 | extracted tiles | met |
| active power, 50 MHz of accesses at 200 MHz (uW) | at most 400 | 388.5 | | | | | extracted tiles | met |
| controller's share of the active power (uW) | at most 150 | 200.8 | | | | | extracted tiles | missed, pending (project row) |
| retention current, power-down, clock stopped (nA) | at most 100 | 6.37 | | | | | extracted tiles | met |
| controller's share of the retention current (nA) | at most 20 | 1.53 | | | | | extracted tiles | met (project row) |
| retention current at ff, 1.98 V, 125 C, stretch (nA) | at most 2000 | | | 277 | | | extracted tiles | met (stretch) |
| write sampled with pd, both words kept (wrong bits) | 0 | 0 | | 0 | | | extracted tiles | met (project row) |
| march over all 32 words (wrong bits) | 0 | 0 | | | | | extracted tiles | met |
| pattern over both halves and every address bit (wrong bits) | 0 | 0 | 0 | 0 | 0 | 0 | extracted tiles | met |
| model's read access against the transistors (%) | within 15 | -3.14 | -4.91 | -2.43 | -3.75 | -3.93 | model | met |
| model's split at sae against the transistors (%) | within 10 | -0.39 | 0.22 | 2.15 | -1.87 | -7.53 | model | met (project row) |
| model's word line at 90% against the transistors (%) | within 10 | 0.50 | -0.35 | 0.31 | 0.61 | 0.38 | model | met (project row) |
| model's VDD_WL at the peak against the transistors (%) | within 10 | 0.75 | 0.91 | 0.79 | 1.22 | 0.97 | model | met (project row) |
| model's split at sae (mV) | at least 150 | 783 | 474 | 1106 | 683 | 581 | model | met (project row) |
| model's word line at 90% ahead of the edge that fires sae (ns) | at least 0 | 0.75 | -0.29 | 1.04 | 0.47 | 0.53 | model | missed at ss, pending (project row) |
| model's write-safe floor, worse direction: nominal, 3 sigma, 4.5 sigma, sigma at its 90% upper bound (code) | | 7, 6, 5 | 7, 5, 4 | 7, 5, 5 | 7, 7, 6 | 5, 4, 3 | schematic, floor bench | the flag takes 4.5 sigma |
| model's write-safe floor at dVp = 50 mV, 4.5 sigma (code) | | 5 | 4 | 4 | 5 | 2 | schematic, floor bench | the flag takes it at +dvp_mv=50 |
| default write code under the 4.5-sigma floor (codes) | at least 0 | 5 | 4 | 5 | 6 | 3 | schematic, floor bench | met (project row) |
| controller's logic bench, all five corners' parameters at dVp 0 and 50 mV (failed checks) | 0 | 0 | | | | | RTL | met |
| controller outputs unknown after reset (bits of 31, RTL and netlist) | 0 | 0 | | | | | RTL, netlist | met |
| controller routed: DRC violations | 0 | 0 | | | | | routed | met |
| controller: worst setup and hold slack, slow and fast hd libraries, clock 45 and 55% high, 5% derate (ns) | at least 0 | 0.028, 0.264 | | | | | routed | met |
| planted faults | caught | | | | | | | 7 of 8 caught; pass_gate_long missed, pending |

The model and the transistors are compared at each corner's own supply, which is 1.62 V at
ss, sf and fs. Of the eight planted faults, four in the macro's configuration and one in each
tile's, seven were caught: a sense amplifier with one latch NMOS left at its first size
(sense_offset), the controller's leg decode typed one row off (logic_bench), blb0's write pass
device put on the other column's select (timed_write_errors_ss), a resistor unit left out of
wl_core's layout (LVS), a bitline contact left out of the bit cell's layout (LVS), the sense
amplifier's inputs drawn crossed in the column slice (LVS) and a row gate's input via left out of
the decoder (LVS). The eighth, a pass gate typed ten times long in the schematic cell, is not
seen by wordline_before_sense, because the macro's word lines load the drawn cell's extraction,
and since the decoder is drawn that row misses at ss without the fault too; it is listed on the
pending list as a miss until a version of it is drawn in both views.

Drawing the column slices and the decoder moved the macro's figures as follows, against the CI run
of bca5167 on the estimated tiles. Read access at ss went from 6.75 to 7.08 ns and the split at
sae from 517 to 461 mV. The drawn sense amplifier and output latch take 1.02 ns from sae to the
last dout bit at ss where their schematics took 0.73 ns, and the drawn sense lines split less
(the read bench at ss through `signoff sim`, with the decoder drawn, before and after the slice
got its layout key). The drawn predecoded lines carry 27 to 35 fF of wiring against the 8 fF estimated, so the
decoder's predecoder pull-ups were widened from 3 to 6 um (doc/notes/decoder.md). The word line
still reaches 90% about 0.12 ns later at ss than on the estimated decoder, so the model's lead
over the edge that fires sae went from 0.10 to -0.025 ns, and the row is pending (design review
case 39). The controller's share of the power rose from 160.0 to 170.0 uW and the macro's from
326.2 to 358.5 uW, because the control lines now carry the slices' and the decoder's drawn
wiring (sae alone 31.6 fF over the eight slices against the 8 fF estimated). The model's split at
sae now follows the transistor read within 10% at every corner, with its bitline block run on the
drawn slice too, at fs with 0.05% to spare (-9.95%).

The controller is the routed block at every level: the flow's final netlist with its SPEF
capacitance is the controller of every transistor bench, the model bench and the timed write,
and its kit cells are simulated as extracted from the kit's own layouts, because their SPICE
netlists carry no junctions and no inner wiring (doc/notes/controller.md, section The kit cells
on their layouts). The flow builds no clock tree and gives the inputs no port buffers. Only
first_cycle, the precharge_off latch, the load gate and the sleep gate see every clock edge, and
the legs are decoded in their drivers from a 3-bit code register. The controller's share of the
power, 200.8 uW, is over its 150 uW line and pending, and the macro's power row holds with
11.5 uW to spare. Its retention share is 1.53 nA. At ss the clock reaches wle 1.28 ns and sae
1.66 ns after the clock edge in the model bench's block run. The routed controller takes a 60 by
60 um die with 57 cells. It is timed with its clock 45% and 55% high, and its worst setup slack,
0.028 ns at 45% high, comes at ss_n40C_1v60, a library 20 mV under the supply range.

wl_core's area is 2067.4 um² (15.4 by 134.25 um). The bit cell is drawn at 2.2 by 3.2 um and the
16 by 16 array, with its word-line column and rail straps, takes 1924 um² (doc/notes/layout.md).
The column slice is 4.4 by 33.2 um (146.1 um²) and the row of eight 1168.6 um², the decoder
12.2 by 134.25 um (1605.6 um²). The read access and VDD_WL rows are met on the extracted tiles,
as the specification asks. The half-selected SNM at sf, 166 mV, is the smallest stability margin.
At code 0 the extracted VDD_WL reaches the word-line peak up to 2.1% of VDD below the
schematic's, because its wiring and well load it more than the schematic's estimate
(doc/notes/selector.md). The macro has no feedback amplifier and no self-biased block, so no
stability or start-up row applies. doc/datasheet.md gives the code table per corner, the
tester's code sweep, aging and the area.

The write-safe floor is the highest write code up to which every code keeps 10% of VDD of write
margin at 4.5 sigma of the cell, in both write directions, a Gaussian extrapolation from the mean
of 50 mismatch samples and the one-sided 90% upper confidence bound on their sigma (1.15 times
the sample sigma), because the array holds 256 cells. The floor bench takes it from 50 samples of
its own, each direction on its own statistics: code 6 at sf, 5 at tt and ff, 4 at ss and 3 at fs.
The model raises write_unsafe above it, and the logic bench checks the flag against each corner's
parameter file. The timed write writes both values at the floor code at ss and fs, from the
controller's own edges and the stimulus generator's pins, on a reduced deck, and every written
cell flipped at least 1.13 ns before its drive ended (wde's fall, which comes before the word
line's), against the 0.05 ns that the settle sweep allows (doc/notes/timed_write.md).

Aging is a threshold shift by stress state, dVp on the pull-up that holds 1 and on the selector's
PMOS, dVp/4 on the cell's NMOS, because the kit has no aging model. At the design point of 50 mV,
an assumption and not a process figure, the write-safe floor falls one code at ff, sf and fs
(to 4, 5 and 2) and holds at tt and ss, the read SNM hardly moves and VDD_WL drifts by 1.2 mV at most (doc/notes/aging.md, the datasheet's Aging
section). `make aging` runs the whole table outside CI.

The shortest bench of each block was run at five crossings of the specification's ranges
before the bit cell was drawn, outside CI, and every row held (doc/notes/crossings.md). The
drawn tiles have not been run at the crossings yet.

The corners are tt (1.80 V, 25 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V, 125 C, low R
and C), sf (1.62 V, 125 C) and fs (1.62 V, -40 C). Read access is judged at 1.62 V at every
corner. Rows that are not met, and every part that is not built yet, are listed in
signoff/pending, which CI prints.

## Ports

| pin | direction | function |
|---|---|---|
| clk | in | clock, 200 MHz at most, 45 to 55% high |
| rst_n | in | asynchronous reset of the controller, active low |
| cs | in | access request, sampled at the rising edge while ready is high |
| we | in | 1 writes din, 0 reads, sampled with cs |
| addr[4:0] | in | word address, addr[0] picks the column of each pair |
| din[7:0] | in | write data |
| dout[7:0] | out | read data, held until the next read |
| rcode[2:0] | in | read code, the number of divider legs on during reads |
| wcode[2:0] | in | write code, the same for writes |
| pd | in | power-down request, sampled at the rising edge |
| ready | out | high when an access can be taken |
| vdd, vss | supply | 1.62 to 1.98 V |

An access sampled with ready high always completes. The next access can be taken two cycles
later, and the benches issue one every four cycles. Code 0 gives VDD_WL = VDD and code 7 the
lowest level. Tying rcode and wcode together gives one level for everything. The write code is bounded on
both sides. A higher code lowers VDD_WL and weakens the write, so a write code above the
write-safe floor (the highest code whose write margin keeps 10% of VDD at 4.5 sigma of cell
mismatch, sigma at its 90% upper confidence bound, code 3 at fs) can fail. A lower code raises
the word line of the half-selected word of the written row and takes read SNM from it. The default write code 0 keeps both margins at every corner.

### Power-down

pd is taken at the first rising edge at which no access is in progress or being accepted, so an
access that arrives with pd still completes and power-down follows it. The clock must keep
running for three rising edges after pd rises, and may stop after that. In power-down ready is
low, the divider is off, the VDD_WL clamp is on, the decoder header is off, and precharge stays
on. The cells stay on VDD. To wake, restart the clock and lower pd. The header and clamp are
released at the first rising edge, ready rises at the second, and the first access is taken at
the third. Its read charges VDD_WL from 0 V within its own enable time.

### Access sequence

| time from the sampling edge | read | write |
|---|---|---|
| 0 (rising) | latch address and data, set the legs from rcode, raise wl_en | the same with wcode |
| 2.5 ns (falling) | precharge off, word line up | the same, and the write driver on |
| 5.0 ns (rising) | word line down, sae up | word line and write driver off |
| 7.5 ns (falling) | wl_en, sae and precharge released | wl_en and precharge released |

## wl_core

The VDD_WL selector and its sixteen word-line drivers are drawn as one cell, wl_core, 15.4 um
wide and 134.25 um tall (2067 um², the wl_core.area_um2 figure of the CI run). layout/wl_core.tcl
places the kit's device generators in Magic and wires them at fixed coordinates. The drivers
stack at the array's row pitch of 3.2 um, with dec_n entering on the decoder side and wl leaving
on the array side, under one 3.2 um VDD_WL strap on metal 3 that also biases their well. The
divider is one row of 81 res_high_po units of 0.35 by 5.5 um (79 and a dummy at each end), and
the enable devices sit at the bottom. Every resistor of the schematic is one of those units, so
the ratio depends on unit counts only.

![wl_core, turned a quarter, decoder side on top](doc/wl_core_layout.png)

wl_core passes the kit's KLayout deck and Magic's full rules with no error and matches its
schematic in LVS. Every macro bench simulates its extracted netlist (capacitance only), and the
snm and write-margin benches keep the schematic selector and driver, because read SNM is held on
the schematic. doc/notes/layout.md describes the floorplan and the pins.

## Column periphery and decoder

Each bit of the column periphery is one column slice, 4.4 um wide (two cell widths) and 33.2 um
tall, drawn by layout/column_slice.tcl: the precharge of its two columns, the 2:1 mux, the write
driver, the StrongARM sense amplifier and the output latch. The bitlines come in on metal 2 at
the array's column positions, and the control lines and supplies run across the slice on metal 1
from edge to edge, so eight slices abut into the row that layout/column.tcl draws. The sense
amplifier's input pair is a cross-coupled quad of 2 um fingers with a dummy at each end of both
rows (doc/notes/column_slice.md).

The decoder is one tile 12.2 um wide and as tall as wl_core, drawn by layout/decoder.tcl: the
header and both predecoders at the bottom and the sixteen row gates at the array's 3.2 um row
pitch, with each dec_n on metal 2 at wl_core's pin of its row. It draws only up to metal 2, so
the macro's straps can cross it on metal 3 and 4 (doc/notes/decoder.md).

![column slice, turned a quarter, bitlines entering on the right](doc/column_slice_layout.png)

![decoder, turned a quarter, inputs and predecoders on the left, dec_n stubs along the bottom](doc/decoder_layout.png)

Both tiles pass the kit's KLayout deck and Magic's full rules with no error and match their
schematics in LVS, in configurations of their own (signoff/column_slice.toml with the row of
eight slices, signoff/decoder.toml). Their rows hold the slice's function on two columns of drawn
cells, the drawn sense amplifier's own offset, and the decode of every row address at every
corner. Every macro bench simulates both extractions. The plots are drawn by `make plot-layout`.

## Model and controller verification

model/intwordlinesram_model.sv is a real-number SystemVerilog model with the macro's ports, VDD_WL
as a real and a write_unsafe flag. It runs the controller's RTL and builds each read one stage
a line: the controller's clock-to-wle, the decoder's wle-to-dec_n, the word line's 50% and 90%
times at VDD_WL of the code, the sense lines' split as an exponential approach with a slope set
by the word line's overdrive, and the sense amplifier's delay after the clock edge that fires
sae. The model bench (model/bench.py, a command bench of the macro's configuration) measures
those stages at each corner on transistors, with the extracted wl_core, writes the parameter
file, runs the read bench's own deck (benches/read.sp, one timed read from a preset state with
VDD_WL starting at 0 V), and runs the model in Icarus on the same sequence, with the clock 55%
high as in every bench. It prints the
model's read access error for the locked model_agreement row, and its error on three figures
that the sense clock edge does not fix: the smallest bitline split at sae, the time to the word
line at 90% of VDD_WL, and VDD_WL at the word-line peak. Project rows hold each of those within
one tolerance of 10%. Two more project rows hold the model's own figures: the split at sae must
cover the 150 mV that the sense_offset row holds the offset window to, and the word line must
reach 90% before the edge that fires sae, counted from the earliest clock pin of the controller
so that a clock tree's insertion delay moves both (wl90_lead_ns, at least 0). Its parameter
file leaves out the write-safe floor, so the model's write_unsafe stays unknown in these reads.

The floor bench (`model/bench.py --floor`, a second command bench) sweeps the nominal write
margin and the read SNM over the eight codes, runs the write-margin deck for 50 fixed-seed
mismatch samples of its own, and writes the floor of mean minus 4.5 sigma, a Gaussian
extrapolation from those samples with sigma at its 90% upper confidence bound, above which the
model raises write_unsafe. A project row holds the default write code at or under that floor at
every corner. The two benches are apart so that the planted fault on the model's read rows
reruns only the read's block runs.
`make model-params` joins both benches' files into one parameter file per corner, and
doc/datasheet.md describes how to use the model with those files in model/params/.

verif/logic_tb.sv drives the model with the controller inside it through reads and writes at
both column halves, code changes with the leg thermometer checked, ready, power-down sampled
with an access and the clock stopped exactly three edges later, a write sampled with pd, wake
and the first read after it, and the write_unsafe flag at every code against each of the five
corners' parameter files, and prints its failed checks.
verif/reset_tb.sv holds reset with and without a clock on the RTL and on the Yosys netlist and
counts output bits that are still unknown. flow/run.sh runs the controller through the stock
OpenROAD flow for sky130hd (flow/controller.mk, flow/controller.sdc) and prints route violations
and the worst setup and hold slack over the kit's slow and fast hd libraries with a 5% derate,
at both ends of the clock's 45 to 55% duty range, and each end's own slack. `make controller`
runs the same flow in a folder of its own and converts its final netlist, with each net's SPEF
capacitance, to build/controller.spice, the controller of every transistor bench. All three are command benches of the macro's configuration with rows at one corner.

## Getting started

The project needs the machine's EDA tools: ngspice, Yosys (with read_slang built in), Magic,
Netgen, KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with
pytest (installed by the commands below), and `signoff`, the project's sign-off command. signoff judges every figure
against the specification's limits and ends with one verdict line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, a read at typical on the default code pair, builds the controller and the tiles'
layouts and runs the read bench at tt on the extracted tiles:

    make read

The tests (the measurement code's unit tests, the stimulus check, and `signoff run` on every
configuration in signoff/, the macro, the bit cell, wl_core, the column slice and the decoder,
followed by the pending list):

    make test

CI runs `bash .ci/run`, which installs what the project uses and calls `make test`. Other
targets:

| target | does |
|---|---|
| `make layout`, `make plot-layout` | build/layout/wl_core.gds, bitcell.gds, array.gds, decoder.gds, column_slice.gds and column.gds, the schematic bit cell renamed for the benches that hold it, and the PNG plots of wl_core, the bit cell, the decoder and the column slice in doc/ |
| `make aging` | the aging table outside CI: SNM, half-selected SNM, VDD_WL and the write margin at dVp 0 to 100 mV, every corner and code, into doc/notes/aging_table.md |
| `make logic` | the controller's logic bench and reset test in Icarus, with the five corners' files in model/params/ |
| `make flow` | the controller through the stock OpenROAD flow, with its figures |
| `make code-sweep CORNER=ss` | the tester's code sweep on the model at one corner |
| `make code-sweep-transistors CORNER=ss` | the read codes on transistors at one corner, outside CI |
| `make model-params` | joins the model and floor benches' parameter files of a signoff run into model/params/ |
| `make plots` | the datasheet's plots and tables from a signoff run (installs matplotlib if missing) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/notes/crossings.md) |

## CPU time

Elapsed time of each bench in the CI run above, pinned to two cores with one ngspice thread a run
and two runs at once, taken from the first and last file that each run wrote. The whole CI run
took 8757 s (146.0 minutes), over the 120 minutes that CI may take on a two-core machine and the
100 minutes aimed at, so the 2-core budget is on the pending list. The last 2-core run before
this one took 103.1 minutes (bca5167), before the column slices and the decoder were drawn. The
macro benches (march, pattern, wake, read, retention, power and the model bench) sum to
140.0 minutes over their run folders here, against 82.0 minutes in that run, and the floor bench,
which runs no whole macro, to 49.5 against 43.8 minutes. Simulating the controller's kit cells
from their layouts costs no time: the power bench at tt took 250 s on the layouts and 251 s on
the kit's SPICE netlists, run side by side on two cores of their own (2026-12-26).

| bench | simulated | runs in CI | one tt run | all runs |
|---|---|---|---|---|
| march (64 accesses, 1 ns cap, trtol 20) | 1.29 us | 1 | 23.9 min | 23.9 min |
| pattern (16 accesses, 1 ns cap, trtol 20) | 0.33 us | 5 | 6.4 min | 38.8 min |
| wake (3 accesses, 100 ns in power-down, 250 ps cap, trtol 20) | 0.19 us | 5 | 4.2 min | 18.8 min |
| read (one timed read from a preset state, 50 ps cap) | 18 ns | 13 | 105 s | 28.8 min |
| retention (4 accesses, 2 us in power-down, 10 ns cap, Gear) | 2.10 us | 2 | 4.0 min | 8.2 min |
| power (8 accesses, 1 ns cap) | 0.17 us | 1 | 5.6 min | 5.6 min |
| model (the read's block runs, one 18 ns read, Icarus) |  | 5 | 4.1 min | 15.9 min |
| floor (51 write-margin runs in both directions, 50 of them mismatch samples, their aged runs at 50 mV up to the floor, eight SNM codes) |  | 5 | 9.6 min | 49.5 min |
| timed write (two writes on the reduced deck, one mismatch sample) | 37.75 ns | 8 |  | 6.2 min |
| selector (8 codes, extracted core and schematic copy, one row each) | 0.16 us | 5 | 86 s | 6.5 min |
| snm (one mismatch sample) | DC sweeps | 250 |  | 7.0 min |
| snm_aged (one mismatch sample at sf, dVp = 50 mV) | DC sweeps | 50 |  | 1.3 min |
| write margin (one mismatch sample, eight codes and the write code written back) | 9 ramps of 0.2 us | 250 |  | 17.3 min |
| write_margin_aged (one mismatch sample at fs, dVp = 50 mV, both directions) | ramps of 0.2 us | 50 |  | 3.2 min |
| offset (one mismatch sample, 14 search steps) | 14 x 8 ns | 150 |  | 8.3 min |
| logic (logic bench at five corners' parameters, at dVp 0 and 50 mV, and reset test in Icarus) |  | 1 | 1 s | 1 s |
| flow (controller through OpenROAD, timed at four libraries and two duty ends) |  | 1 | 107 s | 107 s |
| bit cell: snm on the extracted cell (one mismatch sample) | DC sweeps | 250 | | 7.2 min |
| column slice: slice (four writes and four reads on two columns of drawn cells) | 160 ns | 5 | 11 s | 48 s |
| column slice: slice_offset (the drawn sense amplifier's offset search through the mux) | search steps | 5 | 4 s | 24 s |
| decoder: decode (all 16 row addresses) | 160 ns | 5 | 15 s | 48 s |
| faults (sense_latch_one_side, pass_gate_long, thermometer_off_by_one, write_select_swapped) | | | | 14.4 min of wall time |
| wl_core: drc, lvs, pex, its selector at every corner and its layout fault | | | | 177 s of wall time |
| bitcell: drc, lvs and pex of the cell and the array, its row at every corner and its layout fault | | | | 250 s of wall time |
| column_slice: drc, lvs and pex of the slice, the row of eight and the bit cell, its two rows at every corner and its layout fault | | | | 60 s of wall time |
| decoder: drc, lvs, pex, its row at every corner and its layout fault | | | | 39 s of wall time |

The whole-macro decks and the timed write run ngspice's KLU solver with the operating point sent
straight to gmin stepping (`.option klu noopiter`, doc/notes/benches.md).

A timed read at ss held 3.1 to 3.2 GB of resident memory (ngspice's maximum resident set under
/usr/bin/time), with the schematic tiles as with the drawn ones, so eight whole-macro runs at
once come near the machine's 24 GB.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf subcircuits, one hand-written cell a file, except wl_selector, which gen_wl_selector.py types out unit by unit; wl_core gathers the selector and its drivers, column_slice one bit of the column periphery and decoder the header, predecoders and row gates |
| netlist/ | array (typed out by gen_array.py), column periphery (eight column slices) and the top level |
| rtl/, synth/, scripts/ | controller RTL, its Yosys script, the netlist-to-SPICE converter and the check that every kit cell is simulated from its layout |
| model/ | the real-number model, its bench, the Icarus testbenches of the model bench and the code sweep, and the parameter files per corner (generated) |
| verif/ | the controller's logic bench and reset test, and the script that runs both |
| flow/ | the OpenROAD flow's configuration, constraints, scripts and the reader of its reports |
| benches/ | ngspice decks, the default code pair, the stimulus generator with its output in stim/, the model bench's block decks in model/, and design.toml for runs outside CI |
| measure/ | the figures computed from the decks' tables, with tests in tests/ |
| layout/ | the Magic scripts that draw wl_core, the bit cell, the array, the column slice, the row of eight slices and the decoder, and the script that plots them |
| tests/faults/ | the planted faults, each a patch that signoff applies to a copy |
| signoff/ | the locked limits, the five configurations (the macro, the bit cell, wl_core, the column slice and the decoder) and the pending list |
| doc/ | the datasheet with its plots and their script, design review table, notes on design failures, the layout plots |
