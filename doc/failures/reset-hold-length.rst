Reset hold too short for the precharge
======================================

The sequencer first ignored en for 2048 clk450 cycles (4.55 us) after reset. That length came from
a run of pacore and precharge started with every node at 0 V, which settled in 2.3 us. Started
from an operating point with only the outputs at a rail, the same circuit takes 4.5 us at ss_cold
to come within 10 mV of mid-rail, from either rail (benches/blocks settle and settle_high,
schematic), so
the hold left almost no margin.

Cause: the time constant is set by the 510 kohm isolation resistor and the divider's 200 kohm
Thevenin resistance at wcs and -40 C, shared by both outputs, on about 1.1 pF each. It is about
1.1 us, not the 0.5 us first estimated.

Fix: the hold is 4096 cycles (9.1 us), twice the settling time. The isolation resistor cannot be
smaller, because it must stay above 200 kohm at bcs and 85 C.
