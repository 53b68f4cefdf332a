Multiplexer idle one slot late at slow corners
==============================================

The idle check of the multiplexers failed at ss_cold_bcs and at the locked ss_cold, where it had
not been run before (benches/blocks upmux, `--delay 111 --enable 0.5`, then idlecheck.py,
schematic, seed 1). The deck drops tap_en at 9.0 ns, 0.1 ns before p0 rises. That p0 pulse and the
p1 pulse after it still carried data, so rfp4 and rfp5, which idle high, fell to 0.31 and 0.30 V
at ss_cold_bcs, and every tap held its idle level only from 570 ps after tap_en fell. The check
allows 500 ps. At ss_cold_hv the same took 360 ps and at sf_cold 430 ps.

Cause: most likely the tap_en path through the multiplexer's minimum-size static NOR, which at
1.08 V and -40 C takes longer than the 0.1 ns before p0 rises, so the next two slots still pass
data. This has not been shown node by node.

Fix: none yet. The sequencer drops tap_en two clk450 cycles (4.4 ns) before clk_en, so the taps are
idle long before the clocks stop, and the late idle adds at most two slots of data at the end of a
burst. Whether the multiplexer or the check's allowance should change is open.
