Drawn leaves
============

Every transistor of the IP now sits in one of four drawn leaves: the clock buffer, the tap slice
(one tile that holds both flip-flops, the complement gates and the multiplexer, nine times), pacore
and the precharge. Each is drawn in Magic Tcl from the kit's device generators (layout/), passes
its own sign-off of kind analog (DRC, LVS, extraction and its own row), and is simulated from its
extraction, capacitance only, in every whole-circuit bench. The top level (cells/jinfirpa.sp)
holds only the instances, the vddd decoupling and the estimated loads of the wires between the
leaves, taken from the drawn sizes and the placement that the datasheet describes.

Whole circuit
-------------

The table compares the whole circuit on schematic leaves with the whole circuit on drawn leaves.
"Schematic leaves" is pacore extracted and the other leaves as schematics with estimated wire
loads, as the datasheet of commit 6f98a33 gives them from the CI run of 6fe8636. "Drawn leaves" is
every leaf extracted, from the CI run on a fresh clone of commit 0b0a19a. Each cell
gives tt / ss_cold / ss_hot / ff_hot, or the range of the 8 mismatch samples at tt. The noise
figures are estimates from the modulator's spectrum, not power spectral densities.

======================================= ================ ============================= =============================
Figure                                  Limit            Schematic leaves              Drawn leaves
======================================= ================ ============================= =============================
Output power, full-scale carrier (dBm)  at least -2      5.53 / 4.52 / 4.46 / 6.21     5.37 / 4.34 / 4.28 / 6.09
Output power, 8 samples at tt (dBm)     at least -2      5.52 to 5.53                  5.36 to 5.37
Supply power, full-scale carrier (mW)   at most 26 (tt)  17.0 / 13.2 / 13.2 / 21.8     17.3 / 13.3 / 13.4 / 22.1
Output power of a 0.7 tone (dBm)                         -0.90 / -2.28 / -2.42 / -0.09 -1.06 / -4.79 / -5.08 / -0.22
Image rejection (dBc)                   at least 30      40.4 / 36.4 / 36.0 / 43.2     42.7 / 31.9 / 33.3 / 44.7
Image rejection, 8 samples at tt (dBc)  at least 30      34.9 to 48.3                  35.3 to 49.0
Noise below one tap, tone (dB)          at least 20 (tt) 22.5 / 21.8 / 21.9 / 23.1     22.4 / 17.6 / 17.4 / 23.1
Noise below one tap, model (dB)         at least 20      22.8 / 22.5 / 22.5 / 23.2     22.7 / 22.5 / 22.5 / 23.1
Model minus transistors (dB)            -0.5 to 0.5      0.18 / 0.17 / 0.17 / 0.15     0.17 / 0.16 / 0.17 / 0.13
Wake-up (ns)                            at most 30       15.8 / 16.1 / 16.1 / 15.6     15.90 / 16.25 / 16.11 / 15.69
Rise after tap enable, transistors (ns)                  1.46 / 1.85 / 1.85 / 1.29     1.57 / 1.99 / 1.95 / 1.34
Rise after tap enable, model (ns)                        1.24 / 1.56 / 1.34 / 1.12     1.34 / 1.49 / 1.47 / 1.18
Sleep current, ff_hot (uA)              at most 20       8.57                          8.71
Lowest output, outp and outn (V)                         -1.17 / -1.01 / -1.00 / -1.29 -1.13 / -0.95 / -0.94 / -1.26
Highest output, outp and outn (V)                        2.34 / 2.05 / 2.03 / 2.57     2.31 / 2.02 / 1.99 / 2.55
Gate side to the nearest rail (V)       at least 0.3     0.58 / 0.53 / 0.53 / 0.63     0.57 / 0.52 / 0.52 / 0.62
Set-up margin, worse of I and Q (ps)                     149 / 68 / 83 / 196           145 / 66 / 67 / 179
Hold margin, worse of I and Q (ps)                       57 / 131 / 104 / 41           68 / 93 / 83 / 45
======================================= ================ ============================= =============================

Every locked row holds on the drawn leaves, and the table of the sign-off now reads "met" on every
whole-circuit row where it read "met on the schematic".

The layout costs these:

- Output power falls 0.12 to 0.18 dB at every corner. The top level now carries an estimated 24 fF
  of wire from the precharge to each of pacore's output buses, which detunes the network a little
  (design failure note "The model without the top level's output wires").
- At ss_cold and ss_hot the drawn tap slice narrows a lone one-slot pulse at its outputs, so the
  0.7 tone loses 2.5 to 2.7 dB, the noise below one tap on transistors falls from about 21.8 dB to
  17.5 dB, and image rejection falls to 31.9 and 33.3 dBc. The locked rows still hold there: the
  image row needs 30 dBc, the noise row on transistors applies at tt, and the model's noise row
  holds at every corner. The cause and the wiring still to be changed are in the design failure
  note "Runts at the slow corners from the drawn NAND4 outputs of the tap slice". The project's
  own goal of 40 dBc of image rejection at every corner was already missed on the schematic
  leaves, and the slow corners now miss it by more.
- The data reach the NAND inputs later, because the drawn tap slice's qb inverters and pass gates
  drive about 10 fF of wire each. The set-up margin at ss_hot falls from 83 to 67 ps, and the hold
  margin rises at tt (57 to 68 ps) and ff_hot (41 to 45 ps).
- The wake-up grows by about 0.1 ns, at most 0.15 ns (ss_cold).

Image rejection at tt improves on the drawn leaves, from 40.4 to 42.7 dBc without mismatch, and
the worst of the 8 samples from 34.9 to 35.3 dBc. The clock gates' stacks were split in reversed
order for the drawn clock buffer (design failure note "Phase widths set by the clock gates' stack
order"), and the tap slice's sizes changed with its drawing. No run separates the two. The
30-sample table on the drawn leaves is in doc/mismatch.rst.

Leaves
------

Each leaf's own rows, on its schematic and on its extraction:

========================================= ============ ================================ ================================
Leaf and row                              Limit        Schematic                        Extracted
========================================= ============ ================================ ================================
clkbuf, spread of the phases' widths (ps) at most 2    0.05 / 0.13 / 0.15 / 0.04        0.61 / 0.96 / 1.12 / 0.37
tapslice, set-up to the slot (ps)         at least 66  156.1 / 67.1 / 105.2 / 187.3     154.9 / 91.3 / 94.2 / 183.3
tapslice, rfp to rfn crossing (ps)        at most 10   2.2 / 5.0 / 3.8 / 2.7            3.3 / 7.8 / 5.4 / 1.5
tapslice, lone pulse width error (ps)     at most 21   13.1 / 23.1 / 25.7 / 10.8        13.0 / 25.8 / 29.7 / 9.3
precharge, settling from a rail (ns)      at most 4550 1531.5 / 2558.1 / 1811.9 / 915.9 1534.4 / 2561.9 / 1814.5 / 918.3
pacore, output power of the core (dBm)    at least 1   not run                          5.60 / 4.63 / 4.56 / 6.26
========================================= ============ ================================ ================================

Each cell gives tt / ss_cold / ss_hot / ff_hot. The extracted figures come from the leaves' own
configurations in the CI run on a fresh clone of 3a8f9a5, with the clock buffer's output fan, the
tap slice's sizes for the slow corners and the clock buffer's bench loaded with their 1.8 um NAND2
inputs. The CI run of 0b0a19a gave 0.45 / 0.80 / 0.91 / 0.47 ps for the clock buffer before the
fan. The schematic figures come from `signoff sim signoff/LEAF.toml BENCH --corner CORNER
--schematic` on the schematics as committed then (the clock buffer's and the precharge's at
0b0a19a, the tap slice's at 3a8f9a5). pacore was drawn before this step, and its schematic row was
not run again. The clock buffer's own bench also prints the lead of clk_i over p1 and of clk_q over
p2, 74.3 and 72.2 ps at tt and 130.3 and 128.5 ps at ss_cold.

The clock buffer's drawn wiring slows its phases (ph0 to p0 in 309 ps at tt against 262 ps on the
schematic) and lengthens the lead of clk_i over p1 (64.8 ps against 46.5 ps), which its own bench
prints beside the row. Before the output fan the extracted block gave 307 ps and 64.5 ps.

The clock buffer's outputs leave its top edge straight below the slices' tracks and in their order,
so every line from the clock buffer to the stack is the same 20 um of estimated wire, 4.0 fF in
cells/jinfirpa.sp. The fan inside the block carries each line across to its track, and the shorter
phase lines are padded to p0's length, so that the four phase lines carry the same wire and so do
both clocks. The wiring of each line, in fF, is the sum of the extracted capacitors that touch it,
from `signoff extract signoff/clkbuf.toml` on the block of commit e12941b and from the run of the
table above with the fan. The top level's figures are the estimates of cells/jinfirpa.sp.

====== ============= ============= ================= ================= =========== ===========
Line   Block, before Block, now    Top level, before Top level, now    Sum, before Sum, now
====== ============= ============= ================= ================= =========== ===========
p0     7.48          14.82         5.1               4.0               12.58       18.82
p1     7.48          14.85         4.1               4.0               11.58       18.85
p2     7.48          14.92         5.4               4.0               12.88       18.92
p3     7.47          14.96         6.6               4.0               14.07       18.96
clk_i  7.15          13.88         13.2              4.0               20.35       17.88
clk_q  7.27          13.70         4.3               4.0               11.57       17.70
sleep  2.05          9.19          13.8              4.0               15.85       13.19
====== ============= ============= ================= ================= =========== ===========

The phase lines now differ by 0.14 fF and the clocks by 0.18 fF, where they differed by 2.5 fF and
8.8 fF. Each phase line carries 4.9 to 7.3 fF more than before and clk_q 6.1 fF more, while clk_i
carries 2.5 fF less. The tone at ss_cold (`signoff sim signoff/jinfirpa.toml tone --corner ss_cold
--samples 0`, every leaf extracted) was run on commit e12941b and on the same commit with the fan
and the top level's new wire estimates:

================================= ================ ================
Figure at ss_cold                 Before the fan   With the fan
================================= ================ ================
Set-up of the I line (ps)         66.05            67.85
Set-up of the Q line (ps)         79.91            76.29
Hold of the I line (ps)           110.15           102.78
Hold of the Q line (ps)           93.41            91.75
Image rejection (dBc)             31.88            31.97
Noise below one tap (dB)          17.63            17.45
================================= ================ ================

Equal clock lines close 5.4 ps of the 13.9 ps between the I and Q set-up, and the image does not
move. The 8.4 ps that remain do not come from the wire between the clock buffer and the stack,
which is now the same on both clocks.

Tap slice sized for the slow corners
------------------------------------

The drawn tap slice first lost the slot's timing at the slow corners, because its multiplexer's
nodes did not settle within a slot with the drawn wire (design failure note "Slot timing lost at
the slow corners in the drawn tap slice"). Its stages were then sized so that every node settles
well within a slot at ss_cold and ss_hot. The whole circuit before and after, every leaf extracted,
from the CI runs on fresh clones of 0b0a19a (before) and 3a8f9a5 (after, with the clock buffer's
pins in the slices' order as above). Each cell gives tt / ss_cold / ss_hot / ff_hot:

======================================= ================ ============================= =============================
Figure                                  Limit            Before                        After
======================================= ================ ============================= =============================
Output power, full-scale carrier (dBm)  at least -2      5.37 / 4.34 / 4.28 / 6.09     5.36 / 4.34 / 4.27 / 6.08
Supply power, full-scale carrier (mW)   at most 26 (tt)  17.3 / 13.3 / 13.4 / 22.1     18.8 / 14.5 / 14.6 / 24.2
Output power of a 0.7 tone (dBm)                         -1.06 / -4.79 / -5.08 / -0.22 -1.06 / -2.60 / -2.78 / -0.22
Image rejection (dBc)                   at least 30      42.7 / 31.9 / 33.3 / 44.7     43.3 / 39.2 / 43.2 / 46.7
Image rejection, 8 samples at tt (dBc)  at least 30      35.3 to 49.0                  35.3 to 46.2
Noise below one tap, tone (dB)          at least 20      22.4 / 17.6 / 17.4 / 23.1     22.4 / 21.6 / 21.7 / 23.0
Noise below one tap, model (dB)         at least 20      22.7 / 22.5 / 22.5 / 23.1     22.6 / 22.1 / 22.1 / 23.1
Model on the tone's streams (dB)                         not run                       22.4 / 21.2 / 21.3 / 22.9
Wake-up (ns)                            at most 30       15.90 / 16.25 / 16.11 / 15.69 15.90 / 16.32 / 16.32 / 15.76
Sleep current, ff_hot (uA)              at most 20       8.71                          9.35
Set-up of I and Q (ps)                                   145 / 156, 66 / 80,           177 / 177, 122 / 111,
                                                         67 / 79, 179 / 185            120 / 109, 205 / 203
Hold of I and Q (ps)                                     68, 93, 83, 45 (worse line)   49 / 48, 75 / 62,
                                                                                       56 / 47, 30 / 31
======================================= ================ ============================= =============================

The tone at the slow corners now comes within 0.3 to 0.4 dB of the first cut's schematic tap slice
(-2.28 and -2.42 dBm in the table above), and the noise below one tap on transistors holds 21.6 dB
at every corner. Set-up at ss_cold grew to 122 and 111 ps on the true lines that the tone bench
reads (85.4 and 96.4 ps on the worse of each line's two wires). The hold at ff_hot fell to 30 ps,
because the data now leave the flip-flops sooner. The supply power grew by 1.5 mW at tt, for the
wider multiplexer and the larger load on the phase lines.

The tile's own slot bench times every lone pulse of rfp - rfn over lone pulses, runs, the busiest
patterns and 48 random bits (benchlib.tile). Its figures on the schematic (`signoff sim
signoff/tapslice.toml slot --schematic`) and on the extracted tile (`signoff run
signoff/tapslice.toml` in the CI run of 3a8f9a5), at tt / ss_cold / ss_hot / ff_hot:

========================================= ============ ================================ ================================
Tile row or figure                        Limit        Schematic                        Extracted
========================================= ============ ================================ ================================
Set-up to the slot, worse line (ps)       at least 66  156.1 / 67.1 / 105.2 / 187.3     154.9 / 91.3 / 94.2 / 183.3
rfp to rfn crossing (ps)                  at most 10   2.2 / 5.0 / 3.8 / 2.7            3.3 / 7.8 / 5.4 / 1.5
Hold after the slot, worse line (ps)                   82.0 / 137.8 / 120.3 / 54.8      61.5 / 105.2 / 97.6 / 48.9
Lone pulse width error (ps)               at most 21   13.1 / 23.1 / 25.7 / 10.8        13.0 / 25.8 / 29.7 / 9.3
I slots less Q slots, lone pulses (ps)                 -1.2 / 3.0 / 4.1 / -1.7          0.7 / 8.9 / 11.8 / 2.0
========================================= ============ ================================ ================================

The lone pulse's width error misses its row at ss_cold and ss_hot on the schematic as well as on
the layout, so it lies in the circuit, and the row stands open in signoff/pending. The model's edge
sweep finds 1 dB of noise reduction at 21.2 ps on one tap, while an error that every tap makes
alike is filtered by the taps, so the whole circuit's noise holds.

The design failure notes "Phase widths set by the clock gates' stack order", "Clock stopped at ss
by the gate bus wiring", "Clock lines out of the slices' track order", "Set-up lost on the drawn
data lines of the tap slice", "Runts at the slow corners from the drawn NAND4 outputs of the tap
slice", "Slot timing lost at the slow corners in the drawn tap slice" and "Precharge extraction that
never finished" record what the drawing first got wrong.
