* sequencer outputs at their burst levels, through the standard cells' 1 kohm
* The precharge is released and the taps enabled once the delay lines are full, as in a burst.
* clk_en starts low and rises at 100 ps, before the first ph2 pulse retimes it, as a burst starts
* from sleep. Held high from time zero with every phase stopped, it leaves the flip-flops' hold
* nodes undriven and the clock buffer's enable latch without an input, and the operating point of
* some mismatch samples fails.
vdiv div_s 0 {vdd}
vclk clk_s 0 pwl(0 0 100p 0 150p {vdd})
vpre pre_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+50p} 0)
vtap tap_s 0 pwl(0 0 {t_release+2.2n} 0 {t_release+2.25n} {vdd})
rdiv div_s div_en 1k
rclk clk_s clk_en 1k
rpre pre_s pre_en 1k
rtap tap_s tap_en 1k
