# Column periphery notes

The column periphery sits under the array and contains, per bit, two precharge cells, one 2:1 column mux, a write driver, a StrongARM sense amplifier and an output latch. The sense amp sees the bitlines through the PMOS half of the mux (sbl, sblb), and the write driver reaches them through the NMOS half (wbl, wblb). Three problems came up while the first cut was simulated. All three are fixed in the netlists, and the last one puts a rule on the controller.

## Sense amp hysteresis from the output latch

The first output latch was a NAND SR latch whose gates sat directly on s_n and r_n. The gate capacitance of a NAND input depends on whether the stacked transistor below it is on, so the load on each sense amp output followed the bit the latch held. The sense amp then favoured the stored value. At ss, 1.62 V and -40 C with no mismatch, an input split stepped upwards in 5 mV steps flipped the output only at +30 mV.

We now put an inverter on each of s_n and r_n and build the latch from NOR gates behind them. Both inverters are in the same state during reset whatever the latch holds, so the loads match. The same test now flips between 0 and +5 mV going up and between 0 and -5 mV going down. Ports and polarities of output_latch are unchanged.

## Sense amp offset

The input pair alone does not set the offset of this StrongARM. The cross-coupled NMOS carry the full tail current at the start of regeneration, and at minimum size they dominated. Each row below is 30 fixed-seed mismatch samples at ss, 1.62 V and -40 C, with the input split stepped in 5 mV steps through 5 kOhm and 25 fF. The sigma therefore carries about 1.5 mV of quantisation.

| input pair W/L (um) | latch NMOS W/L | latch PMOS W/L | offset sigma | largest offset |
|---|---|---|---|---|
| 2.0/0.3 | 1.0/0.15 | 1.0/0.15 | 19.3 mV | 42.5 mV |
| 4.0/0.5 | 1.0/0.15 | 1.0/0.15 | 16.8 mV | 37.5 mV |
| 4.0/0.5 | 1.0/0.3 | 1.0/0.3 | 12.2 mV | 32.5 mV |
| 4.0/0.5 | 2.0/0.3 | 1.0/0.3 | 6.9 mV | 22.5 mV |
| 4.0/0.5 | 2.0/0.3 | 2.0/0.3 | 6.9 mV | 22.5 mV |

The fourth row is in sense_amp.spice. Six sigma is then about 42 mV against the 150 mV split budgeted at sae. The larger devices cost about 0.2 ns from sae to dout at ss (0.58 ns against 0.35 ns). This sweep ran outside the repository and is not yet a committed bench.

## Sense lines floating above VDD

sbl and sblb have no precharge of their own. They are charged only through the read pass PMOS of the mux. In the first run rsel_n rose at 7.5 ns, on the same edge as sae fell, which left the sense lines floating while the sense amp reset. The reset kick and the gate overlap of the mux PMOS pushed sbl to 2.39 V at tt, until the drain junction of the mux PMOS clamped it.

The fix is in the timing. Both rsel_n0 and rsel_n1 must be low whenever pre_n is low, so the sense lines are precharged with the bitlines. At the start of an access only the half that is not addressed goes high, for reads and writes alike, and both return low with pre_n at 7.5 ns. With this timing the sense lines never rose more than 45 mV above VDD at tt, ss and fs.
