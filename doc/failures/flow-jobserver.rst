Sequencer flow lost to a parallel sign-off
==========================================

The first clean-clone run of .ci/run with the five configurations started at once (`make test`,
which runs them under `make -j`) left the three flow rows of signoff/jinfirpa.toml "not measured":
the flow stopped at its floorplan step with "No rule to make target 2_1_floorplan.sdc".

Cause: flow/run.sh calls the OpenROAD flow's make, which took the jobserver that the sign-off's
parallel make passed down through MAKEFLAGS, so it ran its steps in parallel and raced the rule
that writes the floorplan's SDC.

Fix: flow/run.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL before it runs the flow's make. The flow
then passed under a parent `make -j4`, and the next clean-clone run (commit 0b0a19a) measured all
three rows (setup slack 0.347 ns, hold slack 0.068 ns, no violation).
