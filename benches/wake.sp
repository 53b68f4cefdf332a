jinfirpa wake-up
.include $ROOT/build/stim/times.inc
.include $ROOT/build/stim/wake.inc
.include $ROOT/cells/tapslice.sp
.include $ROOT/cells/jinfirpa.sp
.include $ROOT/benches/harness.inc
.include $ROOT/benches/seq.inc

.save v(lp) v(ln) v(en_s) v(outp) v(outn)
.tran 10p {t_stop_wake} 0 100p

* common mode before the burst, after more than 1 us of sleep
.meas tran vcm_sleep_v find par('(v(outp)+v(outn))/2') at={t_en_wake}

.control
set num_threads=1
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
