Wake-up time
============

Wake-up is the time from en rising until the output's fundamental stays within 1 dB of its final
value. The specification allows 30 ns at every corner. The project's own goal is 15 ns at every
corner, and it is not met.

The time is made of three parts:

* en passes a two-flop synchroniser, so clk_en rises on the third clk450 edge after en. The wake
  bench raises en 20 ps after an edge, so that edge is missed and clk_en rises 6.6 ns after en.
* clk_en must lead tap_en by the time that the nine flip-flops of each delay line need to fill. At
  1.8 GS/s they need 5 ns, and the clock buffer's gating latches add up to half a carrier period
  (0.56 ns) and the buffer's delay before the first flip-flop clock. The precharge is released one
  cycle before tap_en, inside that time.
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
for the delay lines is ss_cold, where the first flip-flop clock comes at most about 0.9 ns after
clk_en and the ninth flip-flop holds valid data about 5.3 ns after clk_en, which leaves about
1.3 ns before tap_en. The CI run gave 15.8, 16.1, 16.1 and 15.6 ns at tt, ss_cold, ss_hot and ff_hot, and a
hand run of the wake bench at ss_cold (`signoff sim signoff/jinfirpa.toml wake --corner ss_cold`)
had given the same 16.1 ns before.

Two more changes were worked through and not built:

* A fill of two cycles would save 2.2 ns, but at ss_cold taps 8 and 9 would still send the data
  left in their flip-flops for up to 0.9 ns after tap_en rises. The burst would begin with wrong
  symbols on 4 of the 40 units.
* The synchroniser's first flip-flop on the falling edge of clk450, or the state register as its
  second stage, would save about one cycle at the worst phase of en (about 15.0 ns at ss_cold by
  the figures above). It halves the time that a metastable first stage has to resolve, and the
  gain leaves no margin against the 15 ns goal, so it was not taken.

Releasing the precharge on the same edge as tap_en saves nothing, because the release already
falls inside the fill.
