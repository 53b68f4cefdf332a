Runts at the slow corners from the drawn NAND4 outputs of the tap slice
======================================================================

The slot bench of the tap slice (benches/tapslice.sp, one tile) gave an rfp to rfn crossing of
66.6 ps at ss_cold and 533.7 ps at ss_hot on the first drawn tile, against 3.7 and 6.9 ps on the
schematic (extracted, capacitance only, `signoff run signoff/tapslice.toml`). At ss_hot two rfp
pulses were lost, and sp and sn came out as pulses of 224 and 330 ps where a lone slot is 277.8 ps.

Cause
-----

The rfp edge that starts a pulse comes from a pull-up in the NAND4 while the matching rfn edge comes
from a pull-down, so every stage must rise as fast as it falls. The NAND4 raises sp and sn through
one 1 um pmos and lowers them through two stacks of four. The drawn tile adds 6.6 to 7.3 fF of wire
to each of them, about as much as their gates and diffusion, and the slow pull-up lost the most. At
ss_cold sp rose 166 ps after its NAND2 output fell against 121 ps on the schematic, while it fell
114 ps after (85 ps). The skew between the two sides grew from 15 to 29 ps at sp and sn and from 20
to 45 ps at dp and dn, more than the crossing aligners of the inverter chain could close.

The two rows were also not mirrored. Each row chose its tracks for itself, so sp ran beside a2 and
a0 (1.41 and 0.62 fF) while sn ran beside e1 and e3, and a0 lay beside a1 (2.22 fF) while e0 lay
beside the Q lines (1.6 fF each). A NAND2 output and the NAND4 output switch in antiphase, as do two
NAND2 outputs of neighbouring slots at the slot boundary, so this coupling counts twice and differed
from slot to slot between the sides. The skew then depended on the data as well, and dn2 carried
1.4 fF more than dp2 because its Metal4 wire ran 0.35 um from the vss strap.

Fix
---

Row 1 now takes exactly the tracks of row 0 for every net of the multiplexer (a0 to a3 against e0 to
e3, sp against sn, and so on), and these nets are placed before the data lines. A NAND2 output never
lies beside the NAND4 output or beside the output of a neighbouring slot. The data lines try for the
mirrored track of the same slot's line, and the vss strap keeps 0.9 um from dn2. The extraction then
gave equal capacitance on the two sides within 0.4 fF for every mux net (a0 7.11 against e0 6.72 fF
is the largest difference), and the skew at sp and sn became even (+24 and -24 ps at ss_cold).

The NAND4 pull-ups (xmpc0 to xmpc3 and xmpg0 to xmpg3) are then 1.17 um on both sides. Quick runs
of the slot bench's stimulus on the extracted tile with the pull-ups edited in the netlist gave
these crossings (nearest rfn crossing to each rfp crossing):

========= ======== ========
Pull-up   ss_cold  ss_hot
========= ======== ========
1.00 um   18.2 ps  74.2 ps, two pulses lost
1.10 um   7.1 ps   56.9 ps
1.15 um   6.1 ps   8.2 ps
1.17 um   8.2 ps   3.9 ps
1.20 um   12.6 ps  4.3 ps
1.30 um   26.3 ps  18.6 ps
========= ======== ========

The width is chosen between the corners. A narrower pull-up squeezes the first rfp pulse after a
long run at ss_hot (97 ps at 1.1 um), and a wider one leaves a growing skew at ss_cold. On the first
tile, 1.6 um pull-ups overshot to -28 ps at sp and lost pulses the other way.

Result
------

The slot bench on the tile as now drawn (`signoff run signoff/tapslice.toml`, extracted) and on
the schematic with the same sizes (`signoff sim signoff/tapslice.toml slot --corner CORNER
--schematic`), both with the MIM decoupling in the bench:

======== ================ ================ ================
Corner   Crossing (ps)    Narrowest pulse  Set-up (ps)
                          (ps)
======== ================ ================ ================
tt       3.6 (sch 5.3)    266.1 (265.2)    136.9 (159.9)
ss_cold  6.9 (sch 8.3)    230.4 (247.5)    76.6 (114.8)
ss_hot   7.9 (sch 5.6)    217.3 (248.6)    76.5 (122.6)
ff_hot   1.0 (sch 2.5)    265.9 (264.9)    176.4 (191.5)
======== ================ ================ ================

Open
----

In the whole circuit the drawn tile still costs output power and noise at the slow corners. The
tone bench (`signoff sim signoff/jinfirpa.toml tone --corner CORNER --samples 0`, every drawn leaf
extracted) gave these figures, and a copy of the same ss deck with only the tap slice's schematic in
place of its extraction gave the figures in parentheses:

======== ============= ============== ============= ====================
Corner   Tone (dBm)    Image (dBc)    Noise (dB)    Set-up I / Q (ps)
======== ============= ============== ============= ====================
tt       -1.06         42.7           22.4          144.8 / 156.0
ss_cold  -4.60 (-2.27) 31.8 (35.2)    17.9 (21.7)   66.1 / 80.0 (103.1 / 102.8)
ss_hot   -4.89 (-2.39) 33.2 (35.3)    17.6 (21.8)   66.6 / 78.5 (115.0 / 114.9)
ff_hot   -0.22         44.7           23.1          179.2 / 184.7
======== ============= ============== ============= ====================

The image row holds at every corner, and the noise row applies at tt only, where it holds.

A lone one-slot pulse loses its width in the drawn multiplexer. Traced stage by stage at ss_hot in
a copy of the slot bench on the extracted tile, a lone pulse measured 246 ps at sn, 217 ps at dn
and rfn, 261 ps at sp and 233 ps at rfp, against 246 to 262 ps on the schematic. The drawn wire
slows the rise of the NAND4 outputs more than their fall (126 to 147 ps against 110 to 134 ps
after the input, 94 to 110 and 86 to 104 ps on the schematic), and sp couples 1.39 fF to a3 and
0.73 fF to a1, whose gate stubs pass sp's stubs 0.5 um away, so its delay also depends on the slot
(147 ps after slot 3 and 131 ps after slot 0). From a phase edge to the output the drawn stages add
about 100 ps at the slow corners (590 ps against 489 ps at ss_hot).

The I line is slower than Q because qi takes the top track of its row and its stubs climb past
ib's, which gives 3.03 fF between qi and ib against 1.20 fF between qq and qb. A re-route that took
qi low raised the slot bench's set-up to 81.4 ps (ss_cold) and 85.2 ps (ss_hot) and the whole
circuit's image to 32.0 and 34.2 dBc, but lowered the tone by 0.2 dB and the noise reduction by
0.3 to 0.4 dB, so it was not kept. Wider select stacks (1.5 um, tried on the extracted netlist)
narrowed the lone pulse further, to 211 ps at ss_hot. The fix still to be made is in the wiring:
keep a1 and a3 clear of sp's lanes (and e1 and e3 of sn's), then check the NAND4 pull-ups against
the crossing row again.
