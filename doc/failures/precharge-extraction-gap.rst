Precharge extraction that never finished
========================================

The first `signoff run signoff/precharge.toml` on the drawn precharge sat in Magic's ext2spice for
more than 15 minutes without a verdict and was stopped by hand.

Cause: a gap of 0.03 um in Metal2 beside the pmos strips of the transmission gates. Magic
extracted it as an infinite coupling capacitance, and ext2spice looped on it.

Fix: the gap is closed, and the extraction takes seconds. A hang would still fail the sign-off on
its time-out rather than pass.
