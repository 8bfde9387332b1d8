# Aging of the cell and the selector

The read and write codes are chosen on the tester at time zero and must still hold at end of life. The kit's ngspice models have no BTI or HCI terms and the kit publishes no aging data, so we age a circuit by shifting device thresholds according to the stress each device sees. The shift dVp is a deck parameter in volts (`.param dvp=0`), so `--at dvp=0.05` on the command line or `at = { dvp = 0.05 }` in a row sets it. The design point, dVp = 50 mV, is an assumption and not a process figure.

## The shift by device

A cell is aged as if it had held q = 1 (q on bl) through its life.

| device | shift of the threshold magnitude | why |
|---|---|---|
| cell pull-up on the q side (xpu0) | dVp | NBTI, gate low while the word keeps its value |
| cell pull-up on the qb side (xpu1) | 0 | gate high |
| pass gates and pull-downs (xpg0, xpg1, xpd0, xpd1) | dVp / 4 | hot carriers in accesses at low duty; the quarter is an assumption |
| selector P1 and P2 | dVp | on while the divider is enabled |
| word-line driver pull-ups | 0 | on only while their row is high |

The kit's models are neither edited nor copied. In the deck's .control, after the netlist is read, each aged instance's own delvto is read and written back with the shift added, for example

    let base = @m.xread.xpu0.msky130_fd_pr__pfet_01v8_hvt[delvto]
    alter @m.xread.xpu0.msky130_fd_pr__pfet_01v8_hvt[delvto] = base - $shift

A PMOS takes a negative delvto for a larger threshold and an NMOS a positive one. The kit puts both its size terms and the mismatch draw (`AGAUSS` under `MC_MM_SWITCH`) into that same instance delvto, so adding to the value read back keeps both. The value reaches .control through `.csparam dvp_volts={dvp}`. signoff writes `.param dvp=...` before and after the deck's own default, and the last one wins. The run.sp of every run below carries it, and each deck prints the value read back. ngspice's `reset` restores every instance value, so a deck that sweeps codes with alterparam and reset sets the shifts again after each reset.

## Device check

benches/aging_shift.sp (the `aging_shift` bench of benches/design.toml, outside CI) takes one pfet_01v8_hvt of the cell pull-up's size, 0.42/0.15. Its threshold is taken at a constant current of 100 nA x W/L (280 nA) with |Vds| = 50 mV, before and after the shift. Runs of 2026-12-25 on the working tree of branch h-snmage:

    signoff sim benches/design.toml aging_shift --corner tt --samples 0 -j 1 --at dvp=0,0.05 --out /tmp/runs/snmage-shift-tt
    signoff sim benches/design.toml aging_shift --corner sf --samples 0 -j 1 --at dvp=0,0.05 --out /tmp/runs/snmage-shift-sf
    signoff sim benches/design.toml aging_shift --corner tt --samples 3 -j 1 --at dvp=0.05 --out /tmp/runs/snmage-shift-tt-mc

| run | delvto before (mV) | delvto after (mV) | threshold before (mV) | threshold after (mV) | threshold shift (mV) |
|---|---|---|---|---|---|
| tt, nominal, dVp = 0 | -10.318 | -10.318 | 869.72 | 869.72 | 0.00 |
| tt, nominal, dVp = 50 mV | -10.318 | -60.318 | 869.72 | 915.08 | 45.37 |
| sf, nominal, dVp = 50 mV | -163.76 | -213.76 | 834.14 | 879.88 | 45.74 |
| tt, sample 1 | -50.718 | -100.718 | | | 45.83 |
| tt, sample 2 | -50.975 | -100.975 | | | 45.84 |
| tt, sample 3 | -38.790 | -88.790 | | | 45.69 |

Each sample's delvto differs from the nominal one by the same amount before and after the shift (sample 1 by -40.400 mV both times), so a sample keeps its own draw.

The threshold of this device moves by 91% of the delvto step, 45.4 mV for 50 mV, at every current we tried from 1 nA to 3 uA. In a scratch copy of the deck (not kept), a 5/1 pfet_01v8_hvt moved by 50.7 mV and a 0.42/0.15 nfet_01v8 by 51.2 mV for the same step. The loss is therefore a property of the kit's short, narrow high-Vt PMOS bin and not of the method. We keep the convention (delvto by dVp) so that the SNM and write-margin benches age alike, which means that the aged pull-up's threshold moves by about 0.91 dVp. A max-gm threshold was tried too, but gm at |Vds| = 50 mV still rises at |Vgs| = 1.8 V, so it gives no point.

## Read SNM of the aged cell

benches/snm.sp applies the shifts to both cells and to P1 and P2 of both selectors, and prints VDD_WL of each selector as it settles (`read_vddwl_mv`, `halfsel_vddwl_mv`) along with the shifted delvto of one device of each kind. The row's figure stays the smaller lobe of the butterfly. The lobe of the held value (q = 1, with the read disturbing qb) is printed beside it as `read_snm_held_mv` and `halfsel_snm_held_mv`. Taking the minimum can never be more permissive than the held lobe. On an unaged nominal cell the two lobes are equal. At dVp = 50 mV the held lobe is the smaller one (509.5 against 516.7 mV at tt, code 7), which is the direction the shift should take.

At dVp = 0 the read_snm and halfsel_snm rows are unchanged: 508.88 and 346.23 mV at tt nominal, and 423.8164 and 263.2429 mV (mean minus three sigma of 4 samples) before and after the change.

The aged cell loses almost no read SNM, and in most entries it gains some. At tt, code 7, nominal, dVp = 50 mV, scratch copies of the deck (not kept) split the effect:

| shifts applied | read SNM (mV) |
|---|---|
| none | 508.88 |
| pull-up and selector only | 501.78 |
| pass gates and pull-downs only (dVp / 4) | 516.49 |
| all, as the convention gives | 509.51 |

The pull-up's shift costs about 7 mV, as expected. The quarter shift on the NMOS weakens the pass gate more than the pull-down matters, and that gains about as much back. Note that with the word line on and bl at VDD the pass gate on the q side also helps the aged pull-up hold q. The aged read SNM therefore rests on the dVp / 4 assumption. Without it the cell loses about 0.14 mV of SNM per mV of dVp at this code.

## The aged read SNM row

The row read_snm_aged in signoff/intwordlinesram.toml holds the read SNM at the read code at sf with dVp = 50 mV to the read SNM limit, 50 mV, as mean minus three sigma of 50 samples. It runs as its own bench, snm_aged, on the same deck, so it does not rerun the snm bench's rows. Run on 2026-12-25, working tree of branch h-snmage, schematic:

    signoff sim signoff/intwordlinesram.toml snm_aged --corner sf --samples 50 -j 1 --out /tmp/runs/snmage-snm_aged-sf

| figure | read SNM (mV) | half-selected SNM (mV) |
|---|---|---|
| mean | 361.12 | 232.16 |
| sigma | 28.31 | 20.75 |
| mean - 3 sigma (the row) | 276.19 | 169.91 |
| mean - 4.5 sigma | 233.73 | 138.79 |
| mean - 4.5 sigma, sigma at its 90% upper bound | 214.16 | 124.44 |

The row is met. The run took 55.5 s of CPU (user plus system of the whole command). The 4.5-sigma figures come from `python3 scripts/aging_table.py --row read_snm_mv /tmp/runs/snmage-snm_aged-sf/spec/snm_aged` and are a Gaussian extrapolation.

## The aging table

`make aging` runs the table outside CI: the `snm_codes` bench of benches/design.toml (benches/snm_codes.sp) and the write_margin bench of the project's configuration with `back_sweep=1`, each at dVp = 0, 25, 50, 75 and 100 mV and 50 mismatch samples, at every corner, and a nominal run of `snm_codes` for VDD_WL. `make aging-table` then writes doc/notes/aging_table.md with scripts/aging_table.py. The SNM deck sweeps all eight codes inside one run with alterparam, both selectors at the same code. With the bitlines at the precharge level, the read row and the half-selected row are the same circuit, each with its own cell. So at every code the read column is the read SNM, which the read code must hold, and the half-selected column is the half-selected SNM, which the write code must hold. Every figure is mean minus 4.5 sigma with sigma at its one-sided 90% upper bound, as for the write-safe floor.

The write-margin deck writes over the stored 1 and writes the 1 back at every code when `back_sweep=1` is set. The write margin of a code is the lower of the two directions, each taken at 4.5 sigma on its own samples, as the floor bench does. The per-sample worse of the two has a narrower spread than either direction, so its 4.5-sigma figure would be optimistic. A run that prints no figure for either direction at a code fails the table.

The budget of a read code is the smallest step at which its read SNM falls under 50 mV. The budget of a write code is the smallest step at which its half-selected SNM falls under 50 mV or its write margin under 10% of VDD. The write-safe floor at a step is the highest write code that keeps 10% of VDD, with every code below it.

The two SNM columns of a code come from different cells of the same samples. Their means agree within 4 mV, but their 50-sample sigmas differ (28 against 19 mV at tt, code 0), so the two columns also show how far a 50-sample sigma moves.

## SNM and VDD_WL results

Runs of 2026-12-25 on the working tree of branch h-snmage, schematic: `make aging-snm` (tt) and `make aging-snm AGING_CORNERS="sf fs ss ff"` (sf and fs, stopped before ss), both at -j 3, then `make aging-snm AGING_CORNERS="ss ff" AGING_JOBS=2` (ss and ff). Read SNM in mV at the read code 7 and half-selected SNM at the write code 0, mean minus 4.5 bounded sigma:

| corner | read SNM, 0 mV | read SNM, 50 mV | read SNM, 100 mV | half-selected SNM, 0 mV | half-selected SNM, 50 mV | half-selected SNM, 100 mV |
|---|---|---|---|---|---|---|
| tt | 334.4 | 339.6 | 342.6 | 216.8 | 221.1 | 224.4 |
| ss | 320.6 | 318.1 | 313.6 | 200.5 | 200.0 | 195.4 |
| ff | 294.2 | 301.6 | 307.5 | 173.9 | 180.6 | 186.8 |
| sf | 211.5 | 214.2 | 214.6 | 119.7 | 124.4 | 127.3 |
| fs | 370.4 | 371.9 | 371.1 | 252.1 | 252.3 | 249.9 |

Every code keeps both SNM limits up to dVp = 100 mV at every corner, so the SNM budget of every code is more than 100 mV. The lowest figure of the whole sweep is a read SNM of 81.9 mV (sf, code 0, where the word line is at VDD). At tt, ff and sf the figures rise by 3 to 17 mV over the sweep, for the reason given above. At fs they stay within 3 mV. At ss they fall by 5 to 7 mV at every code.

VDD_WL barely moves, because the divider's ratio is set by resistor units and P1 and P2 are a small part of the top branch. Drift from dVp = 0 at 50 mV, nominal, selector settled:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt (mV) | 0.0 | -0.1 | -0.2 | -0.3 | -0.4 | -0.5 | -0.6 | -0.7 |
| ss (mV) | 0.0 | -0.2 | -0.4 | -0.6 | -0.7 | -0.9 | -1.0 | -1.2 |
| ff (mV) | 0.0 | -0.1 | -0.2 | -0.2 | -0.3 | -0.4 | -0.4 | -0.5 |
| sf (mV) | 0.0 | -0.1 | -0.2 | -0.3 | -0.4 | -0.5 | -0.6 | -0.7 |
| fs (mV) | 0.0 | -0.1 | -0.3 | -0.4 | -0.5 | -0.6 | -0.7 | -0.7 |

At 100 mV the drift at code 7 is -1.4 mV at tt and sf, -1.6 mV at fs, -2.6 mV at ss and -1.0 mV at ff. Code 0 has no leg on and sits at VDD.

Each corner's SNM part took about 13 minutes of wall time at -j 3 and about 12 at -j 2 (its CPU was not recorded).

## Write-margin results

The write-margin part was run on 2026-12-25 on the working tree of branch h-agetable, schematic, one corner at a time in the order fs, tt, ss, sf, ff:

    make aging-write AGING_CORNERS=fs AGING_JOBS=4

and the same with tt, ss, sf and ff. Each corner ran 250 decks of 16 transients. CPU time (user plus system of the whole command):

| corner | fs | tt | ss | sf | ff |
|---|---|---|---|---|---|
| CPU seconds | 1259 | 1300 | 1264 | 1516 | 1585 |
| wall time at -j 4 (s) | 333 | 330 | 321 | 384 | 402 |

The table was then written with `make aging-table` on the same tree. Write-safe floor per corner and step:

| corner | 0 mV | 25 mV | 50 mV | 75 mV | 100 mV |
|---|---|---|---|---|---|
| tt | 5 | 5 | 5 | 5 | 4 |
| ss | 4 | 4 | 4 | 4 | 4 |
| ff | 5 | 4 | 4 | 4 | 4 |
| sf | 6 | 6 | 5 | 5 | 5 |
| fs | 3 | 3 | 2 | 2 | 2 |

The budget of a write code is set by the write margin alone, since the half-selected SNM never falls under its limit. A write code at or under the floor at 100 mV keeps its budget beyond 100 mV. The codes that lose the guard inside the sweep are these:

| corner | code | budget (mV) | write margin at 0 mV (% of VDD) | at the budget (% of VDD) |
|---|---|---|---|---|
| tt | 5 | 100 | 11.13 | 9.74 |
| ff | 5 | 25 | 10.09 | 9.73 |
| sf | 6 | 50 | 10.68 | 9.80 |
| fs | 3 | 50 | 10.52 | 9.90 |

Every code above a corner's floor at 0 mV misses the guard at time zero, code 5 at ss by 0.02% (9.98%). The default pair (read code 7, write code 0) keeps every limit up to 100 mV at every corner. At 100 mV its write margin is 20.07% of VDD at fs and at least 25.52% elsewhere, its read SNM at least 214.6 mV (sf) and its half-selected SNM at least 127.3 mV (sf).

"back" is the lower direction at every corner, code and step. The lower direction loses 1.0 to 1.7% of VDD at 4.5 sigma between 0 and 100 mV, under half a code's step of about 3.6%. At 50 mV the floors, and the figures at the unaged floor codes, are those of the floor bench in "Write margin and the write-safe floor" (section "Floors at 0 and 50 mV") to the last digit, because both take the same seeds.

At dVp = 0 the two directions are mirror images, and on a cell without mismatch they agree exactly. Under mismatch their means agree within 0.22% of VDD, but the 50-sample sigma of "back" is 11 to 20% larger than that of "over" at every corner and code, so "back" is 1.05 to 1.95% of VDD lower at 4.5 sigma. At ss this takes code 5 from 11.57% to 9.98%, so the table's floor at 0 mV is 4 at ss, one code under the unaged floor of the floor bench and of the model's parameters, which take "over" alone.

The five corners share their seeds, so this is one draw of samples. A second draw at ss, same tree, 259 CPU seconds:

    signoff sim signoff/intwordlinesram.toml write_margin --corner ss --samples 50 --at dvp=0 --at back_sweep=1 --seed 2 -j 2 --out /tmp/runs/agetable-wm-ss-seed2

again gave "back" the larger sigma, by 29 to 34% at every code, but this time a mean 0.72 to 0.76% higher. Code 5 kept 11.07% in the lower direction and the floor at 0 mV was 5. The cell and the deck are symmetric, so both directions should have one distribution at dVp = 0, and we have not found why "back" spreads more in both draws. Until that is known, the floor of 4 at ss at 0 mV rests on one draw, and the floor bench's unaged floors still take "over" alone.

Every corner and step of the table was run.

## In the field

The reference paper (Alorda, Carmona and Bota, "Word-Line Power Supply Selector for Stability Improvement of Embedded SRAMs in High Reliability Applications", abstract) proposes adjusting the word-line voltage during the life of the part for operation and aging. We take that as the field procedure: rerun the tester's code sweep in the field and move to the code it gives. A user who has an aging figure for the process can instead read the end-of-life code from the budget in the table.
