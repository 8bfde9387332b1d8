# Whole-macro benches

The macro benches share one stimulus generator, benches/sequences.py. It types out each bench's pin waveforms (a PWL source and 200 ohm a pin, 100 ps edges, inputs changed at the falling edge before the sampling edge) and a JSON file of what the bench expects: each read's clock edge and data, the pd release, and the averaging window. measure/macro.py reads the table that the deck writes with wrdata and that JSON file, and prints the figures. The same sequence therefore drives the circuit and judges it.

Every read is sampled 12 ns after its clock edge, and a dout bit counts as right only beyond 80% or below 20% of VDD. The timed read of the read and wake benches must turn all eight dout bits over, so each of those benches first reads the complement word. The read bench enters power-down before its timed read, so VDD_WL starts from 0 V as it would after a long idle. Power-down is entered at the worst point, with pd raised together with the last access, and the clock runs for exactly three rising edges after pd rises.

## Cells started metastable

Without initial conditions the operating point leaves every bit cell and output latch that is not yet written at its metastable point. A read or write resolves the cells it touches, but the 250 or so untouched cells would sit there through a retention window and draw crowbar current. benches/stim/initial.inc now gives every bit cell and output latch a power-up value. It sets only the low node of each latch, because ngspice's .ic takes no expression of vdd, and the operating point pulls the other node to the rail.

## Runs killed for memory

A whole-macro run with mismatch takes about 2.3 GB, because every MOSFET gets its own model card. Nine such runs at once beside other simulations exhausted the 24 GB of the machine, and the kernel killed one sample. Nothing in the design was at fault. We run the mismatch samples of the read bench with nothing else heavy beside them.
