* Tap slice

.subckt tapslice di dq clk_i clk_q sleep p0 p1 p2 p3 tap_en idle vddd vss qi qq rfp rfn

* retime both lines
xffi di clk_i sleep vddd vss qi ib tspc_ff
xffq dq clk_q sleep vddd vss qq qb tspc_ff

* match the true outputs to the qb inverters
xmnit qi vddd i vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ pass gate matches the qb inverter's delay, wide so that i settles as fast as ib
xmpit qi vss i vddd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ balances the rising edge through the pass gate
xmnqt qq vddd q vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ same as xmnit
xmpqt qq vss q vddd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ same as xmpit

* up-convert
xmux i ib q qb p0 p1 p2 p3 tap_en idle vddd vss rfp rfn upmux

.ends tapslice
