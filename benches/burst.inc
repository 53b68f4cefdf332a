* sequencer outputs at their burst levels, through the standard cells' 1 kohm
* The precharge is released and the taps enabled once the delay lines are full, as in a burst.
vdiv div_s 0 {vdd}
vclk clk_s 0 {vdd}
vpre pre_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+50p} 0)
vtap tap_s 0 pwl(0 0 {t_release+2.2n} 0 {t_release+2.25n} {vdd})
rdiv div_s div_en 1k
rclk clk_s clk_en 1k
rpre pre_s pre_en 1k
rtap tap_s tap_en 1k
