Short first phase pulse after a late enable
===========================================

With one gating latch per phase, each taking clk_en directly, the first p1 pulse at ss_cold came
out 252 ps wide instead of 285 ps when clk_en arrived 189 ps before ph1 rose. The latch needs about
180 ps to settle at that corner (benches/blocks chain.sp, schematic).

Cause: clk_en is asynchronous to the phases, and a latch that is still settling when its phase
rises shortens the pulse.

Fix: one latch samples clk_en while ph2 is high. Phase 0's latch takes that, and phases 1 to 3 each
take the previous phase's latch output, so the phases enable and disable in order and every pulse
is whole (benches/blocks chain.sp at tt, ss_cold and ff_hot, schematic).
