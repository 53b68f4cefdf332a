Wake-up time
============

Wake-up is the time from en rising until the output's fundamental stays within 1 dB of its final
value. The specification allows 30 ns at every corner. The project's own goal is 15 ns at every
corner, and it is not met.

The time is made of three parts:

* en passes a two-flop synchroniser, so clk_en rises on the third clk450 edge after en. The wake
  bench raises en 20 ps after an edge, so that edge is missed and clk_en rises 6.6 ns after en.
* clk_en must lead tap_en by the time that the nine flip-flops of each delay line need to fill. At
  1.8 GS/s they need 5 ns, and before that the clock buffer takes clk_en in and starts the
  flip-flop clocks on a later ph0 edge: 1.3 to 2.0 ns after clk_en at ss_cold in the two runs
  below, by clk_en's phase against the phases. The precharge is released one cycle before tap_en,
  inside that time.
* After tap_en the multiplexers start within about 0.5 ns, and the matching network settles to
  1 dB in about 2 ns.

Attempts
--------

======================================= ===================== =========================================
Sequence                                en to tap_en          Wake-up (wake bench, extracted pacore)
======================================= ===================== =========================================
Fill 3 cycles, clk_en to tap_en 5       8 cycles, 17.8 ns     20.2 to 20.6 ns (CI run of 652a055)
Fill 1 cycle, clk_en to tap_en 3        6 cycles, 13.3 ns     15.6 to 16.1 ns (CI run of 6fe8636)
======================================= ===================== =========================================

The fill now lasts one cycle, so clk_en leads tap_en by three cycles (6.67 ns). The slowest case
for the delay lines is ss_cold. The chain block deck (clkbuf and the nine tap slices, schematic)
was run there on commit 635210f with clk_en rising 0.14 ns after a ph0 edge, near the wake
bench's case, where clk450 rises with ph0 and the sequencer's output follows it through about
0.1 ns of bridge delays (`benches/blocks/run.sh chain ss_cold --delay 211 --start 0.2
--enable 2.57`), and with clk_en just before ph2 falls, the deck's worst phase (`--enable 2.12`).
Its record was read outside the project's measures for the first flip-flop clock and, slice by
slice, the clock edge from which each flip-flop's output matches its stream, plus the worst
clock-to-q of 234 ps:

============================== ======================= =======================
After clk_en, ss_cold          clk_en 0.14 ns after    clk_en just before
                               ph0 (near wake bench)   ph2 falls
============================== ======================= =======================
First clk_q and clk_i edges    1.28 and 1.56 ns        1.73 and 2.01 ns
Ninth I flip-flop valid        5.69 ns                 6.14 ns
Ninth Q flip-flop valid        5.95 ns                 6.40 ns
Margin before tap_en (6.67 ns) 0.72 ns                 0.27 ns
============================== ======================= =======================

The clocks start on the same ph0 edge in both runs, so the earlier clk_en comes within a carrier
period, the longer it waits and the less margin is left. An earlier version of this note gave
0.9 ns for the first clock and 1.3 ns of margin without naming a run; the figures above replace
them. The CI run of 6fe8636 gave 15.8, 16.1, 16.1 and 15.6 ns at tt, ss_cold, ss_hot and ff_hot
(extracted pacore, the rest schematic), as did the CI run of 635210f, and a hand run of the wake
bench at ss_cold (`signoff sim signoff/jinfirpa.toml wake --corner ss_cold`) had given the same
16.1 ns before.

Two more changes were worked through and not built:

* clk_en leading tap_en by two cycles (no fill cycle, 4.44 ns) would save 2.2 ns, but at ss_cold
  the I and Q flip-flops of taps 7, 8 and 9 hold valid data only 4.58 to 5.95 ns after clk_en (the
  run above at the wake bench's phase), so those taps would send stale data for up to 1.5 ns after
  tap_en rises. The burst would begin with wrong symbols on 9 of the 40 units of each side.
* The synchroniser's first flip-flop on the falling edge of clk450, or the state register as its
  second stage, would save about one cycle at the worst phase of en (about 15.0 ns at ss_cold by
  the figures above). It halves the time that a metastable first stage has to resolve, and the
  gain leaves no margin against the 15 ns goal, so it was not taken.

Releasing the precharge on the same edge as tap_en saves nothing, because the release already
falls inside the fill.
