jinfirpa sleep from a burst
.include $ROOT/build/stim/times.inc
.include $ROOT/build/stim/sleep.inc
.include $ROOT/cells/tapslice.sp
.include $ROOT/cells/jinfirpa.sp
.include $ROOT/benches/harness.inc
.include $ROOT/benches/seq.inc

* outputs at mid-rail, where the sequencer's full 4096-cycle reset hold leaves them
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xpc.gp)={vdd/2} v(xdut.xpc.gn)={vdd/2}

.save v(outp) v(outn) i(vsupa) i(vsupd) v(clk_en) v(pre_en) v(ph0) v(xdut.p0) v(xdut.p1) v(xdut.p2)
+ v(xdut.p3) v(xdut.clk_i) v(xdut.clk_q)
* Every clock edge of the burst is a breakpoint, so the largest step only sets the pace of the
* sleep before en and of the 20 us hold, where nothing switches.
.tran 10p {t_stop_sleep} 0 200n

* state reached after the clocks froze with ph0 high
.meas tran ph0_frozen_v find v(ph0) at={t_rec0_sleep}
.meas tran clk_en_asleep_v find v(clk_en) at={t_rec0_sleep}
.meas tran pre_en_asleep_v find v(pre_en) at={t_rec0_sleep}
.meas tran p0_asleep_v max v(xdut.p0) from={t_rec0_sleep} to={t_rec1_sleep}
.meas tran p1_asleep_v max v(xdut.p1) from={t_rec0_sleep} to={t_rec1_sleep}
.meas tran p2_asleep_v max v(xdut.p2) from={t_rec0_sleep} to={t_rec1_sleep}
.meas tran p3_asleep_v max v(xdut.p3) from={t_rec0_sleep} to={t_rec1_sleep}
.meas tran clk_i_asleep_v max v(xdut.clk_i) from={t_rec0_sleep} to={t_rec1_sleep}
.meas tran clk_q_asleep_v max v(xdut.clk_q) from={t_rec0_sleep} to={t_rec1_sleep}
.meas tran outp_asleep_v find v(outp) at={t_rec0_sleep}
.meas tran outn_asleep_v find v(outn) at={t_rec0_sleep}

* sleep current over the last 2 us
.meas tran ia avg i(vsupa) from={t_rec0_sleep} to={t_rec1_sleep}
.meas tran id avg i(vsupd) from={t_rec0_sleep} to={t_rec1_sleep}
.meas tran i_sleep_ua param='-(ia+id)*1e6'

.control
set num_threads=1
* The sequencer's bridges would cut ngspice's truncation tolerance to 1 for the whole circuit, which
* triples the burst's time steps. Keep 7, as in the carrier and tone benches.
set xtrtol=7
run
quit
.endc
.end
