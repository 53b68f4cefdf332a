Sequencer d_cosim smoke test

.param vdd=1.2
.param tclk={1/450e6}
.csparam vdd={vdd}
.csparam tclk={tclk}

* Clock in three trains
* Each train stops low after a counted number of pulses. Rising edge k crosses vdd/2 at
* 1.02 ns + k*tclk, and k runs on across the gaps. The first train stops five edges after
* en falls and the second four.
vclk1 clk_a 0 PULSE(0 {vdd} 1n 40p 40p {tclk/2-40p} {tclk} 4124)
vclk2 clk_b clk_a PULSE(0 {vdd} {1n+4138*tclk} 40p 40p {tclk/2-40p} {tclk} 35)
vclk3 clk450 clk_b PULSE(0 {vdd} {1n+4188*tclk} 40p 40p {tclk/2-40p} {tclk} 45)

* Reset released with en already high
vrst rst_n 0 PWL(0 0 5n 0 5.04n {vdd})

* Enable edges
* Falls cross vdd/2 50 ps after edges 4118, 4168 and 4213, the first rise 50 ps after edge
* 4148 (worst phase) and the second 100 ps before edge 4198 (best phase).
ven en 0 PWL(
+ 0 {vdd}
+ {1.05n+4118*tclk} {vdd} {1.09n+4118*tclk} 0
+ {1.05n+4148*tclk} 0 {1.09n+4148*tclk} {vdd}
+ {1.05n+4168*tclk} {vdd} {1.09n+4168*tclk} 0
+ {0.90n+4198*tclk} 0 {0.94n+4198*tclk} {vdd}
+ {1.05n+4213*tclk} {vdd} {1.09n+4213*tclk} 0 )

* Sequencer
aseq_in [rst_n en clk450] [seq_rst_n seq_en seq_clk450] seq_adc
aseq [seq_rst_n seq_en seq_clk450] [seq_div_en seq_clk_en seq_pre_en seq_tap_en] seq_logic
aseq_out [seq_div_en seq_clk_en seq_pre_en seq_tap_en]
+ [seq_div_en_drv seq_clk_en_drv seq_pre_en_drv seq_tap_en_drv] seq_dac
rseq_div_en seq_div_en_drv div_en 1k
rseq_clk_en seq_clk_en_drv clk_en 1k
rseq_pre_en seq_pre_en_drv pre_en 1k
rseq_tap_en seq_tap_en_drv tap_en 1k
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_logic d_cosim simulation="build/seq_cosim.so" delay=50p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Loads
cdiv_en div_en 0 50f
cclk_en clk_en 0 50f
cpre_en pre_en 0 50f
ctap_en tap_en 0 50f

.control
set num_threads=1
echo running the transient
save rst_n en clk450 div_en clk_en pre_en tap_en
let stop = 1n + 4238 * tclk
tran 50p $&stop

let failures = 0
let half = vdd/2

* Preset every figure. A failed measurement keeps the preset, so its check fails.
let t_div_on = -1
let t_clk_on = -1
let release_to_tap = -1
let en_to_tap_worst = -1
let en_to_tap_best = -1
let div_en_after_5 = -1
let clk_en_after_5 = -1
let pre_en_after_5 = -1
let tap_en_after_5 = -1
let clk_en_after_4 = -1
let sleep_at_end = 0

* Measure reset hold
echo checking reset release with en high
meas tran t_div_on when v(div_en)=$&half rise=1
meas tran t_clk_on when v(clk_en)=$&half rise=1
meas tran release_to_tap trig v(rst_n) val=$&half rise=1 targ v(tap_en) val=$&half rise=1
let hold_cycles = (t_clk_on - t_div_on) / tclk
let release_to_tap_cycles = release_to_tap / tclk
echo "hold_cycles = $&hold_cycles"
let release_to_tap_ns = release_to_tap * 1e9
echo "release_to_tap_ns = $&release_to_tap_ns"
echo "release_to_tap_cycles = $&release_to_tap_cycles"
if hold_cycles lt 4095.9 or hold_cycles gt 4096.1
  echo "FAIL burst did not wait for the reset hold"
  let failures = failures + 1
end

* Measure wake-up
echo checking wake-up at both phases
meas tran en_to_tap_worst trig v(en) val=$&half rise=1 targ v(tap_en) val=$&half rise=2
meas tran en_to_tap_best trig v(en) val=$&half rise=2 targ v(tap_en) val=$&half rise=3
let en_to_tap_worst_cycles = en_to_tap_worst / tclk
let en_to_tap_best_cycles = en_to_tap_best / tclk
echo "en_to_tap_worst_cycles = $&en_to_tap_worst_cycles"
echo "en_to_tap_best_cycles = $&en_to_tap_best_cycles"
let en_to_tap_worst = en_to_tap_worst * 1e9
let en_to_tap_best = en_to_tap_best * 1e9
echo "en_to_tap_worst_ns = $&en_to_tap_worst"
echo "en_to_tap_best_ns = $&en_to_tap_best"
if en_to_tap_worst_cycles lt 5.9 or en_to_tap_worst_cycles gt 6.2
  echo "FAIL wake-up at the worst phase is not 6 cycles"
  let failures = failures + 1
end
if en_to_tap_best_cycles lt 4.9 or en_to_tap_best_cycles gt 5.2
  echo "FAIL wake-up at the best phase is not 5 cycles"
  let failures = failures + 1
end

* Sample the enables with the clock stopped
echo checking shutdown with the clock stopped
let time_after_5 = 21n + 4123 * tclk
let time_after_4 = 21n + 4172 * tclk
meas tran div_en_after_5 find v(div_en) at=$&time_after_5
meas tran clk_en_after_5 find v(clk_en) at=$&time_after_5
meas tran pre_en_after_5 find v(pre_en) at=$&time_after_5
meas tran tap_en_after_5 find v(tap_en) at=$&time_after_5
meas tran clk_en_after_4 find v(clk_en) at=$&time_after_4
let sleep_after_5_edges = div_en_after_5 gt half and clk_en_after_5 lt half and pre_en_after_5 gt half and tap_en_after_5 lt half
let awake_after_4_edges = clk_en_after_4 gt half
let last = length(time) - 1
let sleep_at_end = v(div_en)[last] gt half and v(clk_en)[last] lt half and v(pre_en)[last] gt half and v(tap_en)[last] lt half
echo "sleep_after_5_edges = $&sleep_after_5_edges"
echo "awake_after_4_edges = $&awake_after_4_edges"
echo "sleep_at_end = $&sleep_at_end"
if sleep_after_5_edges eq 0
  echo "FAIL five edges after en fell did not reach sleep"
  let failures = failures + 1
end
if awake_after_4_edges eq 0
  echo "FAIL four edges after en fell already reached sleep"
  let failures = failures + 1
end
if sleep_at_end eq 0
  echo "FAIL sequencer did not end in sleep"
  let failures = failures + 1
end

echo "failures = $&failures"
if failures gt 0
  quit 1
end
quit 0
.endc

.end
