* Tap slice

.subckt tapslice di dq clk_i clk_q sleep p0 p1 p2 p3 tap_en idle vddd vss qi qq rfp rfn

* retime both lines
xffi di clk_i sleep vddd vss qi ib tspc_ff
xffq dq clk_q sleep vddd vss qq qb tspc_ff

* match the true outputs to the qb inverters
xmnit qi vddd i vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ pass gate matches the qb inverter's delay
xmpit qi vss i vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ balances the rising edge through the pass gate
xmnqt qq vddd q vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ same as xmnit
xmpqt qq vss q vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as xmpit

* up-convert
xmux i ib q qb p0 p1 p2 p3 tap_en idle vddd vss rfp rfn upmux

.ends tapslice
