* Precharge settling from a rail
* stop_ns 8000

.include corner.inc
.include ../../cells/pacore.sp
.include ../../cells/precharge.sp

.options reltol=1e-3

* supplies
vvdd vdd 0 {vdd}

* asleep, divider and gates on
vdiv div_en 0 {vdd}
vpre pre_en 0 {vdd}

* bottom plates at their sleep pattern
xpa 0 0 vdd vdd vdd 0 0 0 0 vdd vdd 0 0 0 vdd vdd vdd vdd vdd 0 outp outn pacore
xpc pre_en div_en vdd 0 outp outn precharge

* matching network, as in the benches' harness
.param w0=5.6549e9 lser=30.3n cshunt=1.53p lload=7.66n
l1p outp n1p {lser}
r1p n1p ap {w0*lser/15}
l1n outn n1n {lser}
r1n n1n an {w0*lser/15}
cpar ap an {cshunt}
l2p ap n2p {lload}
r2p n2p lp {w0*lload/15}
l2n an n2n {lload}
r2n n2n ln {w0*lload/15}
rload lp ln 50

* outputs start at ground, as after a long reset
.ic v(outp)=0 v(outn)=0 v(xpc.gp)=0 v(xpc.gn)=0

.save v(outp) v(outn) v(xpc.mid)
.tran 10n 8u 0 20n

.meas tran mid find v(xpc.mid) at=8u
.meas tran t_10mv_us when v(outp)='vdd/2-0.01' rise=1
.meas tran t_100mv_us when v(outp)='vdd/2-0.1' rise=1

.control
set num_threads=1
run
quit
.endc
.end
