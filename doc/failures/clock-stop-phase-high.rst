Phase held on when the clocks stop
==================================

The clock buffer's enable latches are open only while their own phase is low. The four 25 % phases
cover the whole period, so when a radio stops its clocks one phase is always high. That phase's
latch then stayed closed and enabled after clk_en fell, and its phase, clk_i or clk_q and nine
flip-flop clocks stayed high while sleep turned the flip-flop clamps on against driven nodes. A
single-device estimate at ff_hot puts one such flip-flop at 25 to 116 uA, against the 20 uA limit
for the whole IP. The first sleep bench stopped every phase low after a whole pulse and did not show
it.

Cause: the gating was built for pulses that are never cut, and nothing cleared it without a clock.

Fix: clk_en low now clears every enable latch at once through a 1 um PMOS on each latch node. The
taps are idle two clk450 cycles before clk_en falls, so a cut pulse does no harm. The enable still
runs in order, p0 to p3. The sleep bench freezes every clock 50 ps after the sixth clk450 edge
after en falls, with ph0 and clk450 held high, and prints p0..p3, clk_i and clk_q in sleep.
