Slot timing lost at the slow corners in the drawn tap slice
===========================================================

On the drawn leaves the 0.7 tone came out 3.7 to 4.0 dB below its tt level at ss_cold and ss_hot,
while the full-scale carrier lost only 1.0 to 1.1 dB, and the transistors' noise below one tap
fell to 17.6 and 17.4 dB (the CI run of e12941b). The schematic tap slice kept 21.7 to 21.8 dB.
The loss grew with the data's activity, so it came from slot timing that depends on the data.

Cause
-----

The slot bench of the tile was given the busiest patterns (both lines changing at every sample),
lone pulses and runs in both lines, and 48 random bits, and benchlib.tile now times every edge of
rfp - rfn against the slot grid. Three causes showed up, in this order of size at ss_hot.

1. The multiplexer's nodes did not settle within a slot. At ss_hot on the extracted tile, sp and sn
   took 170 to 185 ps from 10 to 90 %, dp and dn 130 to 170 ps, dp1 and dp2 115 to 150 ps and the
   NAND2 outputs 90 to 130 ps, where a slot is 278 ps. An edge that follows a lone slot then starts
   from a node that has not reached its rail and crosses early, and one after a run crosses late.
   The differential edges of the tile scattered by 18 to 21 ps rms at ss_hot against 4 ps at tt.
   The NAND4 was the weakest stage: one 1.17 um pull-up or two stacks of four 1 um devices drove
   the select stage, its drawn wire (7.9 fF) and its own drains.
2. The tile bench fed the slice through the whole package with a ninth of the top level's
   decoupling (3.3 pF). This put 25 mV rms of data-dependent ripple on vddd at ss_hot, where the
   whole circuit shows 3.8 mV rms at its pins (tone run at ss_hot with vddd saved). The bench
   therefore blamed the slice for a supply that it never sees.
3. With an ideal supply, lone pulses in some slots still lost 20 to 24 ps at ss_hot, most of all a
   lone low slot of the Q line (slot 3) while the I line changes. The schematic tile with the same
   sizes shows it too (25.7 ps at ss_hot, `signoff sim signoff/tapslice.toml slot --schematic`), so
   it lies in the circuit and not in the drawing. Moving every coupling capacitor between the data
   lines and the multiplexer's nodes to ground in the extracted netlist left it unchanged (29.7 to
   29.2 ps), so it is not that coupling either. The likely cause is the NAND4's stacks, whose inner
   nodes keep charge from earlier slots, so that the load on sp and sn depends on the data before
   the edge. This is not yet shown by a run.

Attempts
--------

Each attempt was first run on the extracted tile's netlist with device widths scaled in place
(slot bench at ss_hot, 22-bit streams), then drawn.

=================================================== ============ ============ ===========================
Change on the extracted tile at ss_hot              Edge scatter Set-up I / Q Kept
                                                    (rms, ps)    (ps)
=================================================== ============ ============ ===========================
None                                                18 to 21     76 / 101
NAND4 twice as wide                                 11 to 12     81 / 100     yes
Also the select stage and first driver, twice       10 to 11     85 / 103     yes
Also the NAND2s, twice                              5 to 7       72 / 85      at 1.5 times, see below
Also the NAND2s, 1.5 times                          6 to 8       80 / 95      yes
Also the pass gates and flip-flop outputs, twice    8 to 9       95 / 106     yes, for the set-up
i from an inverter after ib, no pass gate           unchanged    49 / 57      no, set-up lost
=================================================== ============ ============ ===========================

The NAND2s were kept at 1.5 times because each phase line carries 18 of them from the clock buffer.

Doubling the stages moved the rise and fall of the whole chain apart, and the crossing row of the
tile failed at ss_cold (15.1 to 17.6 ps against 10 ps). The NAND4 pull-ups were then set as wide as
each of its stacks (2 um, 0.85 of twice the old width) and the second crossing aligners doubled to
half of the stage that they fight, which gave 8.7 ps at ss_cold.

The tile bench now feeds the slice through the package with the top level's whole vddd
decoupling. This still puts twice the whole circuit's data-dependent ripple on vddd (7.8 mV rms at
ss_hot), so the bench stays on the safe side of the whole circuit.

Fix
---

The stages are sized so that every node of the multiplexer settles well within a slot at the slow
corners with its drawn wire, which holds at every corner because no stage depends on a rise and a
fall meeting to a few picoseconds:

============================================ ==================== ====================
Stage                                        Before (n / p, um)   Now (n / p, um)
============================================ ==================== ====================
NAND2, phase and data nmos, phase pmos       1.2 / 1.2            1.8 / 1.8
NAND2, data pmos                             0.3                  0.45
NAND4, each of the two stacks / each pull-up 1.0 / 1.17           2.0 / 2.0
Select stage                                 1.0 / 2.0            2.0 / 4.0
First driver inverter and its aligners       1.0 / 2.0, 0.4 / 0.8 2.0 / 4.0, 0.8 / 1.6
Second driver aligners                       0.6 / 1.2            1.2 / 2.4
Flip-flop output stage                       1.2 / 2.4            2.4 / 4.8
Pass gate to the true line                   0.8 / 1.2            1.6 / 2.4
============================================ ==================== ====================

The tile grows by four columns to 71.8 x 15.6 um. The clock buffer's own bench carries the larger
NAND2 load on each phase line. The full-scale carrier's supply power at tt rises from 17.3 to
18.8 mW (`signoff sim signoff/jinfirpa.toml carrier --corner tt --samples 0`, extracted leaves).

Result
------

The tile's slot bench (benches/tapslice.sp with its new streams and supply, `signoff run
signoff/tapslice.toml`, extracted tile) on the tile before and after the fix:

========= ============ ============ ================ ================
Corner    Lone pulse width error    Set-up I / Q (ps)
--------- ------------------------- ---------------------------------
\         Before (ps)  After (ps)   Before           After
========= ============ ============ ================ ================
tt        11.7         13.0         142.6 / 155.6    154.9 / 157.2
ss_cold   54.1         25.8         79.6 / 101.3     91.3 / 105.9
ss_hot    64.6         29.7         79.2 / 100.2     94.2 / 105.3
ff_hot    8.0          9.3          176.7 / 185.3    183.3 / 188.3
========= ============ ============ ================ ================

The crossing row's worst is 9.07 ps before (ss_hot) and 7.82 ps after (ss_cold). The "before" tile is the layout of e12941b run on the new bench. In the whole circuit, every leaf
extracted, the 0.7 tone gave these figures in the CI runs of 0b0a19a (before) and 3a8f9a5 (after,
with the clock buffer's pins in the slices' order):

========= ======================= ======================= =======================
Corner    Tone (dBm)              Image (dBc)             Noise below one tap (dB)
--------- ----------------------- ----------------------- -----------------------
\         Before / after          Before / after          Before / after
========= ======================= ======================= =======================
tt        -1.06 / -1.06           42.7 / 43.3             22.4 / 22.4
ss_cold   -4.79 / -2.60           31.9 / 39.2             17.6 / 21.6
ss_hot    -5.08 / -2.78           33.3 / 43.2             17.4 / 21.7
ff_hot    -0.22 / -0.22           44.7 / 46.7             23.1 / 23.0
========= ======================= ======================= =======================

The third cause is not mended, and the tile's row on the lone pulse's width error (at most 21 ps)
stands open at ss_cold (25.8 ps) and ss_hot (29.7 ps). The whole circuit's noise below one tap holds
the specification's 20 dB at every corner. The next step is a combining stage without a stack of
four, for example two NAND2 and a NOR2, in the redrawn tile of the half mode, whose slots become
NAND3 and change this stage anyway.
