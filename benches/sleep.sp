jinfirpa sleep from a burst
.include $ROOT/build/stim/times.inc
.include $ROOT/build/stim/sleep.inc
.include $ROOT/cells/tapslice.sp
.include $ROOT/cells/jinfirpa.sp
.include $ROOT/benches/harness.inc
.include $ROOT/benches/seq.inc

* Keep the sign-off's node shunts out of the drift, because 100 Gohm on the outputs alone would
* move them about 6 mV/ms. The hot corner converges without them.
.options rshunt=1e16

* outputs at mid-rail in reset, where the precharge is released
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xpc.gp)={vdd/2} v(xdut.xpc.gn)={vdd/2}

.save v(outp) v(outn) i(vsupa) i(vsupd) v(clk_en) v(pre_en)
.tran 10p {t_stop_sleep} 0 10n

* common-mode drift with the precharge released, DR-2
.meas tran outp0 find v(outp) at={t_drift0_sleep}
.meas tran outn0 find v(outn) at={t_drift0_sleep}
.meas tran outp1 find v(outp) at={t_drift1_sleep}
.meas tran outn1 find v(outn) at={t_drift1_sleep}
.meas tran out_drift_mv_per_ms param='(outp1+outn1-outp0-outn0)/2/(t_drift1_sleep-t_drift0_sleep)'

* state reached after the clocks stopped
.meas tran clk_en_asleep_v find v(clk_en) at={t_rec0_sleep}
.meas tran pre_en_asleep_v find v(pre_en) at={t_rec0_sleep}
.meas tran outp_asleep_v find v(outp) at={t_rec1_sleep}
.meas tran outn_asleep_v find v(outn) at={t_rec1_sleep}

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
