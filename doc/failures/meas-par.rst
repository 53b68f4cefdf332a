Measures that voided a run
==========================

The wake bench measured the outputs' common mode with `.meas ... find par('(v(outp)+v(outn))/2')`.
ngspice turns par() into a hidden node, which the bench's .save left out, so the measure failed and
the sign-off tool voided the run after seven minutes of CPU.

Cause: par() in a .meas with a restricted .save.

Fix: the benches measure each output on its own and combine them in a .meas param line.
