# intwordlinesram datasheet

intwordlinesram is a 256-bit synchronous SRAM hard macro on SKY130, 32 words of 8 bits, for one supply of 1.62 to 1.98 V and -40 to 125 C. It takes one access every four cycles of a clock of up to 200 MHz and keeps its data in power-down with the clock stopped. Its word lines run from VDD_WL, a node that a resistor-ratioed divider sets to one of eight levels between VDD and about 75% of VDD. The level is chosen per access by a 3-bit read code and a 3-bit write code. A higher code gives a lower word line, which makes a read disturb the cell less (more read SNM) but writes harder (less write margin).

Every figure here names its view: the model (the real-number model's bench), the schematic (block benches on hand-written cells), or the extracted core (the whole macro on transistors with wl_core, the selector and its word-line drivers, extracted from its layout). The extracted core and cells view also takes the bit cell extracted from its layout in every cell of the array. The code tables, the write margins and the plots come from the CI run of commit bca5167 (`bash .ci/run` on a clean clone pinned to two cores, 2026-12-25), before the column periphery and the decoder were drawn, unless the text says otherwise. Their benches hold the selector and the cells alone, and those blocks did not change. The figures of the specification come from the CI run of commit c6e1b8d (`bash .ci/run` on a clean clone pinned to two cores, 2026-12-26) with every analog block drawn (the extracted tiles view), and the area from the tiles' own configurations, as their own text says. The controller is the routed block with its wiring capacitance, and its kit cells are extracted from the kit's own layouts. Every bench runs the clock 55% high.

## Ports

| pin | direction | function |
|---|---|---|
| clk | in | clock, 200 MHz at most, high for 45 to 55% of each period |
| rst_n | in | asynchronous reset of the controller, active low |
| cs | in | access request, sampled at the rising edge while ready is high |
| we | in | 1 writes din, 0 reads, sampled with cs |
| addr[4:0] | in | word address, addr[0] picks the column of each pair |
| din[7:0] | in | write data, sampled with cs |
| dout[7:0] | out | read data, held until the next read |
| rcode[2:0] | in | read code, 0 (VDD_WL at VDD) to 7 (lowest VDD_WL) |
| wcode[2:0] | in | write code, the same for writes |
| pd | in | power-down request, sampled at the rising edge |
| ready | out | high when an access can be taken |
| vdd, vss | supply | 1.62 to 1.98 V |

The clock must be high for 45 to 55% of each period. The controller's flow times both ends of that range at the slow and fast libraries with a 5% derate, and every bench runs the clock 55% high, the end that shortens the low phase, in which the word line must rise before sae fires and a write must flip its cell. Inputs must be stable from half a period before the sampling edge to half a period after it. The benches drive every input through 200 ohm with 100 ps edges, and load every output with one sky130_fd_sc_hd__inv_1 and 5 fF.

## Access sequence

An access is taken at a rising edge while cs and ready are high. Its events fall on the next three clock edges of either polarity, and ready is back at the falling edge 1.5 periods after the sampling edge, so the next access can be taken two periods after the first. The specification's benches issue one access every four cycles.

| time from the sampling edge | read | write |
|---|---|---|
| 0 (rising) | address latched, legs set from rcode, wl_en raised | the same with wcode, data latched |
| falling, 0.45T to 0.55T | precharge off, word line up | the same, and the write driver on |
| T (rising) | word line down, sae up | word line and write driver off |
| next falling | wl_en, sae and precharge released | wl_en and precharge released |

The sense amplifier fires on the rising edge one period after the sampling edge. Read access therefore grows with the clock period T:

t_access = T + t_sae + t_sense

where t_sae is the controller's clock-to-sae delay and t_sense the sense amplifier's and output latch's delay. The model bench measures both on transistors at each corner, on the routed controller with its kit cells extracted from the kit's layouts (CI run of commit c6e1b8d):

| corner | supply | t_sae (ns) | t_sense (ns) | read access at 200 MHz (ns) |
|---|---|---|---|---|
| tt | 1.80 V | 0.96 | 0.42 | 6.39 |
| ss | 1.62 V | 1.66 | 0.67 | 7.32 |
| ff | 1.98 V | 0.71 | 0.33 | 6.04 |
| sf | 1.62 V | 1.17 | 0.53 | 6.70 |
| fs | 1.62 V | 1.16 | 0.51 | 6.67 |

These are the model's figures at each corner's own supply. The transistor read access at 1.62 V, which the specification's row holds, is in the table at the end. The specification's 12 ns holds for T up to about 9.7 ns at ss, that is for clocks of about 104 MHz and faster, so a 100 MHz clock misses it there. At a slower clock the data still arrives t_sae + t_sense after the sense edge, so a slower system can sample dout at the fourth rising edge.

## Power-down and wake

pd is taken at the first rising edge at which no access is in progress or being accepted. An access that arrives together with pd completes first, so a write sampled with pd is kept. The clock must run for exactly three rising edges after the edge that samples pd, and may then stop. In power-down ready is low, the divider is off, VDD_WL is clamped to ground, the decoder's header is off, and the cells stay on VDD. To wake, restart the clock and lower pd half a period before a rising edge. ready rises at the second rising edge, and the first access is taken at the third. Its read charges VDD_WL from 0 V within its own enable time.

## The code table

VDD_WL is set by the divider's legs: code n turns on n of seven legs, and each leg lowers VDD_WL by about 3.4% of VDD. The levels below are at the word-line peak of a read from an idle VDD_WL, on the extracted core (model bench's word-line run).

VDD_WL at the word-line peak (% of VDD), extracted core and cells:

| code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 97.45 | 96.52 | 97.00 | 96.95 | 97.63 |
| 1 | 94.34 | 93.52 | 94.32 | 93.92 | 94.48 |
| 2 | 91.17 | 90.43 | 91.36 | 90.80 | 91.28 |
| 3 | 87.94 | 87.26 | 88.23 | 87.63 | 88.02 |
| 4 | 84.67 | 84.02 | 84.98 | 84.40 | 84.72 |
| 5 | 81.33 | 80.70 | 81.65 | 81.12 | 81.36 |
| 6 | 77.93 | 77.28 | 78.24 | 77.76 | 77.93 |
| 7 | 74.44 | 73.72 | 74.75 | 74.33 | 74.42 |

![VDD_WL per code at the five corners](datasheet_vddwl.png)

The plot was drawn by doc/plot_datasheet.py from the CI run of commit c6205cc. Its VDD_WL figures lie up to 0.42% of VDD above the table's, which loads the word lines with the drawn cells, and it was not redrawn. The margins plot below was drawn from the CI run of commit f616318, whose SNM and write-margin figures are the table's.

The read SNM and the write margin per code are taken on the schematic. The SNM is the butterfly margin of a cell whose word line sits at VDD_WL of the code and whose bitlines are at VDD. The write margin is the bitline voltage, in % of VDD, at which a cell holding 1 flips while its word line is at VDD_WL of the code. A write must keep a margin of 10% of VDD, the guard. Both are nominal (no mismatch) per code. The write margin under cell mismatch (mean minus three and 4.5 sigma of 50 samples, with sigma at its upper confidence bound) is given as well, from the write-margin bench, which runs every code in each sample. The read SNM under mismatch is held at the read code by its row (the table at the end).

Read SNM (mV), schematic, no mismatch:

| code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 346.2 | 315.3 | 320.4 | 256.3 | 373.1 |
| 1 | 369.9 | 338.6 | 343.3 | 274.9 | 396.2 |
| 2 | 393.2 | 361.6 | 365.9 | 293.3 | 419.1 |
| 3 | 416.4 | 384.7 | 388.2 | 311.7 | 442.1 |
| 4 | 439.5 | 407.7 | 410.2 | 330.0 | 465.2 |
| 5 | 462.5 | 430.7 | 432.1 | 348.1 | 488.4 |
| 6 | 485.5 | 454.0 | 453.9 | 366.4 | 512.0 |
| 7 | 508.9 | 477.4 | 475.6 | 384.9 | 536.1 |

Write margin (% of VDD), schematic, no mismatch:

| code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 38.8 | 37.9 | 37.1 | 41.9 | 32.1 |
| 1 | 34.8 | 34.3 | 33.4 | 38.3 | 28.2 |
| 2 | 31.2 | 30.6 | 29.7 | 34.9 | 24.6 |
| 3 | 27.8 | 27.0 | 26.2 | 30.7 | 20.8 |
| 4 | 23.9 | 23.4 | 22.6 | 27.7 | 17.3 |
| 5 | 20.5 | 19.7 | 19.0 | 24.2 | 13.5 |
| 6 | 16.7 | 15.9 | 15.5 | 20.3 | 9.8 |
| 7 | 13.2 | 12.2 | 11.9 | 16.7 | 6.1 |
| write-safe floor | 7 | 7 | 7 | 7 | 5 |

Write margin (% of VDD), schematic, mean minus three sigma of 50 mismatch samples, sigma at its 90% upper bound:

| code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 32.9 | 32.4 | 31.2 | 35.9 | 26.2 |
| 1 | 29.5 | 28.7 | 27.8 | 32.2 | 22.5 |
| 2 | 26.0 | 25.0 | 24.4 | 29.0 | 18.8 |
| 3 | 22.4 | 21.5 | 21.0 | 25.4 | 15.1 |
| 4 | 18.8 | 17.8 | 17.5 | 22.0 | 11.4 |
| 5 | 15.2 | 14.3 | 14.0 | 18.4 | 7.8 |
| 6 | 11.6 | 10.6 | 10.6 | 15.0 | 4.2 |
| 7 | 8.1 | 7.0 | 7.1 | 11.4 | 0.5 |
| write-safe floor | 6 | 6 | 6 | 7 | 4 |

![read SNM and write margin per code](datasheet_margins.png)

The write-safe floor is the highest write code up to which every code keeps the 10% guard. It is stated at 4.5 sigma of the cell, because the array holds 256 cells: at three sigma about 29% of dies would have a cell beyond the figure, at 4.5 sigma about one in a thousand. The 4.5-sigma figures are a Gaussian extrapolation from the mean and sigma of the 50 samples, which reach only about 2.3 sigma on their own. The sigma of 50 samples is itself uncertain by about a tenth, so every floor, at three sigma and at 4.5 sigma, takes each code's sigma at its one-sided 90% upper confidence bound, 1.1536 times the sample sigma at 50 samples (sample sigma times the square root of 49 over 36.82, the lower 10% point of chi-square with 49 degrees of freedom). The two write-margin tables under mismatch are taken the same way, so each floor can be read off its table. They were printed by doc/plot_datasheet.py from the write-margin samples of the CI run above, and the CI run of commit f616318 gave the same figures. The write_margin row at the end and the SNM figures are not floors and keep the sample sigma. These tables are the write-margin bench's direction alone, writing 0 over a stored 1. The model's write_unsafe output is raised for a write code above the 4.5-sigma floor of its corner, which the floor bench takes from 50 mismatch samples of its own in both directions, each direction on its own statistics. Writing the stored value back spreads a little more under mismatch, so the floor bench's floor is 4 at ss, one code under this table's, and the same as the table's at the other corners (doc/notes/write_margin.md, section The floor took one direction at time zero).

Write margin (% of VDD), schematic, mean minus 4.5 sigma of the same 50 mismatch samples, sigma at its 90% upper bound (a Gaussian extrapolation):

| code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 30.0 | 29.6 | 28.2 | 32.9 | 23.3 |
| 1 | 26.8 | 25.8 | 24.9 | 29.2 | 19.5 |
| 2 | 23.3 | 22.2 | 21.7 | 26.1 | 15.8 |
| 3 | 19.7 | 18.8 | 18.4 | 22.5 | 12.3 |
| 4 | 16.1 | 15.1 | 15.0 | 19.2 | 8.6 |
| 5 | 12.6 | 11.6 | 11.5 | 15.7 | 5.0 |
| 6 | 9.0 | 8.0 | 8.1 | 12.2 | 1.4 |
| 7 | 5.6 | 4.4 | 4.7 | 8.6 | -2.2 |
| write-safe floor | 5 | 5 | 5 | 6 | 3 |

The read SNM under mismatch, at the read code, and the half-selected SNM at the write code:

| SNM (mV), schematic, 50 mismatch samples | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| read SNM at rcode, mean - 3 sigma | 417 | 395 | 379 | 292 | 450 |
| read SNM at rcode, mean - 4.5 sigma | 386 | 368 | 345 | 260 | 421 |
| half-selected SNM at wcode, mean - 3 sigma | 259 | 239 | 223 | 166 | 293 |
| half-selected SNM at wcode, mean - 4.5 sigma | 230 | 213 | 189 | 134 | 265 |


## Choosing the codes on silicon

The codes are chosen per part, or per lot, by sweeping them on the tester and keeping a margin of one code from the first code that fails.

1. Read code. Write a checkerboard and its complement to all 32 words with wcode 0. Read everything back at rcode 0, then 1, and so on up to 7, at the lowest supply and at the access time the system needs. The highest code at which every read passes is the limit. Use one code less, or 7 where every code passes. A higher code is more stable, so the search goes as high as reads allow.
2. Write code. With rcode at the value just found, write the checkerboard and its complement at wcode 0, then 1, and so on up to 7, and read back at the chosen rcode each time, at the lowest supply and the coldest temperature the tester reaches. The highest code at which every write passes is the limit. Use one code less even where every code passes, because a part's cell mismatch takes about one code of write margin, as the two write tables show. A lower write code is always safe for the written word but takes read SNM from the other word of the row, which the half-selected SNM row holds down to code 0 at every corner.
3. Keep the chosen write code at or under the write-safe floor at 4.5 sigma in the table above. The model's write_unsafe output flags any code above it.

`make code-sweep CORNER=ss` runs the same sweep on the model with the parameters of one corner (model/params/CORNER.params) and prints the chosen pair. On the model every read code passes at every corner, because the split at sae stays above 490 mV (496 mV at ss and code 7), so the sweep picks rcode 7. Its write codes keep one code under write_unsafe, which now sits at the 4.5-sigma floor, so it picks wcode 5 at sf, 4 at tt and ff, 3 at ss and 2 at fs, with the parameter files in model/params/ from the CI run of c6e1b8d (2026-12-26, `make code-sweep CORNER=C` at each corner).

`make code-sweep-transistors CORNER=ss` runs the read codes on transistors instead: the model bench's timed read at each code, outside CI. At ss, 1.62 V and -40 C (run outside CI on the netlists of the CI run of commit f9811a5, with the Yosys controller and a 50% clock, 15 CPU minutes; not rerun on the routed controller) every code passed:

| code | VDD_WL at the peak | smallest split at sae | read access |
|---|---|---|---|
| 0 | 1.561 V | 704 mV | 6.83 ns |
| 1 | 1.512 V | 702 mV | 6.83 ns |
| 2 | 1.461 V | 700 mV | 6.83 ns |
| 3 | 1.409 V | 697 mV | 6.83 ns |
| 4 | 1.356 V | 693 mV | 6.83 ns |
| 5 | 1.301 V | 687 mV | 6.83 ns |
| 6 | 1.244 V | 679 mV | 6.83 ns |
| 7 | 1.186 V | 662 mV | 6.83 ns |

The read access does not move with the code, because the split at sae sits on the read mux's limit and the sense amplifier resolves it in the same time. The transistors agree with the model's choice of rcode 7.

## Aging

The codes are chosen at time zero and must still hold at end of life. The kit has no aging model, so aging is simulated as threshold shifts by stress state: dVp on the cell pull-up of the side that holds 1, none on the other pull-up, dVp/4 on the pass gates and pull-downs (an assumption), dVp on the selector's P1 and P2 and none on the word-line drivers. The design point is dVp = 50 mV, which is an assumption and not a process figure. doc/notes/aging.md says how the shift is applied and checks it on one device.

Aging moves the write margin more than anything else. The aged pull-up lowers the trip point of the inverter that held 1, so writing the stored value back after the cell has held the other one gets harder, while writing over it gets easier. The write-safe floor is taken on the worse of the two directions, each on its own mean and bounded sigma, at every shift including none, so it can only move down with age. The aging table gives, at 4.5 sigma with sigma at its 90% upper bound (schematic, `make aging`, 50 samples, 2026-12-25); the floor bench, on the same seeds, gives the same floors at 0 and 50 mV:

| write-safe floor (code) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| at dVp = 0 | 5 | 4 | 5 | 6 | 3 |
| at dVp = 25 mV | 5 | 4 | 4 | 6 | 3 |
| at dVp = 50 mV | 5 | 4 | 4 | 5 | 2 |
| at dVp = 75 mV | 5 | 4 | 4 | 5 | 2 |
| at dVp = 100 mV | 4 | 4 | 4 | 5 | 2 |

The model's write_unsafe output takes the floor at the shift given as `+dvp_mv=` (0 when left out), the floor of the next larger shift in the parameter file between two, and unknown beyond the largest. The default write code 0 stays under every floor.

The read SNM barely moves. The pull-up's shift alone costs about 7 mV at tt, and the dVp/4 on the pass gates gains about as much back, so the aged figure rests on that assumption. It falls a little only at ss. No code loses an SNM limit within 100 mV at any corner, and the default pair (rcode 7, wcode 0) loses no limit within 100 mV. VDD_WL moves by 1.2 mV at most at 50 mV, because the divider's ratio is set by its resistor units. Read SNM at rcode 7, mean minus 4.5 sigma with sigma at its 90% upper bound, from the aging table (schematic, 50 samples, 2026-12-25):

| read SNM (mV) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| at dVp = 0 | 334.4 | 320.6 | 294.2 | 211.5 | 370.4 |
| at dVp = 50 mV | 339.6 | 318.1 | 301.6 | 214.2 | 371.9 |

| VDD_WL drift at dVp = 50 mV (mV), selector settled, no mismatch | code 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| tt and sf | -0.1 | -0.2 | -0.3 | -0.4 | -0.5 | -0.6 | -0.7 |
| ss | -0.2 | -0.4 | -0.6 | -0.7 | -0.9 | -1.0 | -1.2 |
| ff | -0.1 | -0.2 | -0.2 | -0.3 | -0.4 | -0.4 | -0.5 |
| fs | -0.1 | -0.3 | -0.4 | -0.5 | -0.6 | -0.7 | -0.7 |

Code 0 has no leg on and sits at VDD. In the CI run of bca5167 the two aged rows of the specification's design point gave 295 mV for the read SNM at rcode 7 at sf and 14.7% of VDD for the write margin at the floor code at fs (code 3), in the worse direction of each sample, both mean minus three sigma of 50 samples. At 4.5 sigma the aged read SNM at sf keeps 214 mV, and at fs code 3 writing back keeps only 9.9% of VDD against the 10% guard, which is why the floor at fs falls to code 2 at 50 mV while the row at three sigma holds.

In the field, the tester's code sweep of the previous section is rerun and the codes it gives are taken, as the reference paper (Word-Line Power Supply Selector for Stability Improvement of Embedded SRAMs in High Reliability Applications) proposes for operation and aging. A user who has an aging figure for the process can read the end-of-life codes from the budget per code in doc/notes/aging_table.md, which `make aging` writes.

## Area

| block | area | basis |
|---|---|---|
| wl_core (selector and 16 word-line drivers) | 2067.4 um² (15.4 by 134.25 um) | drawn, the wl_core.area_um2 figure of signoff |
| controller | 3600 um² (60 by 60 um die, 57 cells) | routed by the stock OpenROAD flow (`make flow`) |
| bit cell | 9.49 um² (2.585 by 3.67 um over its shared edge shapes, on a pitch of 2.2 by 3.2 um) | drawn, the bitcell.area_um2 figure of signoff, run of 2026-12-25 on commit 398b07a |
| bit cell array | 1924 um² (37.1 by 51.9 um, with its word-line and strap columns) | drawn, the array.area_um2 figure of the same run |
| column slice (one bit of periphery) | 146.08 um² (4.4 by 33.2 um) | drawn, the column_slice.area_um2 figure of signoff |
| column periphery, eight slices abutted | 1168.6 um² (35.2 by 33.2 um) | drawn, the column.area_um2 figure of signoff |
| decoder (header, predecoders, 16 row gates) | 1605.6 um² (11.96 by 134.25 um) | drawn, the decoder.area_um2 figure of signoff |
| drawn blocks and the controller | 10,366 um² | sum of the array, wl_core, the column periphery, the decoder and the controller's die |
| whole macro | about 8,690 um² (64.7 by 134.25 um) | estimate from the tiles' sizes on the planned floorplan, if the controller's die is made to fit under the column periphery |

The tile figures come from `signoff run signoff/column_slice.toml` and `signoff run signoff/decoder.toml` on the drawn layouts (2026-12-25), and wl_core's, the bit cell's and the array's from their own configurations. Every analog block is drawn. The tiles are not yet assembled into one layout, so the macro's area is still an estimate. On the planned floorplan the decoder (12.2 um with its clear strip at the wl_core edge), wl_core (15.4 um) and the array (37.1 um) sit side by side and wl_core's 134.25 um sets the height. The column periphery goes under the array, beside wl_core's divider, and leaves about 37 by 50 um under it for the controller. The routed controller takes a 60 by 60 um die today, and its 57 cells cover 903 um², about 36 by 36 um at 70% utilization, so the flow's die has to shrink to fit there. The estimate is under the goal of 9,000 um² (35 um² a bit). With the controller beside the macro instead, it would grow by about its own die.

![wl_core, turned a quarter, decoder side on top](wl_core_layout.png)

![decoder, turned a quarter, inputs and predecoders on the left, dec_n stubs along the bottom](decoder_layout.png)

![column slice, turned a quarter, bitlines entering on the right](column_slice_layout.png)

The three plots are drawn by `make plot-layout` (layout/plot_layout.py) from the GDS that `make layout` writes.


## Figures of the specification

| figure | limit | value, worst corner | view |
|---|---|---|---|
| read access at 1.62 V, every corner | at most 12 ns | 7.70 ns (ss) | extracted tiles |
| read access at ss, 8 mismatch samples | at most 12 ns | 7.76 ns | extracted tiles |
| read access, stretch | at most 8 ns | 7.70 ns (ss) | extracted tiles |
| read SNM at the read code, mean - 3 sigma of 50 | at least 50 mV | 292 mV (sf) | schematic |
| VDD_WL at code 7 at the word-line peak, untrimmed | 68 to 82% of VDD | 73.98 to 74.92% | extracted core |
| VDD_WL monotonic over the eight codes, smallest step | at least 1 mV | 47.7 mV (ss) | extracted core |
| wake-up, pd release to valid data | at most 40 ns | 20.37 ns (ss) | extracted tiles |
| active power, alternating reads and writes at 50 MHz, tt | at most 400 uW | 388.5 uW | extracted tiles |
| retention current in power-down, tt | at most 100 nA | 6.37 nA | extracted tiles |
| retention current at ff, 1.98 V, 125 C, stretch | at most 2000 nA | 277 nA | extracted tiles |
| march over all 32 words, tt | 0 wrong bits | 0 | extracted tiles |
| write and read pattern, every corner | 0 wrong bits | 0 | extracted tiles |
| model's read access against the transistors | within 15% | -4.91% (ss) | model |
| controller's self-checking bench, with each corner's parameters at dVp 0 and 50 mV | 0 failed checks | 0 | RTL |
| outputs unknown after reset | 0 | 0 of 31 bits, RTL and netlist | RTL, netlist |
| controller routed, DRC violations | 0 | 0 | routed |
| worst setup slack, slow and fast hd libraries, clock 45 and 55% high, 5% derate | at least 0 ns | 0.028 ns (ss_n40C_1v60, 45% high) | routed |
| worst hold slack, same libraries and duty ends | at least 0 ns | 0.264 ns (ff_n40C_1v95) | routed |
| smallest bitline split at sae in the timed read, every corner | at least 150 mV | 473 mV (ss) | extracted tiles |
| the same at ss, 8 mismatch samples | at least 150 mV | 452 mV | extracted tiles |
| half-selected SNM at the write code, mean - 3 sigma of 50 | at least 50 mV | 166 mV (sf) | schematic |
| write margin at the write code, mean - 3 sigma of 50 | at least 10% of VDD | 27.0% (fs) | schematic |
| sense amplifier offset, mean -/+ 3 sigma of 30 | within +-75 mV | -49.7 / +41.5 mV (ff) | schematic |
| timed write at the floor code, cell flip to the end of drive, 4 samples (ss code 4, fs code 3) | at least 0.05 ns | 1.13 ns (ss) | extracted tiles, schematic column bit |
| timed write, cells not written | 0 | 0 | extracted tiles, schematic column bit |
| model's split at sae against the transistors | within 10% | -7.53% (fs) | model |
| model's word line at 90% against the transistors | within 10% | +0.61% (sf) | model |
| model's VDD_WL at the peak against the transistors | within 10% | +1.22% (sf) | model |
| model's split at sae | at least 150 mV | 474 mV (ss) | model |
| model's word line at 90% ahead of the edge that fires sae | at least 0 ns | -0.29 ns (ss), missed and pending | model |
| controller's share of the active power, tt | at most 150 uW (its budget line) | 200.8 uW, missed and pending | extracted tiles |
| controller's share of the retention current, tt | at most 20 nA (its budget line) | 1.53 nA | extracted tiles |
| aged read SNM at the read code, sf, dVp = 50 mV, mean - 3 sigma of 50 | at least 50 mV | 295 mV | schematic |
| aged write margin at the floor code, fs (code 3), dVp = 50 mV, worse direction, mean - 3 sigma of 50 | at least 10% of VDD | 14.7% | schematic |
| bit cell alone: read SNM at the read code, mean - 3 sigma of 50 | at least 50 mV | 290 mV (sf) | extracted |

Every value in this table comes from the CI run of commit c6e1b8d (`bash .ci/run` on a clean clone pinned to two cores, 2026-12-26), in which the macro's configuration met every row but controller_power and wordline_before_sense at ss, which are on the pending list, and the tiles' configurations met all of theirs. Every analog block is simulated as its extraction (view "extracted tiles"), with estimated wiring between the tiles, except the timed write's column bit, and the controller's kit cells as extracted from the kit's own layouts. The first twelve rows are the specification's binding and stretch rows on the circuit, then come its rows on the model and the logic, and the rows from the split at sae down are the project's own. Every bench runs the clock 55% high.

The kit's sky130_fd_sc_hd libraries stop at 100 C, so the controller's timing at 125 C is not covered by the flow's corners. The transistor benches run the controller's netlist at 125 C at ff and sf.

## Model

model/intwordlinesram_model.sv has the macro's ports, plus VDD_WL as a real (`vdd_wl`) and `write_unsafe`. It runs the controller's own RTL, so ready and the power-down sequence are the silicon's, and it takes the delays and levels of one corner from a parameter file:

    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 top.sv model/intwordlinesram_model.sv rtl/controller.sv \
      $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/{primitives.v,sky130_fd_sc_hd.v}
    vvp a.out +model_params=model/params/ss.params

The files in model/params/ were written in that run by the model bench (the timing) and the floor bench (the write-safe floor, `write_floor`) and joined by `make model-params`. A file without `write_floor` still loads, and write_unsafe is then unknown (x) rather than 0. A read's dout changes once, at its access time, and dout is unknown until the first read, as on silicon.
