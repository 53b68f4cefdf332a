jinfirpa full-scale carrier
.include $ROOT/build/stim/times.inc
.include $ROOT/build/stim/carrier.inc
.include $ROOT/cells/tapslice.sp
.include $ROOT/cells/jinfirpa.sp
.include $ROOT/benches/harness.inc
.include $ROOT/benches/burst.inc

.save v(lp) v(ln) v(outp) v(outn) v(xdut.xpc.gp) v(xdut.xpc.gn) i(vsupa) i(vsupd)
.tran 10p {t_stop_carrier} 0 20p

* output swing, DR-1
.meas tran outp_max_v max v(outp) from={t_release}
.meas tran outp_min_v min v(outp) from={t_release}
.meas tran outn_max_v max v(outn) from={t_release}
.meas tran outn_min_v min v(outn) from={t_release}

* supply power over the record
.meas tran ia avg i(vsupa) from={t_rec0_carrier} to={t_rec1_carrier}
.meas tran id avg i(vsupd) from={t_rec0_carrier} to={t_rec1_carrier}
.meas tran pdd_mw param='-(ia+id)*vdd*1e3'

.control
set num_threads=1
run

* load voltage and the precharge's gate side for the measures
let vload = v(lp) - v(ln)
let gp = v(xdut.xpc.gp)
let gn = v(xdut.xpc.gn)
set wr_singlescale
set wr_vecnames
wrdata carrier.wave vload gp gn
quit
.endc
.end
