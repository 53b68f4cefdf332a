* Up-conversion multiplexer

.subckt upmux i ib q qb p0 p1 p2 p3 tap_en idle vddd vss rfp rfn

* invert idle
xmpi idle_b idle vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xmni idle_b idle vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum size

* force the idle levels while tap_en is low
xmpk0 kp0 idle_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static NOR, minimum size
xmpk1 kp tap_en kp0 vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static NOR, minimum size
xmnk0 kp idle_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static NOR, minimum size
xmnk1 kp tap_en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static NOR, minimum size
xmpk2 kn0 idle vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static NOR, minimum size
xmpk3 kn tap_en kn0 vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static NOR, minimum size
xmnk2 kn idle vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static NOR, minimum size
xmnk3 kn tap_en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static NOR, minimum size

* p side, one NAND2 per phase
xmpa0 a0 p0 vddd vddd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ 1.5 times the first cut, so a0 settles well within a slot at ss_hot
xmpb0 a0 i vddd vddd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ data is settled before its phase rises, a quarter of the phase pmos
xmna0 a0 p0 sa0 vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ phase next to the output, the data side is settled
xmnb0 sa0 i vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ stack of two, twice the width of one nmos
xmpa1 a1 p1 vddd vddd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ as slot 0
xmpb1 a1 qb vddd vddd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ as slot 0
xmna1 a1 p1 sa1 vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ as slot 0
xmnb1 sa1 qb vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ as slot 0
xmpa2 a2 p2 vddd vddd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ as slot 0
xmpb2 a2 ib vddd vddd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ as slot 0
xmna2 a2 p2 sa2 vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ as slot 0
xmnb2 sa2 ib vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ as slot 0
xmpa3 a3 p3 vddd vddd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ as slot 0
xmpb3 a3 q vddd vddd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ as slot 0
xmna3 a3 p3 sa3 vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ as slot 0
xmnb3 sa3 q vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ as slot 0

* combine the p side slots
xmpc0 sp a0 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as each stack, so sp settles well within a slot at the slow corners
xmpc1 sp a1 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmpc0
xmpc2 sp a2 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmpc0
xmpc3 sp a3 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmpc0
xmnc0 sp a0 tc0 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stack of four at four times the unit nmos, split in two, twice the first cut
xmnc1 tc0 a1 tc1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmnc0
xmnc2 tc1 a2 tc2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmnc0
xmnc3 tc2 a3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmnc0
xmnc4 sp a3 tc3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reversed order, every slot sees the same mean position
xmnc5 tc3 a2 tc4 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmnc4
xmnc6 tc4 a1 tc5 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmnc4
xmnc7 tc5 a0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmnc4

* select data or idle on the p side
xmpd0 td0 sp vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stack of two at twice the unit pmos, doubled with the NAND4
xmpd1 td0 tap_en vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xmpd0
xmpd2 dp kp td0 vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ always on in operation, so idle does not change the timing
xmnd0 dp sp td1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stack of two at twice the unit nmos
xmnd1 td1 tap_en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmnd0
xmnd2 dp kp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ idle level is static, small

* drive the p side, three inverters
xmpo1 dp1 dp vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ doubled with the select stage
xmno1 dp1 dp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of the pmos
xmpo2 dp2 dp1 vddd vddd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ fanout of three
xmno2 dp2 dp1 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ half of the pmos
xmpo3 rfp dp2 vddd vddd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 50 fF under 60 ps at ss_cold
xmno3 rfp dp2 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half of the pmos

* n side, one NAND2 per phase
xmpe0 e0 p0 vddd vddd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side
xmpf0 e0 ib vddd vddd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ mirror of the p side
xmne0 e0 p0 se0 vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side
xmnf0 se0 ib vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side
xmpe1 e1 p1 vddd vddd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side
xmpf1 e1 q vddd vddd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ mirror of the p side
xmne1 e1 p1 se1 vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side
xmnf1 se1 q vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side
xmpe2 e2 p2 vddd vddd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side
xmpf2 e2 i vddd vddd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ mirror of the p side
xmne2 e2 p2 se2 vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side
xmnf2 se2 i vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side
xmpe3 e3 p3 vddd vddd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side
xmpf3 e3 qb vddd vddd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ mirror of the p side
xmne3 e3 p3 se3 vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side
xmnf3 se3 qb vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ mirror of the p side

* combine the n side slots
xmpg0 sn e0 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmpc0
xmpg1 sn e1 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmpg0
xmpg2 sn e2 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmpg0
xmpg3 sn e3 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmpg0
xmng0 sn e0 tg0 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stack of four at four times the unit nmos, split in two, twice the first cut
xmng1 tg0 e1 tg1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmng0
xmng2 tg1 e2 tg2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmng0
xmng3 tg2 e3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmng0
xmng4 sn e3 tg3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reversed order, every slot sees the same mean position
xmng5 tg3 e2 tg4 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmng4
xmng6 tg4 e1 tg5 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmng4
xmng7 tg5 e0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmng4

* select data or idle on the n side
xmph0 th0 sn vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stack of two at twice the unit pmos, doubled with the NAND4
xmph1 th0 tap_en vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xmph0
xmph2 dn kn th0 vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ always on in operation, so idle does not change the timing
xmnh0 dn sn th1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stack of two at twice the unit nmos
xmnh1 th1 tap_en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmnh0
xmnh2 dn kn vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ idle level is static, small

* drive the n side, three inverters
xmpn1 dn1 dn vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror of the p side
xmnn1 dn1 dn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of the pmos
xmpn2 dn2 dn1 vddd vddd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ fanout of three
xmnn2 dn2 dn1 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ half of the pmos
xmpn3 rfn dn2 vddd vddd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 50 fF under 60 ps at ss_cold
xmnn3 rfn dn2 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half of the pmos

* align the crossings of the two sides
xmpx1 dp1 dn1 vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 40 % of the inverter it fights, pulls the late side along
xmnx1 dp1 dn1 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ half of the pmos
xmpx2 dn1 dp1 vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ same as xmpx1
xmnx2 dn1 dp1 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ same as xmnx1
xmpx3 dp2 dn2 vddd vddd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ half of the inverter it fights, holds the crossing at ss_cold
xmnx3 dp2 dn2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ half of the pmos
xmpx4 dn2 dp2 vddd vddd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ same as xmpx3
xmnx4 dn2 dp2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as xmnx3

.ends upmux
