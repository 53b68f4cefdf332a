Small-tone image held down by pacore's tap lines
================================================

With a baseband tone of amplitude 0.1 the image is 27.8 dBc at tt (tone bench with the small
tone's stimulus on the tree of 3a8f9a5, every leaf extracted), under the project's goal of 30 dBc,
while the 0.7 tone gives 43.3 dBc.

Cause
-----

The error was followed stage by stage against the ideal slot model at the circuit's latency. The
tap slices' outputs carry an image 43.2 dBc down, but pacore's first stages already carry it at
36.0 dBc and the load at 28.5 dBc. pacore's drawn tap lines couple to the lines of the other taps
on the same side (dp5 has 23.3 fF to dp4, 18.6 fF to dp6 and 13.1 fF to dp3, out of 103 fF).
Neighbouring taps carry the same stream one sample apart, so a first stage's delay follows its
neighbours' data, 3.7 ps rms, and this differs between the I and Q slots. The same run with those
couplings moved to vss gave 0.84 ps rms and 30.09 dBc, and with pacore's schematic 30.05 dBc.
Setting the package inductance of any one supply to 1 pH moved the image by at most 0.7 dB.

The record also limits the figure. One tone period of the small tone leaves the modulator's own
noise in the image bin, so the ideal slot model at the same latency gives only 30.5 to 34.1 dBc,
and even a perfect circuit would clear the goal by under 1 dB.

Fix
---

Not made yet. pacore's same-side tap lines need spacing or shields between them, with the first
stages' delays checked again for equal taps, which belongs with the redraw of pacore's first stages
in the stack's folded order for the half mode. The small-tone table should also judge the circuit
against the slot model of the same record, or run several tone periods.
