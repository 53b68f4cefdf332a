* Output drift with the precharge released
* stop_ns 20000

.include corner.inc
.include ../../cells/pacore.sp
.include ../../cells/precharge.sp

.options reltol=1e-3

* supplies
vvdd vdd 0 {vdd}

* burst levels of the sequencer, divider on and gates off
vdiv div_en 0 {vdd}
vpre pre_en 0 0

* bottom plates at their sleep pattern, the burst's average
xpa 0 0 vdd vdd vdd 0 0 0 0 vdd vdd 0 0 0 vdd vdd vdd vdd vdd 0 outp outn pacore
xpc pre_en div_en vdd 0 outp outn precharge

* outputs start 100 mV above mid-rail
.ic v(outp)={vdd/2+0.1} v(outn)={vdd/2+0.1} v(xpc.gp)={vdd/2+0.1} v(xpc.gn)={vdd/2+0.1}

.save v(outp) v(outn) v(xpc.mid)
.tran 10n 20u 0 100n

.meas tran out0 find v(outp) at=0.1u
.meas tran out1 find v(outp) at=1.1u
.meas tran drift_mv_per_ms param='(out1-out0)/1e-6'
.meas tran mid find v(xpc.mid) at=20u
.meas tran out_end find v(outp) at=20u
.meas tran offset_end_mv param='(out_end-mid)*1e3'

.control
set num_threads=1
run
quit
.endc
.end
