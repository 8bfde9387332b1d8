# Crossings of the specification's ranges

The locked corners pair slow devices with cold and low supply, and fast devices with hot and high supply. The ranges allow other combinations, so each block's shortest bench was run once more, outside CI, at five crossings. They are defined in benches/design.toml, which includes the macro's configuration, so every figure here comes from the same decks, cells and posts as in CI. wl_core is the extracted layout in the selector, read and pattern benches. Everything else is a schematic with estimated wire loads.

| name | process | supply | temperature | poly resistors and wire capacitance |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 125 C | high |
| ff_low_hot | ff | 1.62 V | 125 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_low_rc | ss | 1.62 V | -40 C | low |
| ff_high_rc | ff | 1.98 V | 125 C | high |

The runs were made on 2026-12-24 with `signoff sim benches/design.toml BENCH --corner ...`, a few benches at a time: the write-margin bench after the fix described below, and the offset bench after its bracket was widened. `make crossings` runs all of them again with the two commands below. The read bench takes its supply from its rows, so it ran at 1.62 V at every crossing.

    signoff sim benches/design.toml selector snm write_margin offset \
      --corner ss_hot,ff_low_hot,ff_cold,ss_low_rc,ff_high_rc -j 4 --out build/crossings/blocks
    signoff sim benches/design.toml read pattern --samples 0 \
      --corner ss_hot,ff_low_hot,ff_cold,ss_low_rc,ff_high_rc -j 4 --out build/crossings/macro

## Results

Rows with samples give mean minus three sigma (the offset, mean plus and minus three sigma). The macro benches ran without mismatch.

| figure | limit | ss_hot | ff_low_hot | ff_cold | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| VDD_WL at code 7, extracted core (% of VDD) | 68 to 82 | 74.57 | 74.93 | 74.73 | 74.65 | 74.40 |
| smallest VDD_WL step (mV) | at least 1 | 45.8 | 45.8 | 65.8 | 54.6 | 49.0 |
| settled VDD_WL, extracted against schematic (% of VDD) | at most 0.5 | 0.35 | 0.14 | 0.06 | 0.03 | 0.15 |
| read SNM at rcode 7 (mV) | at least 50 | 358 | 332 | 403 | 375 | 359 |
| half-selected SNM at wcode 0 (mV) | at least 50 | 235 | 220 | 253 | 239 | 223 |
| write margin at wcode 0 (% of VDD) | at least 10 | 31.3 | 29.6 | 37.3 | 33.2 | 31.9 |
| write-safe floor (highest code holding 10%) | | 5 | 5 | 7 | 6 | 6 |
| sense offset, mean - 3 sigma and mean + 3 sigma (mV) | within 75 | -45.6, 38.1 | -48.2, 40.2 | -41.0, 34.7 | -39.2, 33.3 | -49.7, 41.5 |
| read access at 1.62 V (ns) | at most 12 | 6.67 | 6.11 | 6.14 | 6.83 | 6.11 |
| smallest bitline split at sae (mV) | | 920 | 1072 | 791 | 663 | 1068 |
| pattern, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 |

Every block kept working and every row held at every crossing, so no case needed a new row. The pattern run at ff_cold took about 21 minutes of CPU, against 5 to 8 at the other crossings, but finished within its 30 minute allowance. The floors at ss_hot and ff_low_hot (code 5) sit between those of the locked corners (6 at tt, ss and ff, 4 at fs), so the floor of code 4 that fs sets still covers the whole range. The smallest split at sae, 663 mV at ss_low_rc, is next to the 655 mV at ss and far above the 150 mV that the offset rows assume.

## Failures met

The first write-margin bench failed every sample at ff_cold: its DC operating point settled on the bit cell's metastable point instead of the stored 1, so the post refused the sweep. Nothing was wrong with the cell. The bench now ramps the bitline in a transient from a state set by .ic, as doc/notes/write_margin.md describes, and the figures above come from that bench.
