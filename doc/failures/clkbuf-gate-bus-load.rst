Clock stopped at ss by the gate bus wiring
==========================================

The first drawn clock buffer ran the four gated phases g0 to g3 from the phase strips to the clk_q
and clk_i gates as Metal4 buses across the whole block, each between two vddd shields so that
every g node saw the same neighbours. Extracted (`signoff run signoff/clkbuf.toml`, capacitance
only), every g node carried 26 fF of wiring against about 6 fF of gates. The phase delay ph0 to
p0 rose from 262 ps to 370 ps at tt, clk_i stopped switching at ss_cold and ss_hot, and the width
spread was 13.8 ps at ss_cold and 10.5 ps at ss_hot.

Cause: the gated phase comes from a NAND2 of 1.2 um, which cannot swing 30 fF within a slot at ss.
Its low pulses no longer reached the clock gate's threshold for long enough.

Fix: each bus is one 0.2 um Metal4 line and all four are cut to the length that g2 needs (three
strip pitches), so that the g nodes still match. The strip pitch fell from 10 um to 9.2 um. With
the buses 1.7 um apart in the order g1 g3 g0 g2 and no shields, the same run gave 4.2 ps at tt and
7.5 ps at ss_cold, p0 the narrowest and p3 the widest. g3 and g0 lay side by side, and g3 rises
while g0 falls, so the 0.5 fF between them slowed both edges at that slot boundary. The buses now
run as the pairs g1 g3 and g0 g2, whose phases never switch together, with vddd shields 1.4 um
beside each pair. The extracted g nodes carry 10.0 to 10.2 fF of wiring, and the run gave 0.45,
0.80, 0.91 and 0.47 ps at tt, ss_cold, ss_hot and ff_hot.
