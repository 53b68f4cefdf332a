jinfirpa single tone
.include $ROOT/build/stim/times.inc
.include $ROOT/build/stim/tone.inc
.include $ROOT/cells/tapslice.sp
.include $ROOT/cells/jinfirpa.sp
.include $ROOT/benches/harness.inc
.include $ROOT/benches/burst.inc

.save v(lp) v(ln) i(vsupa) i(vsupd) v(xdut.xs5.i) v(xdut.xs5.q) v(xdut.p0) v(xdut.p1)
+ v(xdut.p2) v(xdut.p3)
.tran 10p {t_stop_tone} 0 20p

* supply power over the record
.meas tran ia avg i(vsupa) from={t_rec0_tone} to={t_rec1_tone}
.meas tran id avg i(vsupd) from={t_rec0_tone} to={t_rec1_tone}
.meas tran pdd_mw param='-(ia+id)*vdd*1e3'

.control
set num_threads=1
run

* load voltage and the centre slice's NAND inputs for the measures
let vload = v(lp) - v(ln)
let i_data = v(xdut.xs5.i)
let q_data = v(xdut.xs5.q)
let p0 = v(xdut.p0)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p3 = v(xdut.p3)
set wr_singlescale
set wr_vecnames
wrdata tone.wave vload i_data q_data p0 p1 p2 p3
quit
.endc
.end
