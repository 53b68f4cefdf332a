Wire resistors rejected by sign-off
===================================

The clock buffer and the multiplexer first modelled their long lines with the kit's Rparasitic
between two halves of the wire capacitance. The sign-off tool stopped with "the schematic of
clkbuf has no .subckt Rparasitic", because it reads the kit's cparasitic as a wire load but has no
wire resistor.

Cause: the tool reads only cparasitic as a wire element.

Fix: each line keeps its whole capacitance as one cparasitic and drops the resistor. The 150 um
phase lines have about 37 ohm, which adds about 1 ps, and the 100 um tap lines 25 ohm.
