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

Figures from `signoff sim` runs of the benches on the transistor schematic (no layout is drawn
yet), at the corner given, with the default code pair (rcode 7, wcode 0). "Met" means met at
every corner that the row names in the run listed.

RESULTS_TABLE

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

CPU_TABLE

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
