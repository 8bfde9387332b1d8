# Retention current

In power-down the clock is stopped and the controller holds its flops. The cells stay on VDD and precharge stays on, so the bitlines and sense lines sit at VDD. The decoder header is off and the clamp holds VDD_WL at 0 V. dq keeps the last written word and the output latches keep the last read. Every device that this state leaves off with the full supply across it leaks, and at ff, 1.98 V and 125 C the standard-Vt PMOS at 0.15 um length dominates by a wide margin.

| device | off, 1.98 V across it, ff and 125 C | on current at ss, -40 C, 1.62 V |
|---|---|---|
| pfet_01v8, 0.42/0.15 | 15 nA | 38 uA |
| pfet_01v8, 0.84/0.15 | 146 nA | 85 uA |
| pfet_01v8, 1.26/0.15 | 256 nA | 132 uA |
| pfet_01v8, 8/0.15 | 1.49 uA | 879 uA |
| pfet_01v8, 60/0.15 | 10.4 uA | 6.6 mA |
| pfet_01v8, 0.84/0.25 | 0.05 nA | 40 uA |
| pfet_01v8_hvt, 0.42/0.15 | 0.19 nA | 27 uA |
| pfet_01v8_hvt, 0.84/0.15 | 0.89 nA | 54 uA |
| pfet_01v8_hvt, 1.26/0.15 | 0.52 nA | 85 uA |
| pfet_01v8_hvt, 8/0.15 | 0.80 nA | 592 uA |
| nfet_01v8, 0.42/0.15 | 0.08 nA | 124 uA |
| nfet_01v8, 0.42/0.3, the cell's pass gate | 0.07 nA | 106 uA |

These figures come from a scratch DC deck of single devices (gate tied to the source, drain at the other rail) on the model files that signoff loads. That deck is not in the repository. Note that a standard PMOS of 0.84 um or wider leaks about 170 nA/um, five times as much per um as the 0.42 um device. A high-Vt device keeps about 70% of the drive for a hundredth of the leakage or less. Lengthening a standard PMOS to 0.25 um cuts its leakage as much but halves its drive, so we used high-Vt devices throughout.

## Leakage bench

benches/leakage.sp runs exactly the retention bench's stimulus, which is a write, a second write sampled with pd, 2 us with the clock stopped, wake and two reads. It retypes the core of the top level with one supply source for each part. Instance names and routing loads are those of the top level, so benches/stim/initial.inc reaches the same nodes. The retyped core must be kept in step with the top level by hand. `python3 -m measure.macro leakage` averages each source over the retention window (1027.75 to 2027.75 ns, see the window section below) and prints it in nA, together with the total and the wrong bits of the two reads after wake.

| figure | part | contains |
|---|---|---|
| i_array_na | array | the 256 cells |
| i_column_na | column periphery | precharge, column mux, write drivers, sense amps, output latches |
| i_decoder_na | decoder | header, predecoders and row gates |
| i_selector_na | selector | wl_core, which is the selector with the sixteen word-line drivers |
| i_controller_na | controller | the synthesised controller |
| i_total_na | all of them | |

The total equals the retention figure, because the circuit is the same. On the first cut at ff the parts summed to 8657.6 nA, against 8658 nA from the retention bench in the first full signoff run. After the changes below both benches read 288.24 nA at ff. The bitlines are held by precharge, so the leakage of the cells' pass gates into their 0 nodes (about 18 nA at ff) is counted in the column, not in the array.

The bench is listed in benches/design.toml, the configuration for runs outside CI, because no row of the specification uses it. It runs one corner at a time, for example

    signoff sim benches/design.toml leakage --corner ff --samples 0 -j 2 --out build/work/retention/after2_ff

## Breakdown

Every figure below comes from `signoff sim` of the leakage bench on 2026-12-24, made while the bench was still listed in the macro's own configuration (the same deck). The first-cut column was run on a copy of the first cut, with the bench's core retyped to that cut's top level. The second and third columns are the design after the selector's P2 was made high-Vt and before any of the changes below, with wl_core as a schematic. The columns marked now are the present design with wl_core extracted from its layout. Every other block is a schematic with estimated wire loads.

| part | first cut, ff | P2 high-Vt, ff | P2 high-Vt, tt | now, ff | now, tt |
|---|---|---|---|---|---|
| array | 73.8 nA | 73.8 nA | 1.97 nA | 73.8 nA | 1.97 nA |
| column periphery | 4016.5 nA | 4016.5 nA | 6.41 nA | 47.7 nA | 1.32 nA |
| decoder | 335.5 nA | 335.5 nA | 0.03 nA | 1.7 nA | 0.01 nA |
| selector and word-line drivers | 4073.5 nA | 6.7 nA | 1.33 nA | 6.2 nA | 1.35 nA |
| controller | 158.4 nA | 158.4 nA | 19.34 nA | 158.8 nA | 19.33 nA |
| total | 8657.6 nA | 4590.8 nA | 29.08 nA | 288.2 nA | 23.99 nA |

With wl_core as a schematic the present design gave 288.49 nA at ff and 23.97 nA at tt. In the retention stimulus dq holds 0x5A, so four write drivers hold a 1. No read comes before power-down, so all eight output latches hold 0, which is their worse state.

We split the column further with a scratch deck of one bit slice in the power-down state at ff (two precharge cells, the mux, a write driver, a sense amp and a latch, each on its own source). That deck is not in the repository either.

| one bit at ff | before | now |
|---|---|---|
| output latch holding 0 | 431.7 nA | 2.0 nA |
| output latch holding 1 | 176.3 nA | 1.6 nA |
| write driver, dq at 1 | 146.4 nA | 0.9 nA |
| write driver, dq at 0 | 0.08 nA | 0.08 nA |
| sense amp | 0.7 nA | 0.7 nA |
| two precharge cells and the mux | 0.3 nA | 0.3 nA |

## Changes

**Output latch.** In power-down s_n and r_n are high, so both input inverters have their PMOS off. Of the two series PMOS gated by q and qb, one is off whatever the latch holds, and the buffer's pull-up is off while dout holds 0. These five are now pfet_01v8_hvt at their old widths. The input inverters keep 0.42 um, so the sense amp's load does not change. In a scratch deck of one sense amp and latch with a 150 mV split, sae to dout at ss went from 0.43 to 0.51 ns for a 1 and from 0.57 to 0.66 ns for a 0. At sf it went from 0.39 to 0.45 ns and from 0.48 to 0.54 ns.

**Write driver.** dq keeps the last written data, so the data inverter's PMOS is off with the full supply across it for every bit at 1. It is now high-Vt at 0.84 um. dq settles early in the first half cycle and wde rises only at the falling edge, so the slower pull-up costs no write time.

**Decoder header.** With the standard 8 um header, vdd_dec fell to about 0.7 V in power-down at ff, where the header's leakage matched that of the off PMOS behind it (mainly the 3 um predecoder output drivers), and the decoder drew 0.34 uA. The header is now a 12 um pfet_01v8_hvt, which has the drive of the old one at ss. vdd_dec now falls to about 30 mV and the decoder draws 1.7 nA. The header turns on at the first edge after wake and recharges vdd_dec well before the first access. The reads after 2 us of power-down come back right at tt and ff, and wake-up at ss stays near 19 ns.

Nothing else in the column or decoder needed a change. Precharge and the read mux are on in power-down, and the write mux, the predecoders and the row gates sit behind devices that are off or have no voltage across them. None of the changes was tried and dropped.

## Results

All runs are `signoff sim signoff/intwordlinesram.toml BENCH --corner X --samples 0 -j 2 --out build/work/retention/...` on 2026-12-24, with wl_core extracted from its layout and every other block a schematic. The figures before come from the first full signoff run, on the first cut.

| row | limit | before | now |
|---|---|---|---|
| retention at tt | at most 100 nA | 30.2 nA | 23.98 nA |
| retention at ff (stretch) | at most 2000 nA | 8658 nA | 288.24 nA |
| read access at ss, 1.62 V | at most 12 ns, 8 ns stretch | 6.73 ns | 6.83 ns |
| read access at sf, 1.62 V | at most 12 ns, 8 ns stretch | 6.30 ns | 6.36 ns |
| wake-up at ss | at most 40 ns | 19.24 ns | 19.33 ns |
| active power at tt | at most 400 uW | 298.2 uW | 303.45 uW |
| pattern at fs, wrong bits | 0 | 0 | 0 |

The read, wake and power figures also carry the extracted wl_core, so their change is not ours alone. The same power run on the design without our three changes, also with the extracted wl_core, gave 303.68 uW, so the changes themselves cost no active power. The retention bench at tt and ff and the pattern at fs read every bit back correctly.

## What is left

At ff the controller (159 nA) and the array (74 nA) now take 80% of the retention current, and both are inside their budget at ff (0.2 uA and 0.1 uA). The bit cell, the sense amp (0.7 nA a bit), the selector with its drivers (6.2 nA) and the word-line drivers need no change for retention.

## The routed controller leaked more

With the routed controller in the macro, the retention bench at tt gave 39.5 nA in the CI run pinned to two cores, against 24.0 nA with the Yosys netlist. The leakage breakdown (`signoff sim benches/design.toml leakage --corner tt`, 2026-12-24, extracted core and routed controller) put 34.1 nA in the controller (19.3 nA before), 2.0 nA in the array, 1.3 nA in the column, 1.4 nA in the selector and 0.01 nA in the decoder, 38.8 nA in all. At ff, 1.98 V and 125 C the macro drew 394 nA, against 288 nA before. An earlier version of this note blamed the clock tree for the 21 clkdlybuf4s15_1 cells in the block. They were the flow's port buffers, which buffer_ports picks unless it is given a cell, and only one cell (hold37, a dlygate4sd3_1 on asleep) came from hold repair. The controller note (section Back on the power line) describes how the block lost them.

## The window held the wake's pd edge

Most of those controller figures were not leakage. The retention sequence stops the clock, waits, and wakes by dropping pd half a period before the next rising edge. The averaging window ended at that edge, so it held the last 2.5 ns of the run, in which pd falls and the controller's power-down logic switches. That charge, spread over the 1 us window, read as about 20 nA. A scratch deck of the controller alone with each cell on its own supply (not kept in the project) showed it: over the window, four cells that pd drives (the asleep and waking flops and the two gates ahead of their D inputs) drew 21.6 of the controller's 23.0 nA, and over the first 560 ns of the window, before pd falls, each of them drew 10 to 40 pA. The window now ends 7.5 ns before pd falls (benches/sequences.py), the generator refuses a window that runs past the wake's pd edge, and measure.macro refuses a window that holds it. The leakage bench takes the same window, so its controller figures above carry the same error.

With the window fixed, the retention bench at tt (`signoff sim signoff/intwordlinesram.toml retention --corner tt --samples 0 -j 1`, 2026-12-25, the controller of attempt 3 in the controller note) gave 6.40 nA for the macro, of which 1.74 nA in the controller. The retention bench now powers the controller from its own source, like the power bench, and prints its share, and the project row controller_retention holds it to 20 nA.
