Unequal tap delays after the wider unit drivers
===============================================

With every unit driver three slices wide, the tone bench gave 39.7 dBc of image rejection at tt,
4.3 dB more than with one slice, but its noise figure (250 to 450 MHz from the carrier, below one
tap) fell from 22.1 to 21.2 dB against the 20 dB limit (extracted pacore, the rest schematic,
seed 1). At ss_hot it fell from 20.7 to 20.1 dB.

Cause: each first stage drives its tap's unit gates and its drawn tap line. Read from the extracted
netlist, the load a micron of first-stage width sees was 8.6 to 9.9 fF on taps 1, 2, 8 and 9 and
11.3 to 15.0 fF on taps 3 to 7, since the first stages of the larger taps had stopped at four
slices. The larger taps therefore switched later than the smaller ones. A delay that differs from
tap to tap moves each tap's contribution at the output by a different phase, and the Hann weights
no longer cancel the modulator's noise in the band 250 to 450 MHz from the carrier as well. Three
times the unit gate made the spread three times as wide as with one slice.

Fix: taps 3 and 7 have five slices in their first stage and taps 4 to 6 six, so that every tap
line sees about 9 to 10 fF a micron. The layout script places the first stages and the tap trunks
from the largest slice count, which moved the array 6.4 um to the right. A copy of the tt run with
the larger first stages scaled in the extracted netlist gave 22.7 dB and 40.4 dBc. Drawn, the
CI run gave 22.5 dB at tt and 21.9 dB at ss_hot, with image rejection 40.4 and 36.0 dBc.
