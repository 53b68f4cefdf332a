Wake and sleep benches too slow
===============================

The first wake bench ran the sequencer as built, which then ignored en for 2048 clk450 cycles
after reset. It had not finished after 15 minutes of CPU at tt on the schematic. Every clk450 edge forces a few time steps
of the whole circuit, and each step evaluates all of the circuit's PSP devices, about 20 ms.

Cause: microseconds of clocked reset hold before the wake-up that the bench measures.

Fix: the wake and sleep benches use a second build of the same RTL with a short hold
(build/bench/seq_cosim.so, 8 cycles, first 32), stop clk450 once the sequencer is asleep, and
restart every clock three carrier periods before en. The full hold with en high at reset release is covered by the
sequencer's smoke deck (tb/seq_cosim.sp). The benches also set the largest time step explicitly,
because ngspice takes the print step (10 ps) as the largest step when none is given.
