jinfirpa sleep from a burst
.include $ROOT/build/stim/times.inc
.include $ROOT/build/stim/sleep.inc
.include $ROOT/cells/tapslice.sp
.include $ROOT/cells/jinfirpa.sp
.include $ROOT/benches/harness.inc
.include $ROOT/benches/seq.inc

* outputs at mid-rail in reset, where the precharge is released
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xpc.gp)={vdd/2} v(xdut.xpc.gn)={vdd/2}

.save v(outp) v(outn) i(vsupa) i(vsupd) v(clk_en) v(pre_en)
.tran 10p {t_stop_sleep} 0 100p

* common-mode drift with the precharge released, DR-2
.meas tran vcm0 find par('(v(outp)+v(outn))/2') at={t_drift0_sleep}
.meas tran vcm1 find par('(v(outp)+v(outn))/2') at={t_drift1_sleep}
.meas tran out_drift_mv_per_ms param='(vcm1-vcm0)/(t_drift1_sleep-t_drift0_sleep)'

* state reached after the clocks stopped
.meas tran clk_en_asleep_v find v(clk_en) at={t_rec0_sleep}
.meas tran pre_en_asleep_v find v(pre_en) at={t_rec0_sleep}
.meas tran vcm_asleep_v find par('(v(outp)+v(outn))/2') at={t_rec1_sleep}

* sleep current over the last 2 us
.meas tran ia avg i(vsupa) from={t_rec0_sleep} to={t_rec1_sleep}
.meas tran id avg i(vsupd) from={t_rec0_sleep} to={t_rec1_sleep}
.meas tran i_sleep_ua param='-(ia+id)*1e6'

.control
set num_threads=1
run
quit
.endc
.end
