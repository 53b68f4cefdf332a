jinfirpa wake-up
.include $ROOT/build/stim/times.inc
.include $ROOT/build/stim/wake.inc
.include $ROOT/cells/tapslice.sp
.include $ROOT/cells/jinfirpa.sp
.include $ROOT/benches/harness.inc
.include $ROOT/benches/seq.inc

* outputs at mid-rail, where the sequencer's full 4096-cycle reset hold leaves them
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xpc.gp)={vdd/2} v(xdut.xpc.gn)={vdd/2}

.save v(lp) v(ln) v(en_s) v(outp) v(outn)
* The largest step only matters in the microsecond of sleep, because every clock edge of the burst
* is a breakpoint.
.tran 10p {t_stop_wake} 0 5n

* common mode before the burst, after more than 1 us of sleep
.meas tran outp_sleep_v find v(outp) at={t_en_wake}
.meas tran outn_sleep_v find v(outn) at={t_en_wake}

.control
set num_threads=1
* The sequencer's bridges would cut ngspice's truncation tolerance to 1 for the whole circuit, which
* triples the burst's time steps. Keep 7, as in the carrier and tone benches.
set xtrtol=7
run

* load voltage and en for the measure
let vload = v(lp) - v(ln)
let en = v(en_s)
set wr_singlescale
set wr_vecnames
wrdata wake.wave vload en
quit
.endc
.end
