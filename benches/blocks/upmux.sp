* Up-conversion multiplexers on the clock buffer
* stop_ns 12

.include corner.inc
.include stim.inc
.include ../../cells/upmux.sp
.include ../../cells/clkbuf.sp
.include tapload.sp
.include wires.inc

.options reltol=1e-3

* supplies
vvdd vddd vss {vdd}
vvss vss 0 0
vvdda vdda vss {vdd}

* drop tap_en for the idle check
vtap tap_en_src vss pwl(0 0 1.98n 0 2.02n {vdd} 8.98n {vdd} 9.02n 0)
rtap tap_en_src tap_en 100

* clocks
xclk ph0 ph1 ph2 ph3 clk_en vddd vss p0 p1 p2 p3 clk_i clk_q sleep clkbuf

* split the streams
.subckt split in vddd vss t c
xp1 c in vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xn1 c in vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp2 t c vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xn2 t c vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends split
xsi din_i vddd vss i ib split
xsq din_q vddd vss q qb split

* multiplexers and their tap driver inputs
xm1 i ib q qb p0 p1 p2 p3 tap_en vss vddd vss rfp1 rfn1 upmux
xlp1 rfp1 vdda vss tapload units=1
xln1 rfn1 vdda vss tapload units=1
xm2 i ib q qb p0 p1 p2 p3 tap_en vss vddd vss rfp2 rfn2 upmux
xlp2 rfp2 vdda vss tapload units=3
xln2 rfn2 vdda vss tapload units=3
xm3 i ib q qb p0 p1 p2 p3 tap_en vddd vddd vss rfp3 rfn3 upmux
xlp3 rfp3 vdda vss tapload units=5
xln3 rfn3 vdda vss tapload units=5
xm4 i ib q qb p0 p1 p2 p3 tap_en vddd vddd vss rfp4 rfn4 upmux
xlp4 rfp4 vdda vss tapload units=7
xln4 rfn4 vdda vss tapload units=7
xm5 i ib q qb p0 p1 p2 p3 tap_en vddd vddd vss rfp5 rfn5 upmux
xlp5 rfp5 vdda vss tapload units=8
xln5 rfn5 vdda vss tapload units=8
xm6 i ib q qb p0 p1 p2 p3 tap_en vss vddd vss rfp6 rfn6 upmux
xlp6 rfp6 vdda vss tapload units=7
xln6 rfn6 vdda vss tapload units=7
xm7 i ib q qb p0 p1 p2 p3 tap_en vss vddd vss rfp7 rfn7 upmux
xlp7 rfp7 vdda vss tapload units=5
xln7 rfn7 vdda vss tapload units=5
xm8 i ib q qb p0 p1 p2 p3 tap_en vss vddd vss rfp8 rfn8 upmux
xlp8 rfp8 vdda vss tapload units=3
xln8 rfn8 vdda vss tapload units=3
xm9 i ib q qb p0 p1 p2 p3 tap_en vss vddd vss rfp9 rfn9 upmux
xlp9 rfp9 vdda vss tapload units=1
xln9 rfn9 vdda vss tapload units=1

* start the enable retiming latch asleep, as after a long sleep
.ic v(xclk.en_r)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ph0 ph1 ph2 ph3 p0 p1 p2 p3 i ib q qb tap_en xclk.g0 xclk.b01 xclk.b02 xclk.b03 xclk.b04 xclk.g1 xclk.b11 xclk.b12 xm5.a0 xm5.a1 xm5.sp xm5.dp xm5.dp1 xm5.dp2 xm5.e0 xm5.e1 xm5.sn xm5.dn rfp5 rfn5 rfp4 rfn4 rfp1 rfn1 vvdd#branch
tran 10p 12n
linearize
wrdata upmux.txt ph0 ph1 ph2 ph3 p0 p1 p2 p3 i ib q qb tap_en xclk.g0 xclk.b01 xclk.b02 xclk.b03 xclk.b04 xclk.g1 xclk.b11 xclk.b12 xm5.a0 xm5.a1 xm5.sp xm5.dp xm5.dp1 xm5.dp2 xm5.e0 xm5.e1 xm5.sn xm5.dn rfp5 rfn5 rfp4 rfn4 rfp1 rfn1 vvdd#branch
.endc

.end
