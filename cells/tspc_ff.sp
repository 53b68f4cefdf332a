* TSPC flip-flop

.subckt tspc_ff d clk sleep vddd vss q qb

* sample d while clk is low
xmp1 pa d vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-up stack sets x settling before the rising edge
xmp2 x clk pa vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmp1, the stack of two needs both
xmn3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ single device, balances the stack of two pmos

* evaluate on the rising edge
xmp4 y clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak precharge limits the glitch on s at the falling edge
xmn5 y x nb vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ stack of two discharges y fast at ss_cold
xmn6 nb clk vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ same as xmn5

* hold stage, s is undriven while clk is low
xmp7 s y vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the rising clock-to-q
xmn8 s y nc vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ stack of two matches xmp7
xmn9 nc clk vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ same as xmn8

* clamp s in sleep
xmn10 s sleep vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, only has to win against leakage

* buffer the outputs
xmp11 q s vddd vddd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ drives the next d, the qb inverter and the pass gate, so the data settles before its phase
xmn11 q s vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ half of xmp11
xmp12 qb q vddd vddd sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u $ two NAND inputs and 10 fF of drawn wire through both rows
xmn12 qb q vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ half of xmp12

.ends tspc_ff
