Phase widths set by the clock gates' stack order
================================================

The clock buffer's own bench (four 25 % phases at 900 MHz, every line loaded as in the circuit)
gave a spread of the four phases' 50 % widths of 0.89 ps at tt but 3.10 ps at ss_cold and 3.14 ps
at ss_hot, against the 2 ps limit (schematic, `signoff sim signoff/clkbuf.toml phases --corner
CORNER --schematic --out build/blocks/clkbuf_sim_CORNER`). p2 and p3 were the wide ones.

Cause: each gated phase g0 to g3 also drives one input of the clk_q or clk_i NAND2. g0 and g1 drove
the transistor next to the output, g2 and g3 the one next to vss, and the two positions load a g
node differently while it switches. With the inputs of the clk_i gate exchanged, the same run at
ss_cold gave p1 288.8 ps and p3 285.5 ps, so the wide phases followed the lower position.

Fix: the nmos stack of each clock gate is two stacks of 0.7 um in reversed order (xmncia to
xmncid, xmncqa to xmncqd), as in the multiplexer's slot gates, so that every g node sees the same
mean position. The pull-down and the input capacitance are those of the stack of 1.4 um. The
schematic run at ss_cold then gave 0.13 ps, and the lead of clk_i over p1 became 80.4 ps (84.5 ps
before).
