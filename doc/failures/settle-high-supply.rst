Precharge settling at the highest supply
========================================

At ss_cold_hv (ss transistors, wcs resistors and capacitors, 1.32 V, -40 C) the precharge brought
the outputs from ground to within 10 mV of mid-rail in 4.52 us (benches/blocks settle, schematic),
0.03 us inside half the sequencer's 9.1 us reset hold. With the extracted pacore of the current
layout in place of the schematic the same deck gave 4.68 us from ground and 4.58 us from the supply,
against 4.55 and 4.49 us at ss_cold. The hold is then 1.94 times the settling time instead of twice,
and the first burst after reset still starts within a millivolt of mid-rail.

Cause: at 1.32 V the outputs start 0.66 V from mid-rail instead of 0.54 V, and the slowest resistors
set the time constant. The isolation resistor (230 kohm at bcs and 85 C) and the divider (365 kohm)
are close to their floors of 200 and 330 kohm at bcs and 85 C, so the precharge cannot be made
much faster.

Fix: none in the precharge. The keepers for long bursts change these figures by under 0.03 us. A
longer reset hold in the sequencer would restore the factor of two.
