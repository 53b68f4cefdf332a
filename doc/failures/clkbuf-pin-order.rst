Clock lines out of the slices' track order
==========================================

The first drawn clock buffer brought each output out of its top edge above its own strip, in the
strips' order clk_q, p0 to p3, clk_i and sleep, 9.2 um apart. The tap slices carry these lines on
Metal4 tracks in the order clk_i, clk_q, sleep, p0 to p3, within the first 27.15 um of the tile. The
top level's estimated wires therefore jogged up to 49 um across: clk_i carried 13.2 fF against
clk_q's 4.3 fF, sleep 13.8 fF and the phase lines 4.1 to 6.6 fF. With the block's own wiring
(extracted, `signoff extract signoff/clkbuf.toml`), clk_i came to 20.35 fF and clk_q to 11.57 fF.
The tone at ss_cold on commit e12941b, every leaf extracted, gave a set-up of 66.05 ps on the I line
against 79.91 ps on the Q line (`signoff sim signoff/jinfirpa.toml tone --corner ss_cold --samples
0`).

Cause: the strips' order is set by the gate buses, which keep g1 and g3 within three strip pitches
of clk_i and g0 and g2 of clk_q (design failure note "Clock stopped at ss by the gate bus
wiring"). clk_i's strip therefore stands right of the phase strips while its track lies left of
theirs, and the outputs were left where the strips end.

Fix: the strips stay as they were, and a fan above the supply straps brings each output to the x
of its track, in Metal5 between vss shields, with Metal4 risers and Metal4 pins. The column's left
edge sits 22.425 um right of the block's, where clk_q runs right and clk_i left by the same
23.75 um. The shorter phase lines get a stub beyond their riser up to p0's 28.05 um. Every line
then runs 20 um straight up into the stack (4.0 fF each), and with the block's extracted wiring
the phase lines come to 18.82 to 18.96 fF and the clocks to 17.88 fF (clk_i) and 17.70 fF (clk_q).
The same tone gave 67.85 ps (I) and 76.29 ps (Q). The 8.4 ps that remain do not come from the
clock lines up to the stack.
