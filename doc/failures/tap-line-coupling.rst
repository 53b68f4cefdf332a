Antiphase coupling of the tap lines
===================================

The first pacore layout gave a full-scale carrier of 1.98 dBm at ss_cold on its own bench
(benches/pacore.sp, extracted), against 4.22 dBm for the schematic, and 4.59 against 5.34 dBm at
tt. The extraction put 30 to 51 fF between the p and n lines of each tap (dp4 to dn4 the most), out
of about 100 fF of wiring on each of the larger lines.

Cause: the Metal4 trunks ran in the order dp1 dn1 dp2 dn2 at 0.6 um pitch, and the row tracks took
the lowest free track for either side, so most p lines ran beside the n line of their own tap. The
two switch in antiphase, which doubles that capacitance for the first stage, and its edges slowed
the most at the slow corners.

Fix: the p trunks and the n trunks stand in two groups, three pitches apart, and each row gives p
lines tracks from the bottom of its band and n lines from the top. What couples now is mostly
lines of the same side. The same bench then gave 3.81 dBm at ss_cold and 5.01 dBm at tt.
