* Clock buffer and nine tap slices asleep
* stop_ns 2000

.include corner.inc
.include stim.inc
.include ../../cells/tspc_ff.sp
.include ../../cells/upmux.sp
.include ../../cells/tapslice.sp
.include ../../cells/clkbuf.sp
.include tapload.sp
.include wires.inc

.options reltol=1e-3

* supplies
vvdd vddd vss {vdd}
vvss vss 0 0
vvdda vdda vss {vdd}

* hold tap_en low
vtap tap_en vss 0

* clocks
xclk ph0 ph1 ph2 ph3 clk_en vddd vss p0 p1 p2 p3 clk_i clk_q sleep clkbuf

* slices and their tap driver inputs
xs1 din_i din_q clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi1 qq1 rfp1 rfn1 tapslice
xlp1 rfp1 vdda vss tapload units=1
xln1 rfn1 vdda vss tapload units=1
xs2 qi1 qq1 clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi2 qq2 rfp2 rfn2 tapslice
xlp2 rfp2 vdda vss tapload units=3
xln2 rfn2 vdda vss tapload units=3
xs3 qi2 qq2 clk_i clk_q sleep p0 p1 p2 p3 tap_en vddd vddd vss qi3 qq3 rfp3 rfn3 tapslice
xlp3 rfp3 vdda vss tapload units=5
xln3 rfn3 vdda vss tapload units=5
xs4 qi3 qq3 clk_i clk_q sleep p0 p1 p2 p3 tap_en vddd vddd vss qi4 qq4 rfp4 rfn4 tapslice
xlp4 rfp4 vdda vss tapload units=7
xln4 rfn4 vdda vss tapload units=7
xs5 qi4 qq4 clk_i clk_q sleep p0 p1 p2 p3 tap_en vddd vddd vss qi5 qq5 rfp5 rfn5 tapslice
xlp5 rfp5 vdda vss tapload units=8
xln5 rfn5 vdda vss tapload units=8
xs6 qi5 qq5 clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi6 qq6 rfp6 rfn6 tapslice
xlp6 rfp6 vdda vss tapload units=7
xln6 rfn6 vdda vss tapload units=7
xs7 qi6 qq6 clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi7 qq7 rfp7 rfn7 tapslice
xlp7 rfp7 vdda vss tapload units=5
xln7 rfn7 vdda vss tapload units=5
xs8 qi7 qq7 clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi8 qq8 rfp8 rfn8 tapslice
xlp8 rfp8 vdda vss tapload units=3
xln8 rfn8 vdda vss tapload units=3
xs9 qi8 qq8 clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi9 qq9 rfp9 rfn9 tapslice
xlp9 rfp9 vdda vss tapload units=1
xln9 rfn9 vdda vss tapload units=1

* start the dynamic nodes at mid-rail
.ic v(xs1.xffi.s)={vdd/2} v(xs1.xffi.y)={vdd/2} v(xs1.xffi.x)={vdd/2} v(xs1.xffq.s)={vdd/2} v(xs1.xffq.y)={vdd/2} v(xs1.xffq.x)={vdd/2} v(xs2.xffi.s)={vdd/2} v(xs2.xffi.y)={vdd/2} v(xs2.xffi.x)={vdd/2} v(xs2.xffq.s)={vdd/2} v(xs2.xffq.y)={vdd/2} v(xs2.xffq.x)={vdd/2} v(xs3.xffi.s)={vdd/2} v(xs3.xffi.y)={vdd/2} v(xs3.xffi.x)={vdd/2} v(xs3.xffq.s)={vdd/2} v(xs3.xffq.y)={vdd/2} v(xs3.xffq.x)={vdd/2} v(xs4.xffi.s)={vdd/2} v(xs4.xffi.y)={vdd/2} v(xs4.xffi.x)={vdd/2} v(xs4.xffq.s)={vdd/2} v(xs4.xffq.y)={vdd/2} v(xs4.xffq.x)={vdd/2} v(xs5.xffi.s)={vdd/2} v(xs5.xffi.y)={vdd/2} v(xs5.xffi.x)={vdd/2} v(xs5.xffq.s)={vdd/2} v(xs5.xffq.y)={vdd/2} v(xs5.xffq.x)={vdd/2} v(xs6.xffi.s)={vdd/2} v(xs6.xffi.y)={vdd/2} v(xs6.xffi.x)={vdd/2} v(xs6.xffq.s)={vdd/2} v(xs6.xffq.y)={vdd/2} v(xs6.xffq.x)={vdd/2} v(xs7.xffi.s)={vdd/2} v(xs7.xffi.y)={vdd/2} v(xs7.xffi.x)={vdd/2} v(xs7.xffq.s)={vdd/2} v(xs7.xffq.y)={vdd/2} v(xs7.xffq.x)={vdd/2} v(xs8.xffi.s)={vdd/2} v(xs8.xffi.y)={vdd/2} v(xs8.xffi.x)={vdd/2} v(xs8.xffq.s)={vdd/2} v(xs8.xffq.y)={vdd/2} v(xs8.xffq.x)={vdd/2} v(xs9.xffi.s)={vdd/2} v(xs9.xffi.y)={vdd/2} v(xs9.xffi.x)={vdd/2} v(xs9.xffq.s)={vdd/2} v(xs9.xffq.y)={vdd/2} v(xs9.xffq.x)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xs1.xffi.s xs1.xffi.y xs1.xffi.x xs1.xffq.s xs1.xffq.y xs1.xffq.x xs2.xffi.s xs2.xffi.y xs2.xffi.x xs2.xffq.s xs2.xffq.y xs2.xffq.x xs3.xffi.s xs3.xffi.y xs3.xffi.x xs3.xffq.s xs3.xffq.y xs3.xffq.x xs4.xffi.s xs4.xffi.y xs4.xffi.x xs4.xffq.s xs4.xffq.y xs4.xffq.x xs5.xffi.s xs5.xffi.y xs5.xffi.x xs5.xffq.s xs5.xffq.y xs5.xffq.x xs6.xffi.s xs6.xffi.y xs6.xffi.x xs6.xffq.s xs6.xffq.y xs6.xffq.x xs7.xffi.s xs7.xffi.y xs7.xffi.x xs7.xffq.s xs7.xffq.y xs7.xffq.x xs8.xffi.s xs8.xffi.y xs8.xffi.x xs8.xffq.s xs8.xffq.y xs8.xffq.x xs9.xffi.s xs9.xffi.y xs9.xffi.x xs9.xffq.s xs9.xffq.y xs9.xffq.x p0 p1 p2 p3 clk_i clk_q sleep rfp1 rfn1 rfp2 rfn2 rfp3 rfn3 rfp4 rfn4 rfp5 rfn5 rfp6 rfn6 rfp7 rfn7 rfp8 rfn8 rfp9 rfn9 vvdd#branch
tran 20p 2u 0 1n
wrdata sleep.txt xs1.xffi.s xs1.xffi.y xs1.xffi.x xs1.xffq.s xs1.xffq.y xs1.xffq.x xs2.xffi.s xs2.xffi.y xs2.xffi.x xs2.xffq.s xs2.xffq.y xs2.xffq.x xs3.xffi.s xs3.xffi.y xs3.xffi.x xs3.xffq.s xs3.xffq.y xs3.xffq.x xs4.xffi.s xs4.xffi.y xs4.xffi.x xs4.xffq.s xs4.xffq.y xs4.xffq.x xs5.xffi.s xs5.xffi.y xs5.xffi.x xs5.xffq.s xs5.xffq.y xs5.xffq.x xs6.xffi.s xs6.xffi.y xs6.xffi.x xs6.xffq.s xs6.xffq.y xs6.xffq.x xs7.xffi.s xs7.xffi.y xs7.xffi.x xs7.xffq.s xs7.xffq.y xs7.xffq.x xs8.xffi.s xs8.xffi.y xs8.xffi.x xs8.xffq.s xs8.xffq.y xs8.xffq.x xs9.xffi.s xs9.xffi.y xs9.xffi.x xs9.xffq.s xs9.xffq.y xs9.xffq.x p0 p1 p2 p3 clk_i clk_q sleep rfp1 rfn1 rfp2 rfn2 rfp3 rfn3 rfp4 rfn4 rfp5 rfn5 rfp6 rfn6 rfp7 rfn7 rfp8 rfn8 rfp9 rfn9 vvdd#branch
.endc

.end
