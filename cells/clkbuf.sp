* Clock and phase buffer

.subckt clkbuf ph0 ph1 ph2 ph3 clk_en vddd vss p0 p1 p2 p3 clk_i clk_q sleep

* retime clk_en while ph2 is high
* Every enable latch is also cleared at once while clk_en is low, because the clocks may stop with a
* phase high, which would hold its latch closed and its phase on. The taps are already idle then.
xmprc lr clk_en vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clear, beats the keeper's 0.15 um stack
xmpra r_a clk_en vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ same as the phase latches
xmprb lr ph2_b r_a vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ open while ph2 is high
xmnrb lr ph2 r_b vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ open while ph2 is high
xmnra r_b clk_en vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ half of the pmos
xmprd en_r lr vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the phase 0 latch and the keeper
xmnrd en_r lr vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of the pmos
xmpre r_c en_r vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum size
xmprf lr ph2 r_c vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper closes while ph2 is low
xmnrf lr ph2_b r_d vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper closes while ph2 is low
xmnre r_d en_r vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum size

* gate phase 0, each latch takes the enable of the phase before it
xmpl0a ph0_b ph0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ closes the latch input quickly
xmnl0a ph0_b ph0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of the pmos
xmpl0b lp0a en_r vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ latch input, short set-up so a late enable still gives a whole pulse
xmpl0c lb0 ph0 lp0a vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ open while ph0 is low
xmnl0c lb0 ph0_b ln0a vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ open while ph0 is low
xmnl0b ln0a en_r vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ half of the pmos
xmpl0g lb0 clk_en vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clear, outruns the input stack once the latch before it clears
xmpl0d en0 lb0 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the NAND and the keeper
xmnl0d en0 lb0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of the pmos
xmpl0e lp0b en0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum size
xmpl0f lb0 ph0_b lp0b vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper closes while ph0 is high
xmnl0f lb0 ph0 ln0b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper closes while ph0 is high
xmnl0e ln0b en0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum size
xmpg0a g0 ph0 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ first stage of the chain
xmpg0b g0 en0 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as xmpg0a
xmng0a g0 ph0 gs0 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ phase next to the output
xmng0b gs0 en0 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stack of two

* buffer phase 0
xmpb01 b01 g0 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, this and the next stage set the lead of the clocks
xmnb01 b01 g0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of the pmos
xmpb02 b02 b01 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmpb01
xmnb02 b02 b01 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of the pmos
xmpb03 b03 b02 vddd vddd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ fanout of about 3 per stage
xmnb03 b03 b02 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ half of the pmos
xmpb04 b04 b03 vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fanout of about 3 per stage
xmnb04 b04 b03 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of the pmos
xmpb05 p0 b04 vddd vddd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 18 NAND inputs and 150 um of wire
xmnb05 p0 b04 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half of the pmos

* gate phase 1
xmpl1a ph1_b ph1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ closes the latch input quickly
xmnl1a ph1_b ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of the pmos
xmpl1b lp1a en0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ latch input, short set-up so a late enable still gives a whole pulse
xmpl1c lb1 ph1 lp1a vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ open while ph1 is low
xmnl1c lb1 ph1_b ln1a vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ open while ph1 is low
xmnl1b ln1a en0 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ half of the pmos
xmpl1g lb1 clk_en vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clear, outruns the input stack once the latch before it clears
xmpl1d en1 lb1 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the NAND and the keeper
xmnl1d en1 lb1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of the pmos
xmpl1e lp1b en1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum size
xmpl1f lb1 ph1_b lp1b vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper closes while ph1 is high
xmnl1f lb1 ph1 ln1b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper closes while ph1 is high
xmnl1e ln1b en1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum size
xmpg1a g1 ph1 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ first stage of the chain
xmpg1b g1 en1 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as xmpg1a
xmng1a g1 ph1 gs1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ phase next to the output
xmng1b gs1 en1 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stack of two

* buffer phase 1
xmpb11 b11 g1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, this and the next stage set the lead of the clocks
xmnb11 b11 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of the pmos
xmpb12 b12 b11 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmpb11
xmnb12 b12 b11 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of the pmos
xmpb13 b13 b12 vddd vddd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ fanout of about 3 per stage
xmnb13 b13 b12 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ half of the pmos
xmpb14 b14 b13 vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fanout of about 3 per stage
xmnb14 b14 b13 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of the pmos
xmpb15 p1 b14 vddd vddd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 18 NAND inputs and 150 um of wire
xmnb15 p1 b14 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half of the pmos

* gate phase 2
xmpl2a ph2_b ph2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ closes the latch input quickly
xmnl2a ph2_b ph2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of the pmos
xmpl2b lp2a en1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ latch input, short set-up so a late enable still gives a whole pulse
xmpl2c lb2 ph2 lp2a vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ open while ph2 is low
xmnl2c lb2 ph2_b ln2a vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ open while ph2 is low
xmnl2b ln2a en1 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ half of the pmos
xmpl2g lb2 clk_en vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clear, outruns the input stack once the latch before it clears
xmpl2d en2 lb2 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the NAND and the keeper
xmnl2d en2 lb2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of the pmos
xmpl2e lp2b en2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum size
xmpl2f lb2 ph2_b lp2b vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper closes while ph2 is high
xmnl2f lb2 ph2 ln2b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper closes while ph2 is high
xmnl2e ln2b en2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum size
xmpg2a g2 ph2 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ first stage of the chain
xmpg2b g2 en2 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as xmpg2a
xmng2a g2 ph2 gs2 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ phase next to the output
xmng2b gs2 en2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stack of two

* buffer phase 2
xmpb21 b21 g2 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, this and the next stage set the lead of the clocks
xmnb21 b21 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of the pmos
xmpb22 b22 b21 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmpb21
xmnb22 b22 b21 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of the pmos
xmpb23 b23 b22 vddd vddd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ fanout of about 3 per stage
xmnb23 b23 b22 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ half of the pmos
xmpb24 b24 b23 vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fanout of about 3 per stage
xmnb24 b24 b23 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of the pmos
xmpb25 p2 b24 vddd vddd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 18 NAND inputs and 150 um of wire
xmnb25 p2 b24 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half of the pmos

* gate phase 3
xmpl3a ph3_b ph3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ closes the latch input quickly
xmnl3a ph3_b ph3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of the pmos
xmpl3b lp3a en2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ latch input, short set-up so a late enable still gives a whole pulse
xmpl3c lb3 ph3 lp3a vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ open while ph3 is low
xmnl3c lb3 ph3_b ln3a vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ open while ph3 is low
xmnl3b ln3a en2 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ half of the pmos
xmpl3g lb3 clk_en vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clear, outruns the input stack once the latch before it clears
xmpl3d en3 lb3 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the NAND and the keeper
xmnl3d en3 lb3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of the pmos
xmpl3e lp3b en3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum size
xmpl3f lb3 ph3_b lp3b vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper closes while ph3 is high
xmnl3f lb3 ph3 ln3b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper closes while ph3 is high
xmnl3e ln3b en3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum size
xmpg3a g3 ph3 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ first stage of the chain
xmpg3b g3 en3 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as xmpg3a
xmng3a g3 ph3 gs3 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ phase next to the output
xmng3b gs3 en3 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stack of two

* buffer phase 3
xmpb31 b31 g3 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, this and the next stage set the lead of the clocks
xmnb31 b31 g3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of the pmos
xmpb32 b32 b31 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmpb31
xmnb32 b32 b31 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of the pmos
xmpb33 b33 b32 vddd vddd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ fanout of about 3 per stage
xmnb33 b33 b32 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ half of the pmos
xmpb34 b34 b33 vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fanout of about 3 per stage
xmnb34 b34 b33 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of the pmos
xmpb35 p3 b34 vddd vddd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 18 NAND inputs and 150 um of wire
xmnb35 p3 b34 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half of the pmos

* make clk_i from the gated phases 1 and 3
xmpcia ci1 g1 vddd vddd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ tracks the first phase inverter
xmpcib ci1 g3 vddd vddd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ same as xmpcia
xmncia ci1 g1 cis vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ stack of two at 1.4 um, split in two
xmncib cis g3 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ same as xmncia
xmncic ci1 g3 cit vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ reversed order, g1 and g3 each see the same mean position
xmncid cit g1 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ same as xmncic
xmpci2 ci2 ci1 vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tracks the second phase stage
xmnci2 ci2 ci1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of the pmos
xmpci3 clk_i ci2 vddd vddd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ nine clock pins and 150 um of wire
xmnci3 clk_i ci2 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half of the pmos

* make clk_q from the gated phases 0 and 2
xmpcqa cq1 g0 vddd vddd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ tracks the first phase inverter
xmpcqb cq1 g2 vddd vddd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ same as xmpcqa
xmncqa cq1 g0 cqs vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ stack of two at 1.4 um, split in two
xmncqb cqs g2 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ same as xmncqa
xmncqc cq1 g2 cqt vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ reversed order, g0 and g2 each see the same mean position
xmncqd cqt g0 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ same as xmncqc
xmpcq2 cq2 cq1 vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tracks the second phase stage
xmncq2 cq2 cq1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of the pmos
xmpcq3 clk_q cq2 vddd vddd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ nine clock pins and 150 um of wire
xmncq3 clk_q cq2 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half of the pmos

* buffer sleep
xmps1 s1 clk_en vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xmns1 s1 clk_en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum size
xmps2 s2 s1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static
xmns2 s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
xmps3 sleep s2 vddd vddd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 18 clamp gates and 150 um of wire
xmns3 sleep s2 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ about half of the pmos

.ends clkbuf
