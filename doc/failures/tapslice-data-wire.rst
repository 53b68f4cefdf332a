Set-up lost on the drawn data lines of the tap slice
====================================================

The slot bench of the tap slice (benches/tapslice.sp, one tile with 40 ps sources) gave a set-up
margin of 112.8 ps at ss_cold on the schematic and 22.3 ps on the first drawn tile (extracted,
capacitance only, signoff run of the tap slice's configuration). The row's limit is 66 ps.

Cause: each of the data lines i, ib, q and qb feeds one NAND2 in each row, so it carries 8 to 11 fF
of drawn wire against 3 fF of NAND gates. In the first tile the tracks were chosen by pin kind only,
so complementary lines (i and ib, qi and ib, dp2 and rfp) ran on neighbouring tracks and their
coupling counted twice, and the data lines crossed between the rows beside the flip-flops, which
gave each a second track across the NAND2 block. The qb inverter (1.6 um p, 0.8 um n) took 92 ps
longer from clk_i to ib than on the schematic.

Fix: each net now takes the track nearest the mean height of its pins, nets that switch in
antiphase never take neighbouring tracks, and each data line crosses between the rows over the
NAND2 of slot 0 (I) or slot 1 (Q). The qb inverter is twice as wide (3.2 um p, 1.6 um n, drawn as
two columns) for its share of the wire. The drawn tile then gave 77.8 ps (I) and 78.2 ps (Q) at
ss_cold (extracted, quick run of the same deck on build/extracted/tapslice.spice). A pass gate twice
as wide as well (1.6 um n, 2.4 um p) loaded qi and gave 57.6 ps, so it was left at its size.

At ss_cold and ss_hot the drawn tile's NAND4 outputs sp and sn then rose and fell unevenly, and
output pulses were lost. That failure, its cause and its fix are in the design failure note "Runts
at the slow corners from the drawn NAND4 outputs of the tap slice".
