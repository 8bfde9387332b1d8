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
 controller (SystemVerilog, sky130_fd_sc_hd) --------------------------------+
  | row, wle, dec_sleep    | leg[6:0], wl_en, clamp     | pre_n, rsel_n, wsel, wde, dq, sae
  v                        v                            v
 predecoders and        VDD_WL selector            precharge and equalise, 16 columns
 row gates on a         P2, P1 + R over seven      bit cell array, 16 x 16
 gated header           legs N + R, N1, clamp      2:1 mux, 8 write drivers
  | dec_n[15:0]            | VDD_WL                 8 StrongARM sense amps, 8 output latches
  v                        v                            |
 16 word-line drivers on VDD_WL ---> wl[15:0]           v dout[7:0]
```

## Results

All figures below come from one `signoff run signoff/intwordlinesram.toml` on the committed
sources (run of 2026-12-23, SIGNOFF OPEN). Every one is from ngspice on transistors: the
array, periphery, decoder and selector as hand-written schematics with estimated wire loads,
and the controller as its synthesised sky130_fd_sc_hd netlist on the kit's cell netlists. No
block is drawn yet, so nothing here is from an extracted layout. The default code pair is
rcode 7 and wcode 0.

| row | limit | tt | ss | ff | sf | fs | status |
|---|---|---|---|---|---|---|---|
| read access at 1.62 V (ns) | at most 12 | 6.32 | 6.73 | 6.07 | 6.30 | 6.27 | met on the schematic |
| read access at ss, 8 mismatch samples (ns) | at most 12 | | 6.73 to 6.79 | | | | met on the schematic |
| read access, stretch (ns) | at most 8 | 6.32 | 6.73 | 6.07 | 6.30 | 6.27 | met (stretch) |
| smallest bitline split at sae, timed read (mV) | printed | 828 | 659 | 1075 | 900 | 803 | no limit |
| read SNM at rcode, mean - 3 sigma of 50 (mV) | at least 50 | 405 | 387 | 365 | 282 | 438 | met on the schematic |
| half-selected SNM at wcode, mean - 3 sigma of 50 (mV) | at least 50 | 233 | 215 | 199 | 147 | 266 | met (project row) |
| VDD_WL at code 7, at the word-line peak (% of VDD) | 68 to 82 | 75.25 | 74.41 | 75.97 | 75.32 | 75.19 | met on the schematic |
| smallest VDD_WL step between codes (mV) | at least 1 | 61.95 | 56.69 | 49.98 | 54.76 | 55.98 | met on the schematic |
| wake-up, pd release to valid data (ns) | at most 40 | 18.56 | 19.24 | 18.31 | 18.80 | 18.77 | met |
| active power, 50 MHz of accesses at 200 MHz (uW) | at most 400 | 298.2 | | | | | met |
| of which the controller (uW) | printed | 135.4 | | | | | no limit |
| retention current, power-down, clock stopped (nA) | at most 100 | 30.2 | | | | | met |
| retention current at ff, 1.98 V, 125 C, stretch (nA) | at most 2000 | | | 8658 | | | missed (stretch) |
| write sampled with pd, both words kept (wrong bits) | 0 | 0 | | 0 | | | met (project row) |
| march over all 32 words (wrong bits) | 0 | 0 | | | | | met |
| pattern over both halves and every address bit (wrong bits) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| model agreement, controller bench, reset test, flow rows | | | | | | | not built, pending |

The read SNM at the read code is held on the schematic by specification. The read access and
VDD_WL rows are met here on the schematic only, because the specification holds them on the
extracted selector, which is not drawn yet. The retention stretch at ff misses by a factor of
four, as expected, because the controller's standard cells and the array leak several uA at
125 C and the controller's idle logic is not gated in power-down yet. The macro has no feedback
amplifier and no self-biased block, so no stability or start-up row applies.

The corners are tt (1.80 V, 25 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V, 125 C, low R
and C), sf (1.62 V, 125 C) and fs (1.62 V, -40 C). Read access and wake-up are judged at 1.62 V
at every corner. Rows that are not met, and every part that is not built yet, are listed in
signoff/pending, which CI prints.

## Ports

| pin | direction | function |
|---|---|---|
| clk | in | clock, 200 MHz at most |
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
lowest level. Tying rcode and wcode together gives one level for everything. The write code is
bounded on both sides, because below a floor a write can fail and above a ceiling the
half-selected word of the written row loses its read SNM.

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

## Getting started

The project needs the machine's EDA tools: ngspice, Yosys (with read_slang built in), the
SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with pytest (installed by the
commands below), and `signoff`, the project's sign-off command. signoff judges every figure
against the specification's limits and ends with one verdict line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, a read at typical on the default code pair, builds the controller and runs the
read bench at tt:

    make read

The tests (the measurement code's unit tests, the stimulus check, and `signoff run` on every
configuration in signoff/, followed by the pending list):

    make test

CI runs `bash .ci/run`, which installs what the project uses and calls `make test`.

## CPU time

Elapsed time of each bench's tt run in the signoff run above, which ran one ngspice thread a
run with at most eight runs on eight cores, so it is close to the CPU time. The whole run took
32.5 minutes of wall time and 148 minutes of CPU.

| bench | simulated | tt run |
|---|---|---|
| march (64 accesses) | 1.29 us | 20 min |
| pattern (16 accesses) | 0.33 us | 5.8 min |
| wake (5 accesses, 100 ns in power-down) | 0.20 us | 6.4 min |
| retention (4 accesses, 2 us in power-down) | 2.10 us | 4.0 min |
| read (4 accesses, power-down) | 0.12 us | 3.9 min |
| power (8 accesses) | 0.17 us | 3.9 min |
| selector (8 codes, selector and one row) | 0.16 us | 15 s |
| snm (one mismatch sample) | DC sweeps | about 1 s |

A whole-macro run with mismatch takes about 2.3 GB of memory, because every MOSFET gets its own
model card, so eight at once need about 18 GB.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf subcircuits, one hand-written cell a file |
| netlist/ | array (typed out by gen_array.py), column periphery, decoder and the top level |
| rtl/, synth/, scripts/ | controller RTL, its Yosys script and the netlist-to-SPICE converter |
| benches/ | ngspice decks, the default code pair, and the stimulus generator with its output in stim/ |
| measure/ | the figures computed from the decks' tables, with tests in tests/ |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design review table and notes on design failures |
