* Clock buffer and nine tap slices
* stop_ns 17

.include corner.inc
.include stim.inc
.include ../../cells/tspc_ff.sp
.include ../../cells/upmux.sp
.include ../../cells/tapslice.sp
.include ../../cells/clkbuf.sp
.include tapload.sp
.include wires.inc

.options reltol=1e-3

* supply
vvdd vddd vss {vdd}
vvss vss 0 0
vvdda vdda vss {vdd}

* clocks
xclk ph0 ph1 ph2 ph3 clk_en vddd vss p0 p1 p2 p3 clk_i clk_q sleep clkbuf

* slices and their tap driver inputs
xs1 din_i din_q clk_i clk_q sleep p0 p1 p2 p3 vddd vss vddd vss qi1 qq1 rfp1 rfn1 tapslice
xlp1 rfp1 vdda vss tapload units=1
xln1 rfn1 vdda vss tapload units=1
xs2 qi1 qq1 clk_i clk_q sleep p0 p1 p2 p3 vddd vss vddd vss qi2 qq2 rfp2 rfn2 tapslice
xlp2 rfp2 vdda vss tapload units=3
xln2 rfn2 vdda vss tapload units=3
xs3 qi2 qq2 clk_i clk_q sleep p0 p1 p2 p3 vddd vddd vddd vss qi3 qq3 rfp3 rfn3 tapslice
xlp3 rfp3 vdda vss tapload units=5
xln3 rfn3 vdda vss tapload units=5
xs4 qi3 qq3 clk_i clk_q sleep p0 p1 p2 p3 vddd vddd vddd vss qi4 qq4 rfp4 rfn4 tapslice
xlp4 rfp4 vdda vss tapload units=7
xln4 rfn4 vdda vss tapload units=7
xs5 qi4 qq4 clk_i clk_q sleep p0 p1 p2 p3 vddd vddd vddd vss qi5 qq5 rfp5 rfn5 tapslice
xlp5 rfp5 vdda vss tapload units=8
xln5 rfn5 vdda vss tapload units=8
xs6 qi5 qq5 clk_i clk_q sleep p0 p1 p2 p3 vddd vss vddd vss qi6 qq6 rfp6 rfn6 tapslice
xlp6 rfp6 vdda vss tapload units=7
xln6 rfn6 vdda vss tapload units=7
xs7 qi6 qq6 clk_i clk_q sleep p0 p1 p2 p3 vddd vss vddd vss qi7 qq7 rfp7 rfn7 tapslice
xlp7 rfp7 vdda vss tapload units=5
xln7 rfn7 vdda vss tapload units=5
xs8 qi7 qq7 clk_i clk_q sleep p0 p1 p2 p3 vddd vss vddd vss qi8 qq8 rfp8 rfn8 tapslice
xlp8 rfp8 vdda vss tapload units=3
xln8 rfn8 vdda vss tapload units=3
xs9 qi8 qq8 clk_i clk_q sleep p0 p1 p2 p3 vddd vss vddd vss qi9 qq9 rfp9 rfn9 tapslice
xlp9 rfp9 vdda vss tapload units=1
xln9 rfn9 vdda vss tapload units=1

* start the enable retiming latch asleep, as after a long sleep
.ic v(xclk.en_r)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ph0 ph1 ph2 ph3 p0 p1 p2 p3 clk_i clk_q din_i din_q sleep qi1 qq1 xs1.i xs1.ib xs1.q xs1.qb rfp1 rfn1 qi2 qq2 xs2.i xs2.ib xs2.q xs2.qb rfp2 rfn2 qi3 qq3 xs3.i xs3.ib xs3.q xs3.qb rfp3 rfn3 qi4 qq4 xs4.i xs4.ib xs4.q xs4.qb rfp4 rfn4 qi5 qq5 xs5.i xs5.ib xs5.q xs5.qb rfp5 rfn5 qi6 qq6 xs6.i xs6.ib xs6.q xs6.qb rfp6 rfn6 qi7 qq7 xs7.i xs7.ib xs7.q xs7.qb rfp7 rfn7 qi8 qq8 xs8.i xs8.ib xs8.q xs8.qb rfp8 rfn8 qi9 qq9 xs9.i xs9.ib xs9.q xs9.qb rfp9 rfn9 xs5.xmux.a0 xs5.xmux.a1 xs5.xmux.a2 xs5.xmux.a3 xs5.xmux.sp xs5.xmux.dp xs5.xmux.dp1 xs5.xmux.dp2 xs5.xmux.e0 xs5.xmux.e1 xs5.xmux.e2 xs5.xmux.e3 xs5.xmux.sn xs5.xmux.dn xs5.xmux.dn1 xs5.xmux.dn2 vvdd#branch
tran 10p 17n
linearize
wrdata chain.txt ph0 ph1 ph2 ph3 p0 p1 p2 p3 clk_i clk_q din_i din_q sleep qi1 qq1 xs1.i xs1.ib xs1.q xs1.qb rfp1 rfn1 qi2 qq2 xs2.i xs2.ib xs2.q xs2.qb rfp2 rfn2 qi3 qq3 xs3.i xs3.ib xs3.q xs3.qb rfp3 rfn3 qi4 qq4 xs4.i xs4.ib xs4.q xs4.qb rfp4 rfn4 qi5 qq5 xs5.i xs5.ib xs5.q xs5.qb rfp5 rfn5 qi6 qq6 xs6.i xs6.ib xs6.q xs6.qb rfp6 rfn6 qi7 qq7 xs7.i xs7.ib xs7.q xs7.qb rfp7 rfn7 qi8 qq8 xs8.i xs8.ib xs8.q xs8.qb rfp8 rfn8 qi9 qq9 xs9.i xs9.ib xs9.q xs9.qb rfp9 rfn9 xs5.xmux.a0 xs5.xmux.a1 xs5.xmux.a2 xs5.xmux.a3 xs5.xmux.sp xs5.xmux.dp xs5.xmux.dp1 xs5.xmux.dp2 xs5.xmux.e0 xs5.xmux.e1 xs5.xmux.e2 xs5.xmux.e3 xs5.xmux.sn xs5.xmux.dn xs5.xmux.dn1 xs5.xmux.dn2 vvdd#branch
.endc

.end
