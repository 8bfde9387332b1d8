Design review
=============

The plan was reviewed by reading and arithmetic before any circuit existed. The first table
holds the findings of that review, the second the cases of a later reading of the plan
against the ports and the power-down sequence, and the third those of a reading of the
later parts of the plan. Each row names the bench or run that now
covers the case.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The skew corners stressed the wrong devices. In this kit sf has the fast NMOS and the
       slow PMOS, so a read on a fast-NMOS cell when hot and a write on a slow-NMOS cell when
       cold were never simulated.
     - high
     - sf runs at 125 C and fs at -40 C, both at 1.62 V.
     - snm and pattern benches at sf and fs
   * - 2
     - A divider of bare transistors does not hold its ratio. With the PMOS threshold near
       1.1 V at ss and -40 C, the lowest level swings from about 25% to about 85% of VDD over
       the corners.
     - high
     - Every branch is a switch in series with a res_high_po resistor, and the resistors set
       the ratio.
     - selector bench at all five corners
   * - 3
     - VDD_WL droops when the word line takes its charge and had not recovered at the peak.
       Releasing wl_en with the word line high let VDD_WL float and share charge with the
       leg foot.
     - high
     - wl_en falls only after the word line has fallen. The divider's output resistance is
       set by its resistors. The lowest level is centred on its value at the word-line peak.
     - selector bench, run in the macro's own edge sequence from VDD_WL at 0 V
   * - 4
     - Half-selected cells see the write code, and precharge returning on the edge that
       ends the word line fought the selected row.
     - high
     - The write word line ends at 5.0 ns like a read, precharge returns at 7.5 ns, and the
       write code is bounded from above by the half-selected SNM.
     - snm bench (half-selected SNM at the write code), pattern bench
   * - 5
     - No row saw the bitline split at sae, so a 15 mV split would have passed every read row.
       The worst case is the first read after VDD_WL leaked to 0 V.
     - high
     - The timed read follows a power-down, so it starts from VDD_WL at 0 V, and the read
       bench prints the worst split at sae. Eight mismatch samples hold read access at ss.
     - read bench (split_min_mv), read_access_mismatch
   * - 6
     - Controller clock power was over budget with every flop on the free 200 MHz clock.
     - high
     - Only the cs and pd sampling flops run on the free clock. The rest are clock-gated
       to the access cycles.
     - power bench, which prints the controller's share
   * - 7
     - Each access swings one bitline of all 16 columns fully, more than the bitline line of
       the power budget.
     - medium
     - The bitline line is 80 uW and the margin 70 uW.
     - power bench
   * - 8
     - The march takes 22 to 33 minutes of CPU, at or over a 30 minute allowance.
     - medium
     - The march bench is allowed 60 minutes, benches save only the nodes they measure, and
       the CPU time of each bench is recorded in the README.
     - CI log, README
   * - 9
     - The wake figure could be timed on a dout bit that already held its value, or on a
       latch left mid-rail, so it could pass with no read at all.
     - medium
     - The bench reads the complement word before power-down and times the last of the
       eight bits to turn over. A bit that does not turn over fails the run.
     - wake bench, measure tests
   * - 10
     - At ff, 1.98 V and 125 C the controller's cells leak about as much as the array, so
       the 2 uA retention stretch needs the controller's idle logic gated too.
     - medium (stretch)
     - The finding was wrong. Measured on the first cut, the controller drew 0.16 uA of
       the 8.66 uA. The rest leaked through standard-Vt PMOS left off across the full
       supply: the selector's P2 (4.07 uA), the output latches (3.45 uA), the write
       drivers' data inverters (0.59 uA) and the decoder header (0.34 uA). All of them
       are now high-Vt, and the stretch row is met.
     - retention bench at ff (row retention_fast); leakage bench in benches/design.toml,
       outside CI, for the breakdown by block

Ports and power-down review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No row limits the write code under cell mismatch. A write code that just flips a
       nominal cell at fs can leave weaker cells unwritten, and a half-selected SNM of
       10 mV at sf would pass because it was only printed.
     - high
     - The half-selected SNM at the write code gets a row of its own at every corner, mean
       minus three sigma over cell mismatch, at the read SNM's limit. A write-margin bench
       under mismatch and the model's write-safe floor derived from it come with the model.
     - row halfsel_snm (snm bench); row write_margin (write-margin bench, 50 samples at
       every corner)
   * - 2
     - The user could not tell when the clock may stop for power-down, because ready is
       also low during an access. A clock stopped too early freezes the controller with a
       word line up.
     - high
     - The clock must run for three rising edges after pd rises. The worst point is pd
       rising together with an access request, and the wake, read and retention benches
       enter power-down exactly there.
     - wake, read and retention benches
   * - 3
     - A write requested at the same edge as pd could be dropped, since no access was in
       progress at that edge.
     - high
     - An access sampled with ready high always completes, and power-down follows it.
     - retention bench (the last write carries pd and is read back after wake), row
       retention_write; the controller's logic bench (verif/logic_tb.sv, row logic_bench)
       writes with pd and reads the word back after wake

Second review: power-down leakage, the drawn core, the model and the flow
---------------------------------------------------------------------------

After the first cut was simulated, the new parts of the plan were read again against the
built netlists, with the same method.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The model's locked row cannot fail a wrong model, because sae fires on a clock edge
       and fixes most of the read access.
     - high
     - The model bench also prints its error on the bitline split at sae, the word
       line's 90% time and VDD_WL at the peak, each held within 10% by a project row, and
       its block runs include the controller's clock-to-wle and clock-to-sae delays. Two
       rows hold the model's own split at sae (at least 150 mV) and word-line time (before
       the edge that fires sae).
     - rows model_split, model_wordline, model_vddwl, split_at_sense and
       wordline_before_sense at every corner in the README's CI run; the planted fault pass_gate_long,
       which moves the model's word-line time past the sae edge at ss
   * - 12
     - The write-safe floor could not reach the model, and a flag below a floor code never
       flags code 7, the weakest write.
     - medium
     - The floor is defined on VDD_WL. The write margin is the bitline trip voltage with the
       word line at VDD_WL of the code, the guard is 10% of VDD, and a write code above the
       highest code whose margin holds the guard is flagged. The write-margin bench holds
       the guard at the write code under mismatch and prints every code's margin.
     - row write_margin at every corner (50 samples each, all eight codes in each sample);
       floors per corner in doc/notes/write_margin.md; the floor bench's floors per corner
       (write_floor_nominal, write_floor_4p5sigma) and the logic bench's check of
       write_unsafe at every code
   * - 13
     - Resistor units drawn in series are not the schematic's single resistor, because every
       res_high_po device adds 0.247 um of length and a head resistance, and LVS does not
       compare resistor bodies.
     - medium
     - Every resistor is one unit of 0.35 by 5.5 um. cells/wl_selector.spice is typed out
       unit by unit by cells/gen_wl_selector.py, code 7 was re-centred on it (75.05% at tt),
       and the selector bench compares the extracted core with its schematic in one deck.
       Signoff's LVS was also seen to sum the lengths of units in series, so a unit left out
       of a leg fails it.
     - row vddwl_schematic_match and the drc and lvs checks in the wl_core configuration;
       the planted layout fault layout_unit_missing
   * - 14
     - The new benches, the wl_core checks, the flow and the faults add 60 to 90 CPU
       minutes, which reaches the 120 minute limit on a 2-core machine.
     - medium
     - The write codes are swept inside each mismatch sample, the write-margin and offset
       samples take a few seconds each, and the README's CPU table lists every bench.
     - README CPU table, from the CI run
   * - 15
     - The flow's platform ships only the typical Liberty and no derate, so slow and fast
       corners stop at the first Liberty load.
     - medium
     - flow/controller.mk sets CORNERS = slow fast with SLOW_LIB_FILES and FAST_LIB_FILES
       from the kit's hd libraries, flow/controller.sdc sets the 5% derate, and flow/run.sh
       times the routed block at the four candidate libraries and prints the worst slack.
     - rows flow_violations, flow_setup_slack and flow_hold_slack in the README's CI run


Third review: the timing behind the codes and the CI budget
-----------------------------------------------------------

With the specification met, the landed macro and the plan's later sections were read once
more, by reading and arithmetic. The cases below are the ones that this round of work covers.
Cases 21, 23 and 25 came with the aging rows and the drawn array, in a later round of work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - No transient write ran at any code but 0, and at ss a reduced code leaves about 1.5 ns
       of driven bitline, not the 2.5 ns that the write guard assumes.
     - high
     - benches/timed_write.sp writes 1 and 0 at each corner's floor code on a reduced deck
       (routed controller, decoder, extracted wl_core, one bit of column periphery, two full
       columns), clock 55% high, cells under fixed-seed mismatch. The time from the cell's
       flip to its word line's fall is held at 0.05 ns or more, the settle time measured by
       cutting the word line short.
     - rows timed_write_ss, timed_write_fs, timed_write_errors_ss and timed_write_errors_fs
       (4 samples each); the planted fault write_select_swapped
   * - 17
     - The transistor read's split at sae was printed but judged by no row, so a slow
       bitline passed every read row.
     - medium
     - A project row holds read.split_min_mv at 150 mV or more.
     - rows read_split (every corner) and read_split_mismatch (8 samples at ss)
   * - 18
     - The clock's duty cycle was unstated, and the half-period paths had 0.09 ns of slack
       at 50%, so either end of a 45 to 55% range failed timing.
     - high
     - The datasheet states 45 to 55% high. The flow repairs with 0.25 ns of extra
       uncertainty between opposite edges and times both waveforms. The controller's RTL
       was changed where the repair could not close a path (doc/notes/controller.md).
       Every macro bench, the model bench and the timed write run at 55% high, from one
       clock include.
     - flow_setup_slack and flow_hold_slack, worst over both duty ends; the read and
       timed-write rows
   * - 19
     - The model's write_unsafe flag used the nominal floor, one code above the mismatch
       floor.
     - medium
     - The model bench runs 50 fixed-seed mismatch samples of the write margin itself and
       sets the flag at the 4.5-sigma floor.
     - model bench (write_floor_4p5sigma at every corner); logic bench checks the flag
       against all five corner parameter files
   * - 20
     - Floors at three sigma of 50 samples leave about 29% of dies with a cell beyond them,
       and fs code 4 keeps only about 9.6% at 4.5 sigma.
     - medium
     - Floors are stated at 4.5 sigma, a Gaussian extrapolation from the mean and sigma of
       50 samples: code 6 at tt and sf, 5 at ss and ff, 3 at fs.
     - write_margin bench (measure.write_margin.floor_at_sigma); datasheet floor table
   * - 21
     - The aging bench as planned measured the write direction that aging helps, so the aged
       floor would have risen with the shift.
     - high
     - The write-margin bench takes a threshold shift (dvp) on the cell and the selector and
       ramps both directions: writing 0 over the stored 1, and writing the 1 back after the
       cell has flipped, with the pull-up that held 1 aged in both. The aged figure is the
       worse of the two, and the floor bench takes its aged floor from it, so the floor can
       only move down. The unaged floor takes both directions too, because under mismatch
       they rest on different devices, which moved ss from code 5 to 4. The SNM benches
       take the same shift. With the pass gates and
       pull-downs shifted by a quarter of dVp, the aged read SNM rose slightly instead of
       falling as the plan expected (doc/notes/aging.md).
     - rows read_snm_aged (sf) and write_margin_aged (fs, floor code) at dVp = 50 mV; the
       floor bench's aged floor and the logic bench's flag at 0 and 50 mV; `make aging`
       outside CI
   * - 22
     - The simulated controller was not the routed one, which has hold and placement
       buffers, a clock tree and taps.
     - high
     - build/controller.spice is converted from the flow's final netlist, with each net's
       wiring capacitance from its SPEF, and is the controller of every macro bench, the
       model bench, the timed write and the fault builds. The clock tree now reaches only
       flops that settle before wle rises, so the read did not move by its insertion delay.
     - every macro bench in the CI run; the assembled macro's LVS is later work
   * - 23
     - The word-line pins missed the mirrored rows, and a metal 3 strap over wl_core would
       short VDD_WL.
     - medium
     - layout/array.tcl gives the array a 1 um word-line column on its left edge, where a
       via and a met2 jog of 0.9 um bring each mirrored row's word line to a pin 1.89 to
       2.21 um above its row's base, the height of wl_core's wl pins. The cell and the array
       use no metal 3.
     - DRC and LVS of the array in the bitcell configuration. The abutment with wl_core is
       by coordinates only until the assembled macro's LVS, which is later work.
   * - 24
     - The macro benches took about 350 minutes of run time in a CI run, and each drawn
       tile will add more.
     - high
     - The timed read starts from a preset state (18 ns instead of 115 ns), and the time
       step is capped at 1 ns in the function and power benches, 250 ps in the wake bench
       and 10 ns with Gear integration in the retention bench, and the function and wake
       benches take a truncation-error tolerance of 20. A tolerance of 2% on every printed
       figure, exact on error counts, was held against the old decks at tt and ss
       (doc/notes/benches.md).
     - README CPU table, from the CI run pinned to two cores. That run took 144 minutes, so
       the 2-core budget was still missed. Case 31 below closes it.
   * - 25
     - The array's estimated wire loads disagreed with the area estimate, about 6 fF on
       each word line, on which the word line's 0.48 ns margin at ss rested.
     - low
     - The drawn cell's extraction replaces every estimate of the array. The word line's
       wiring is 15.4 fF a row in the array's extraction (0.96 fF a cell against the
       estimated 0.4 fF) and a bitline's 8.9 to 10.0 fF a column (0.56 to 0.62 fF a cell
       against 0.64 fF). The selector bench, the model's word-line deck and the reduced
       write decks take these figures in place of theirs. The model's word line at 90% now
       leads the edge that fires sae by 0.10 ns at ss, against 0.26 ns on the estimate.
     - every macro bench on the extracted cells in the CI run (row wordline_before_sense);
       the README's results table

Fourth review: the routed controller, the floors and the timed write
--------------------------------------------------------------------

After the routed controller, the split row, the timed write and the 4.5-sigma floors landed, the
controller's conversion, the flow's logs and reports, the read and timed-write benches and the
floor code were read once more, with one timed write and one static timing run of the routed
block. Every case below is covered by the CI run named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The controller's input ports were buffered by delay cells. The flow's port buffering
       put 23 clkdlybuf4s15_1 on the inputs, about 0.28 ns on cs at ss, and hold repair put
       a delay cell on asleep for a removal check from asleep to the gated flops' resets that
       cannot occur. The notes blamed the clock tree for the delay cells.
     - medium
     - The inputs get no port buffers, and the removal check is declared false for hold in
       the SDC with its reason (asleep changes only at an edge where the load gate passes no
       edge). The controller and retention notes were corrected.
     - Flow slack rows and the retention rows, with the controller's share in the project row
       controller_retention, from the CI run of 279e018 pinned to two cores
   * - 27
     - The gated clock's tree was three clkbuf_8 and a dummy load for 17 flops, 0.83 ns at
       ss, and four flops had moved to the free clock to escape it. The controller drew
       192.5 uW against its 150 uW line.
     - medium
     - No tree is built (flow/no_tree.tcl). Every flop but first_cycle loads through one of
       five kit clock gates that drive their flops directly, write_access and half_q through
       one of their own, and sae, wle and wde were made faster where the phase gate's
       latency took their margin. After three recorded attempts and a timing fix the
       controller drew 159.9 uW, so the row controller_power is listed as pending with its
       figure. The measured retention share was mostly the averaging window's fault (it held
       the wake's pd edge). With the window fixed the controller leaks 1.76 nA at tt.
     - Project rows controller_power (pending) and controller_retention, flow slack rows at
       45 and 55% high, from the CI run of 279e018 pinned to two cores
   * - 28
     - The 4.5-sigma floor at tt stood within the sampling error of 50 samples.
     - medium
     - Every floor takes sigma at its one-sided 90% upper confidence bound (1.1536 times the
       sample sigma at 50 samples), in the write-margin table, the floor bench and flag, the
       datasheet and the code sweep. The floor at tt moved from 6 to 5, and the floors at ss
       and fs, where the timed write runs, did not move.
     - Row default_write_code and the logic bench's flag check at each corner's floor, from
       the CI run of 279e018 pinned to two cores
   * - 29
     - The timed write's pins were typed by hand and changed at the falling edge, 2.25 ns
       before the sampling edge at 55% high. Case 18's fix said every bench took one clock
       include, which the timed write did not.
     - low
     - The pins come from the stimulus generator, half a period before the sampling edge.
     - Timed-write rows, from the CI run of 279e018 pinned to two cores
   * - 30
     - The timed write's margin ran to the word line's fall, but wde falls about 0.6 ns
       earlier at ss, and the settle deck behind the 0.05 ns limit cut both at once.
     - low
     - The margin ends at the earlier of wde's fall and the word line's. The settle deck
       cuts wde first and the word line the controller's delay later. Its sweep found every
       cell that crossed by the end of drive kept its value, with flips up to 0.27 ns after
       it, so the limit stays at 0.05 ns.
     - Timed-write rows, from the CI run of 279e018 pinned to two cores
   * - 31
     - CI took 144 minutes pinned to two cores, over the 120-minute limit of a 2-core
       machine, and every tile still to draw adds to it. Each macro run spent about half its
       time in the operating point, and the planted fault on the model's word line reran
       the whole model bench, write-margin samples included, at five corners.
     - high
     - The whole-macro decks and the timed write take ``.option klu noopiter`` (KLU, with
       the operating point sent straight to gmin stepping); the block decks keep the
       default solver, because noopiter tripled the SNM sweeps. The write-margin samples,
       the SNM per code and the floor moved from the model bench to a floor bench, so the
       fault reruns only the read's block runs. Every figure that CI prints stayed within
       the 2% tolerance of doc/notes/benches.md.
     - README CPU table, from the CI run of f616318 pinned to two cores: 77.1 minutes, and
       61.4 minutes in the CI run of 279e018

Cases met while drawing the column slice and the decoder
--------------------------------------------------------

The plan's fifth review round (cases 32 to 38) concerns the faults on drawn blocks, the
assembled macro and the fast read, and is taken up with that work. The cases below came up
while the column slice and the decoder were drawn and their extractions were put into the
macro. Each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The predecoded lines were estimated at 8 fF. Drawn, pa0 to pa3 run from predecoder A
       at the foot of the decoder up to the row gates beside wl_core's drivers and carry 26
       to 34 fF of wiring. At ss the model's block run took 0.41 ns from wle to dec_n
       against 0.25 ns on the estimated decoder, wle itself came 0.05 ns later, and the
       model's word line reached 90% 0.09 ns after the edge that fires sae, where it had
       been 0.10 ns ahead.
     - high
     - The predecoder's output pull-ups went from 3 to 6 um (two fingers of 3 um), which
       took the decode bench at ss from 0.362 to 0.289 ns and the lead to -0.025 ns. Larger
       row gates or NAND3 stacks moved the word line by under 0.01 ns in a what-if on the
       extraction, because its last 10% waits on VDD_WL's recovery, so the row
       wordline_before_sense is listed as missed at ss until the word-line supply is
       changed.
     - decoder_function and decode.delay_ns in the decoder's configuration; the model
       bench's wordline_before_sense row (pending at ss), CI run of d8650b9
   * - 40
     - sae's metal 2 run down the sense amplifier lay beside sbl alone and coupled 0.65 fF
       into it, which gave the drawn slice -44 mV of offset without mismatch. The
       sense_offset row holds only the schematic sense amplifier, whose window already
       reaches 49.7 mV at ff, so this offset was seen by no row.
     - medium
     - sae runs between the two sense lines. The drawn slice's own offset is 3.2, 7.6,
       -3.3, 0.6 and 5.3 mV at tt, ss, ff, sf and fs, and a project row holds it within
       25 mV, the room that the schematic's window leaves under 75 mV.
     - Row slice_offset in the column slice's configuration, CI run of d8650b9
   * - 41
     - The drawn slice is slower from sae to dout and splits less. In the timed read at ss,
       sae to the last dout bit went from 0.73 to 1.02 ns and the smallest split at sae from
       526 to 456 mV, so read access at ss went from 6.73 to 7.08 ns. The model's sense
       block run keeps the schematic sense amplifier and does not see it.
     - low
     - None needed for the rows: read access keeps 4.9 ns to its limit and 0.9 ns to the
       stretch at ss, and the split keeps three times the 150 mV window. The model's read
       access error at ss grew from -1.3% to about -5%, inside its 15%.
     - Read access and split rows and model_agreement, CI run of d8650b9
   * - 42
     - The timed write's reduced deck keeps bit 0 of the column as schematic leaf cells with
       the column's old wire estimates, so its rows do not see the drawn slice. The planted
       fault write_select_swapped patches the schematic mux and is caught by that deck.
     - low
     - Not fixed yet. The deck moves to the drawn slice together with a version of the
       fault drawn in both the slice's layout and its schematic.
     - Timed-write rows, on the schematic column bit, CI run of d8650b9
   * - 43
     - Kit cells lacked junctions and inner wiring. On their layouts the macro drew 447 uW
       at tt.
     - high
     - Benches take kit cells from their layouts. A precharge latch and binary leg code give
       388.5 uW.
     - active_power, CI run of c6e1b8d
