Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked from the
requirements and the plan alone, by hand calculation and with the kit's model files. A second
reading of the plan added cases R2-1 to R2-3, and a fresh reading of the changed plan C-1 to C-6.
Cases C-7 to C-14 come from the drawn core, a one-second burst and the block benches at crossed
corners. Cases C-15 to C-20 come from a fresh reading of the shorter fill and the real-number
model by a reader who had only the specification and the plan. Cases R1-1 to R1-3 come from a
reading of the first cut, and M-1 to M-6 from a reading of the half mode, the programmable notch
and the macro before they were built. Cases C-21 to C-27 come from drawing the clock buffer, the
tap slice and the precharge, and from judging every row on the extracted leaves. Cases L-1 to L-8
come from a reading of the drawn leaves with runs at corners and on data that the project's benches
did not hold, and H-1 to H-5 from a reading of the half mode's plan on the drawn tile before it was
built. The last column names the bench or test that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With the array resonated, each top plate swings from about -0.9 V to +2.1 V at ff_hot.
       Precharge transmission gates on outp and outn would forward-bias their junctions, conduct at
       every peak and put over 2 V across thin oxide.
     - blocker
     - Only cap_cmim and rhigh touch outp and outn. Each output reaches its gate through a 350 kohm
       rhigh (230 kohm at bcs and 85 C) with 0.1 pF of cap_cmim to vss on the gate side.
     - carrier bench at every corner. It prints the extremes of outp and outn and gate_margin_v,
       and its measure fails the run when a gate-side node comes within 0.3 V of a rail
   * - DR-2
     - With the precharge released nothing holds the outputs' common mode, which drifts with
       leakage.
     - serious
     - The sequencer keeps the release. A 1 Mohm rhigh keeper from each gate-side node to mid-rail
       holds the common mode through a burst of any length (case C-7). The wake bench sleeps
       1.3 us before en rises.
     - benches/blocks burst (ff_hot and ss_cold, schematic), which runs without the sign-off's
       100 Gohm node shunts because those alone would move the outputs; wake bench
   * - DR-3
     - With the clocks stopped low, the TSPC node after the precharged one floats to mid-rail at
       85 C and half-opens the next inverters. A 330 kohm divider drawn is only 216 kohm at bcs
       and 85 C.
     - serious
     - An NMOS clamp to vss on that node in every flip-flop, driven by sleep (the inverse of
       clk_en). The divider is 560 kohm drawn, 365 kohm at bcs and 85 C.
     - sleep bench, row sleep_current at ff_hot, after 20 us of sleep entered from a burst
   * - DR-4
     - clk_i = p1 + p3 passes an OR gate and a driver after the buffered phases, so /I moves into
       p2 at ss_cold and the NAND2 makes runts.
     - serious
     - clk_i and clk_q are taken from earlier stages of the phase chains than p0..p3, and the
       streams change a full slot from the typical sampling edge.
     - tone bench, set-up and hold margins of both lines at every corner; rows function and
       function_typ
   * - DR-5
     - Twelve tone runs of 162 ns put CI at about 30 minutes with no margin.
     - serious
     - The tone record ends one tone period (71.1 ns) after settling, and every bench's CPU time is
       recorded.
     - CI log; per-bench times in the README
   * - DR-6
     - If I and Q are computed for one instant, the Q envelope is a slot late and the image rises
       to -38.2 dBc.
     - minor
     - The stimulus computes each stream at the instant its slot is sent.
     - stimulus unit test of the Q offset; row function at every corner
   * - DR-7
     - A tone of amplitude A sits 20 log10(A/sqrt 2) below the full-scale carrier, not 20 log10(A).
     - minor
     - The measures and the datasheet use 20 log10(A/sqrt 2).
     - spectrum unit tests with constant streams and a tone of known A
   * - DR-8
     - Ron at ss_hot is 1.3 to 1.5 times its ss_cold value, which costs about 0.7 dB more than
       the plan's budget.
     - minor
     - The unit drivers were sized at ss_hot for output power (n 1.5 um, p 4 um, about
       0.75 kohm each), and are now three such slices for image rejection (case C-8).
     - carrier bench, row pout at every corner
   * - R2-1
     - Sending I, Q, -I, -Q puts the output at I cos(wc t) + Q sin(wc t), so the plan's stimulus
       lands the tone on bin 63 and the image on bin 65. Swapping the bins in the measure would
       pass every row and ship an inverted spectrum.
     - serious
     - Both NAND matrices swap the Q polarity (rfp = p0 I + p1 /Q + p2 /I + p3 Q), so the output is
       Re{(I + jQ) exp(j wc t)} and the tone stays on bin 65.
     - tone bench, row function; spectrum unit test with the tone on bin 63
   * - R2-2
     - A user who stops every clock together with en leaves the sequencer in a burst, with clk_en
       and tap_en high, the flip-flop clamps off and the outputs not held at mid-rail.
     - serious
     - The datasheet states the rule: clk450 must run for 6 rising edges after en falls (5 in
       simulation and one for the synchroniser's aperture). The sleep bench enters sleep from a
       burst, with en falling 20 ps after an edge, and freezes every clock just after the sixth.
     - sleep bench, row sleep_current
   * - R2-3
     - With en high at reset release, the first burst starts about 16 ns after the precharge turns
       on, with the outputs still near a rail, so the burst runs about 0.66 V off centre.
     - serious
     - After reset the sequencer ignores en for 4096 cycles (9.1 us). At ss_cold the precharge
       brings the outputs from either rail to within 10 mV of mid-rail in 4.5 us (benches/blocks
       settle and settle_high, schematic), so the first burst starts centred.
     - sequencer smoke deck tb/seq_cosim.sp, run by make test (reset release with en high)
   * - R1-1
     - The first cut's image rejection was 37.6 dBc at tt and 32.1 dBc at ss_hot without mismatch,
       and 30.9 dBc in the worst of 30 samples at tt, against 46.9 dBc for the ideal slot model.
     - serious
     - The error was in-band distortion after the tap inputs, removed by the three-slice unit
       drivers and the first stages sized to their tap lines (cases C-8 and C-14). The 30-sample
       run is a make target.
     - tone bench at every corner, rows image and function; `make mismatch` (doc/mismatch.rst)
   * - R1-2
     - With the precharge released the outputs drift 15 mV/ms at ff_hot, which limits a burst to
       about 6 ms.
     - serious
     - A 1 Mohm rhigh keeper from each gate-side node to mid-rail (case C-7).
     - benches/blocks burst, settle and settle_high (schematic)
   * - R1-3
     - The supply row read the 0.7 tone, while the specification states supply power at full
       scale.
     - minor
     - The locked row supply_power reads carrier.pdd_mw.
     - carrier bench, row supply_power
   * - M-1
     - In half mode the multiplexer's crossing aligners fight a parked side in about half the
       slices, about 0.7 mA a slice, which would bring the half mode's supply to 78 to 85 % of
       normal mode.
     - serious
     - Not built yet. A series device driven by half_en will turn the aligners off in half mode,
       sized so that normal mode keeps their strength.
     - half mode (not built yet): its carrier at every corner and tone at tt, and a multiplexer
       block run in half mode with each tap's pulse widths and the vddd current
   * - M-2
     - The model's decode fits every port to one delayed stream, so a half-mode port (an AND or
       NOR of two streams, or parked) or a notch's extra ports stop it.
     - serious
     - Not built yet. The decode will classify each port as parked, one stream, or the AND or NOR
       of two streams, and take the port list from pacore's subcircuit.
     - model bench in half mode and in each notch setting (not built yet), with unit tests of an
       AND, a NOR, a parked port and a garbled record
   * - M-3
     - A notch set chosen by plain attenuation leaves about 18.4 to 19.1 dB of noise reduction
       after the implementation's loss, under the noise row's 20 dB.
     - serious
     - Not built yet. Sets will be chosen by the modulator's noise in both bands, with about
       23 dB ideal for the noise row.
     - model bench, noise rows of each notch setting (not built yet)
   * - M-4
     - A wake run took 22 to 25 CPU minutes and a sleep run 26, so extracted leaves and the modes
       would push CI past its limit.
     - serious
     - The sequencer's bridges no longer cut ngspice's truncation tolerance for the whole circuit,
       clk450 stops four cycles after the sequencer falls asleep, and the largest step grows where
       no clock runs. No record was shortened.
     - CPU time of every bench and the CI time in the README
   * - M-5
     - If half and notch were loaded only in SLEEP, the first burst after a reset release with en
       high would run with their reset values.
     - minor
     - Not built yet. The sequencer will load them in HOLD and SLEEP.
     - sequencer testbench and reset test, with en high at reset release (not built yet)
   * - M-6
     - A folded slice stack puts the two lines of a half-mode pair about 55 um apart in wire length
       at pacore's inputs.
     - minor
     - The stack is not folded. The tap slices stand in pacore's tap order.
     - LVS of the drawn tap slice, the tap lines' loads in cells/jinfirpa.sp, and the tone bench's
       slot margins on the drawn leaves
   * - C-1
     - The clocks may stop with one phase high. Its gating latch is then closed and still enabled,
       so the phase, clk_i or clk_q and nine flip-flop clocks stay high while sleep turns the clamps
       on against driven nodes, 25 to 116 uA a flip-flop at ff_hot. An edge inside the
       synchroniser's aperture also makes five edges after en falls too few.
     - blocker
     - clk_en low clears every enable latch of the clock buffer at once, while the enable still
       runs in order. The rule is six clk450 edges, and the sleep bench freezes every clock with
       ph0 high.
     - sleep bench, row sleep_current, and its figures p0..p3, clk_i and clk_q asleep
   * - C-2
     - The one-bit modulator's noise does not follow (1 - z^-1)^2 between 250 and 450 MHz from the
       carrier, so the taps give about 24.5 dB, not the 27.0 dB budget, and the 26 dB stretch
       fails.
     - minor
     - The budget is the modulator's own, 24.0 dB in a long spectrum. The stretch row stays
       printed and unmet.
     - test_taps_remove_band_noise_of_the_modulator (model); tone bench nr_db
   * - C-3
     - Dividing the load spectrum by the network from outp and outn to the load would leave the
       array's top-plate response in the measured path only, and understate the figure by 3.5 dB.
     - minor
     - None needed. The network that the measure divides by runs from the bottom-plate source
       through the array capacitance to the load, so the whole path is referred back.
     - test_nr_of_a_known_noise_gain
   * - C-4
     - With a 1.1 us time constant at ss_cold, 100 mV of drift takes about 2.5 us to fall to 10 mV,
       not the 0.5 us that the plan states.
     - minor
     - The keepers of case C-7 stop the drift in bursts, so no shortest sleep needs to be stated.
     - benches/blocks settle and burst (ss_cold, schematic)
   * - C-5
     - ngspice takes the print step as the largest step, so a 20 us sleep would take hours.
     - minor
     - Every deck sets its largest step. The sleep run's CPU time is recorded.
     - sign-off run times in the README
   * - C-6
     - en always rose mid-cycle of clk450, so the wake bench never saw the synchroniser's slowest
       case, about 1.1 ns later.
     - minor
     - en changes 20 ps after a clk450 rising edge in the wake and sleep benches.
     - wake bench, row wake; test_wake_phases_start_before_en
   * - C-7
     - With the precharge released, the leakage of the off transmission gates carries the outputs
       359 mV above mid-rail at ff_hot within a few 8 ms time constants, so a long packet ends
       with the gate side 0.30 V from vddd and the swing off centre.
     - serious
     - A 1 Mohm rhigh keeper from each gate-side node to mid-rail. A 1 s burst ends 0.013 mV off
       mid-rail at ff_hot and 0.0002 mV at ss_cold, and the precharge still settles in 4.39 us at
       ss_cold.
     - benches/blocks burst, settle and settle_high (schematic); carrier bench gate_margin_v
   * - C-8
     - The tone at the load carries an image 10 dB (tt) to 15 dB (ss_hot) above that of the tap
       inputs, whose own I/Q error is 70 dBc down at tt. The error is in-band distortion after the
       tap inputs, and it grows with weaker drivers.
     - serious
     - Every unit driver is three slices of n 1.5 um and p 4 um, the second and third under its
       capacitor's Metal5 plate, so the unit keeps its width. Image rejection at ss_hot rose from
       29.9 to 35.95 dBc (tone bench, extracted pacore, with case C-14's first stages).
     - tone bench, rows image and function; benches/blocks iqcheck.py on the chain deck
   * - C-9
     - The drawn tap lines carry 20 to 110 fF, 2.5 to 3.5 times the unit gates that the first
       stages were sized for, and image rejection falls to 26.9 dBc at ss_hot.
     - blocker
     - Each first stage has as many slices as its tap's load needs, one to six (case C-14).
     - tone bench on the extracted pacore, row function at every corner
   * - C-10
     - In the first layout the p and n trunks of each tap ran side by side and switch in antiphase,
       30 to 51 fF apart, which cost 2.2 dB of output power at ss_cold.
     - serious
     - The p trunks and the n trunks are grouped apart, and each row fills p tracks from below
       and n tracks from above.
     - pacore's own bench, row pout_core; carrier bench, row pout
   * - C-11
     - One column of top plates left off the output bus, as after a miscount of the columns,
       removes ten units of one output and still passes DRC.
     - blocker
     - LVS of the drawn pacore against cells/pacore.sp finds the missing top plates.
     - planted fault tests/faults/short_output_bus.patch in signoff/pacore.toml, caught by lvs
   * - C-12
     - At ss_cold and ss_cold_bcs the taps reach their idle level 570 ps after tap_en falls, one
       slot later than the 500 ps that the block check allows, so two more slots of data go out at
       the end of a burst.
     - minor
     - None yet. The sequencer drops tap_en two clk450 cycles before clk_en, so the late idle
       ends long before the clocks stop.
     - benches/blocks upmux with idlecheck.py at the crossed corners (doc/crossed_corners.rst)
   * - C-13
     - At ss_cold_hv the precharge settles from a rail in 4.68 us on the extracted pacore, so the
       9.1 us reset hold is 1.94 times the settling time instead of twice.
     - minor
     - None. The first burst after reset still starts within a millivolt of mid-rail.
     - benches/blocks settle and settle_high at the crossed corners
   * - C-14
     - With three-slice unit drivers, a micron of first-stage width sees 8.6 to 9.9 fF on taps 1,
       2, 8 and 9 and 11.3 to 15.0 fF on taps 3 to 7, so the larger taps switch later, the Hann
       weights cancel less of the noise band, and the noise below one tap falls from 22.1 to
       21.2 dB at tt.
     - serious
     - Taps 3 and 7 have five first-stage slices and taps 4 to 6 six, about 9 to 10 fF a micron
       on every tap line. The noise at ss_hot rose to 21.9 dB.
     - tone bench on the extracted pacore, rows function_typ and function
   * - C-15
     - The one-cycle fill brings the wake-up to 16.1 ns at ss_cold (wake bench, extracted pacore
       and the rest schematic, CI run of 6fe8636): six clk450 cycles from en to tap_en at the
       worst phase of en, then about 2.7 ns to settle, so the goal of 15 ns is not met.
     - serious (goal only; the 30 ns limit keeps 14 ns of margin)
     - The fill was cut from three cycles to one, the most that the delay lines allow. A
       one-flop synchroniser was not taken (doc/wake_up.rst).
     - wake bench at every corner; tb/seq_tb.sv checks clk_en leading tap_en by three cycles and
       en to clk_en within three edges
   * - C-16
     - A model with the design's tap weights written in cannot see a slip in the tap wiring: a
       slice fed from the wrong neighbour, or taps swapped, lowers the circuit's noise reduction
       by up to 12.9 dB while the model still prints the design's figure.
     - serious
     - The model bench decodes each array port's stream delay and inversion from random streams
       in a whole-circuit run, and takes each port's capacitance from the extracted pacore, so
       the model's filter is the one drawn and wired.
     - model bench, rows noise and agreement; planted fault tests/faults/tap3_lines_swapped.patch
   * - C-17
     - The model first held no wake-up time constant.
     - serious
     - The model bench takes the tap enable's latency from the whole-circuit run and prints the
       model's rise to 63 % of the final fundamental beside the transistors'. The model does not
       run the sequencer, whose cycles the logic bench checks.
     - model bench figures rise_model_ns and rise_transistors_ns at every corner
   * - C-18
     - The plan writes rfp = p0·I + p1·Q + p2·/I + p3·/Q, while the model sends I, /Q, /I, Q,
       which is the mirror image about the carrier.
     - minor
     - None needed. The circuit sends I, /Q, /I, Q, as the tone bench's record shows with the
       tone above the carrier, and the model follows the circuit.
     - tests/test_model.py test_model_puts_the_tone_above_the_carrier; tone bench row image
   * - C-19
     - Row agreement alone lets the driver resistance range from 0 to about 565 ohm at tt, so a
       biased fit could go unseen.
     - minor
     - The fit removes the top-plate parasitic before it takes the branch resistance, so the
       model reproduces the extracted admittance at 300 and 900 MHz by construction. The
       precharge sits behind at least 200 kohm and adds no load at 900 MHz.
     - tests/test_model.py fit tests; model bench prints r_branch_ohm, c_array_ff, c_par_ff
   * - C-20
     - The plan's 27.0 dB of noise reduction ignores the matching network, which weights the band.
       Ideal taps give 24.5 dB at the load, so the 26 dB stretch row is out of reach with these
       taps and this network (25.97 dB for the best Hann rounding with an ideal modulator).
     - minor (stretch row)
     - None. The model measures at the load and gives 22.8 dB at tt (model bench, CI run of
       6fe8636). The stretch row is printed as missed.
     - model bench, row noise_stretch
   * - C-21
     - Each gated phase also drives one input of the clk_i or clk_q NAND2, at the stack position
       next to the output for g0 and g1 and next to vss for g2 and g3, so p2 and p3 came out wider:
       a spread of 3.10 ps at ss_cold and 3.14 ps at ss_hot (clock buffer's own bench, schematic).
     - serious
     - Each clock gate's nmos stack is two stacks of 0.7 um in reversed order, so every g node sees
       the same mean position (0.13 ps at ss_cold).
     - signoff/clkbuf.toml, row phase_width_spread at every corner
   * - C-22
     - The first drawn clock buffer ran the gated phases as shielded Metal4 buses across the
       block, 26 fF each, which the NAND2 of 1.2 um could not swing within a slot at ss: clk_i
       stopped and the spread reached 13.8 ps.
     - blocker
     - Short buses cut to one length, run as the pairs g1 g3 and g0 g2, whose phases never switch
       together, with vddd shields beside each pair (0.45 to 0.91 ps, extracted).
     - signoff/clkbuf.toml, row phase_width_spread on the extracted block
   * - C-23
     - On the first drawn tap slice the data lines ran beside their complements and crossed
       between the rows beside the flip-flops, so set-up at ss_cold fell from 112.8 ps to 22.3 ps
       in the slot bench.
     - blocker
     - Tracks chosen by the pins' mean height with no antiphase neighbours, the data lines cross
       over the NAND2 of their own slot, and the qb inverter is twice as wide for its wire.
     - signoff/tapslice.toml, row setup; tone bench set-up margins at every corner
   * - C-24
     - The drawn NAND4 outputs of the tap slice rose slower than they fell, and the two rows took
       different tracks, so the rfp to rfn crossing grew to 66.6 ps at ss_cold and 533.7 ps at
       ss_hot, with runts.
     - blocker
     - The second row takes exactly the first row's tracks for every multiplexer net, and the
       NAND4 pull-ups are 1.17 um on both sides (crossing 1.0 to 7.9 ps, extracted).
     - signoff/tapslice.toml, row crossing at every corner
   * - C-25
     - A 0.03 um Metal2 gap in the first drawn precharge made Magic's extraction report an
       infinite coupling capacitance and loop without a verdict.
     - serious
     - The gap is closed. The sign-off's time-out fails a run that hangs, so a recurrence cannot
       pass unseen.
     - signoff/precharge.toml, extraction and row settle
   * - C-26
     - With the top level's 24 fF of wire on each output, the transistors' fundamental fell
       0.16 dB while the model, which took its top-plate parasitic from pacore alone, stayed, and
       the agreement at tt grew from 0.18 to 0.34 dB.
     - serious
     - The model adds the top level's output wires (cells/jinfirpa.sp) to pacore's extracted
       top-plate parasitic, and refuses unequal wires on the two outputs (0.17 dB at ss_hot).
     - model bench, row agreement; test_output_wires_adds_the_wires_on_each_output
   * - C-27
     - Two phase lines crossed where they leave the clock buffer, as after a slip in the order of
       the output list, still pass DRC.
     - blocker
     - LVS of the drawn clock buffer against cells/clkbuf.sp finds the crossed lines.
     - planted fault tests/faults/clkbuf_phase_lines_crossed.patch in signoff/clkbuf.toml, caught
       by lvs
   * - L-1
     - On the drawn leaves the 0.7 tone lost 3.7 to 4.0 dB from tt to ss_cold and ss_hot against
       1.0 to 1.1 dB for the full-scale carrier, and the transistors' noise below one tap fell to
       17.6 and 17.4 dB, under the specification's 20 dB.
     - serious
     - The multiplexer's stages are sized so that every node settles within a slot at the slow
       corners with its drawn wire (design failure note "Slot timing lost at the slow corners in
       the drawn tap slice"). The tone at ss_cold gave -2.60 dBm, 39.2 dBc and 21.6 dB (tone bench,
       every leaf extracted).
     - jinfirpa.toml, row function_noise (tone.nr_db at least 20 dB at every corner on
       transistors); signoff/tapslice.toml, row pulse_error
   * - L-2
     - The model decoded every port as its stream delayed by whole slots, so its noise row read
       22.5 dB at ss_cold where the transistors gave 17.6 dB.
     - serious
     - The model places each port's edges by class (direction, slot, the runs before) and moves
       them with the clock's measured timing error, and it runs the tone bench's own streams
       (nr_tone_db). On e12941b at ss_hot it still gave 19.72 dB against the transistors' 17.37 dB,
       because it reproduces the timing error's statistics and not its sequence (design failure note
       "Edge classes that missed the slow corners' noise").
     - model bench at every corner, nr_tone_db beside the tone's nr_db in the datasheet;
       tests/test_model_edges.py (known duty error in both signs, garbled edges)
   * - L-3
     - The tile's narrowest-pulse row was a stretch row at half a slot, which a lone pulse that
       loses 45 ps passes.
     - minor
     - A gating row on the largest width error of a lone differential pulse over the tile bench's
       patterns, at most 21 ps, the error on one tap that costs 1 dB of noise reduction in the
       model's edge sweep (make edge-sweep). The tile gives 25.8 and 29.7 ps at ss_cold and ss_hot,
       so the row stands open in signoff/pending with its attempts recorded.
     - signoff/tapslice.toml, row pulse_error at every corner; tests/test_tile.py
   * - L-4
     - clk_i reached the slices through 13.2 fF of top-level wire against clk_q's 4.3 fF, because
       the clock buffer's pins were not in the slices' track order.
     - serious
     - The clock buffer's pins stand straight below the slices' tracks, in their order, and the
       block's own fan makes the four phase lines equal within 0.14 fF and the clocks within
       0.18 fF (design failure note "Clock lines out of the slices' track order"). Read on all
       four data lines at half the supply, the set-up at ss_cold is 85.4 ps for I and 96.4 ps for
       Q, so the goals of 90 ps and of 5 ps between them are not met. The cause is inside the
       tile (design failure note "I and Q lines apart in set-up"), and its fix is not made yet.
     - signoff/clkbuf.toml (LVS, phase_width_spread); tone bench's set-up of I and Q at every
       corner
   * - L-5
     - Sample 28 of the 30-sample table stopped at its operating point.
     - minor
     - The burst benches held clk_en high from time zero with every phase low, which left the
       flip-flops' hold nodes undriven. clk_en now starts low and rises before the first ph2, as a
       burst starts from sleep, with the seeds unchanged (design failure note "Carrier of a
       mismatch sample stopped at its operating point").
     - make mismatch, every sample run; the 8-sample rows in CI
   * - L-6
     - The half mode and the notch were not built, yet the open list did not name them.
     - minor
     - signoff/pending lists half_mode and notch until each is built.
     - CI's printed list of open items
   * - L-7
     - With a tone of amplitude 0.1 the image was 27.6 dBc at tt and 5.5 dBc at ss_hot, because
       edge errors that follow the data differ between I and Q.
     - serious
     - As L-1. The small tone runs at every corner as a make target and its table is recorded in
       the document "Small tone", failures too. It gives 27.8 / 19.1 / 16.9 / 30.1 dBc at tt /
       ss_cold / ss_hot / ff_hot (make small-tone on d886483), held down by the
       coupling between pacore's tap lines and by the record's own modulator noise (design failure
       note "Small-tone image held down by pacore's tap lines"), whose fix is not made yet.
     - make small-tone (goal 30 dBc at tt and 25 dBc at every corner)
   * - L-8
     - Streams changing together on ph0 and ph2 edges are captured wrongly at 1.08 V, and a 0.7 tone
       at 28.1 MHz gives under 30 dBc at ss.
     - minor
     - The datasheet gives the stream timing and names the tones.
     - datasheet
   * - H-1
     - The decode's 8 ns burst gives each delay random data in only 16 to 29 of 44 slots, so an
       AND or NOR rival passes the 90 % rule.
     - blocker
     - The decode reads only the 56 slots of a 24 ns random burst where every candidate delay
       sees random data, and the best candidate must win at least 8 and lose at most 1 of the
       slots where it and a rival differ. Built for normal mode; the half mode's candidates are
       not built yet.
     - tests/test_model.py and tests/test_model_edges.py (decode on its own streams, the rival
       count in both orders); model bench at every corner
   * - H-2
     - On the unfolded stack the partner of slice 1 is 125 um away, which costs about 40 ps of
       set-up at ss_hot.
     - serious
     - Not built yet. The stack will be folded (1 9 2 8 3 7 4 6 5) with pacore's first stages in
       its order, and each partner line driven from its own half_en-gated stage.
     - the tile's half-mode case at every corner (not built yet)
   * - H-3
     - With constant streams a late or misrouted partner gives the same full-scale carrier, and
       the model keyed on a port's own history cannot see a late partner edge.
     - serious
     - Not built yet. The tile's half-mode case, a half-mode tone at tt and at the slow corner with
       the least set-up, and edges keyed on the stream that changed will cover it.
     - half mode (not built yet)
   * - H-4
     - The half mode's gated runs and the model fault's reruns would bring CI to 66 to 74 minutes.
     - serious
     - Not built yet. The half mode's carrier will run inside the model bench, and CI is budgeted
       at 75 minutes with the half mode.
     - CI time and each bench's CPU time in the README
   * - H-5
     - The model's half-mode drop is 6.02 dB by construction, so only the transistors can show
       the drop, and 65 % of 17.3 mW is 11.2 mW.
     - minor
     - Not built yet. The drop will be gated from the model bench's two whole-circuit carriers.
       Normal mode's supply at tt is now 18.8 mW after the multiplexer was sized for the slow
       corners, which the half mode's supply row must take into account.
     - model bench rows in half mode (not built yet)
