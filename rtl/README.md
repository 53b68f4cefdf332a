# Sequencer

The sequencer (seq) orders the precharge divider, the clock gating, the precharge release and the
tap enable around each burst. It runs on clk450, and each of its four outputs comes straight from a
flip-flop, so none of them can glitch. rst_n asserts reset asynchronously and is released through a
two-flop synchroniser, so clk450 must run while you release it. en passes its own two-flop
synchroniser, and every transition below uses the synchronised en.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk450 | input | 450 MHz clock, 2.222 ns |
| rst_n | input | Reset, active low, asynchronous |
| en | input | Burst enable, asynchronous |
| div_en | output | Powers the precharge's mid-rail divider |
| clk_en | output | Gates the phase clocks |
| pre_en | output | Ties the outputs to mid-rail |
| tap_en | output | Lets the tap slices drive the array |

| Parameter | Default | Meaning |
|---|---|---|
| RESET_HOLD_CYCLES | 4096 | Cycles after reset release during which en is ignored (9.1 us) |

## States

Every state lasts one cycle unless its row says otherwise. In reset the state is RESET and every
output is low.

| State | div_en | clk_en | pre_en | tap_en | Next state |
|---|---|---|---|---|---|
| RESET | 0 | 0 | 0 | 0 | HOLD |
| HOLD | 1 | 0 | 1 | 0 | After RESET_HOLD_CYCLES cycles, CLOCK_ON if en is high, otherwise SLEEP |
| SLEEP | 1 | 0 | 1 | 0 | CLOCK_ON when en is high |
| CLOCK_ON | 1 | 1 | 1 | 0 | FILL, or SLEEP if en is low |
| FILL | 1 | 1 | 1 | 0 | PRECHARGE_OFF, or SLEEP if en is low |
| PRECHARGE_OFF | 1 | 1 | 0 | 0 | RUN, or PRECHARGE_ON if en is low |
| RUN | 1 | 1 | 0 | 1 | TAP_OFF when en is low |
| TAP_OFF | 1 | 1 | 0 | 0 | PRECHARGE_ON |
| PRECHARGE_ON | 1 | 1 | 1 | 0 | SLEEP |

The fill lasts one cycle, so clk_en leads tap_en by three cycles (6.67 ns). The nine flip-flops of
each delay line need 5 ns at 1.8 GS/s, and the clock buffer starts the flip-flop clocks 1.3 to
2.0 ns after clk_en at ss_cold, by clk_en's phase against the phases; the ninth flip-flops then
hold valid data 0.27 to 0.72 ns before tap_en (chain block deck, schematic, figures and runs in
the wake-up document, "Attempts"). The precharge is released in the last of the three cycles.

A burst that ends before the fill has finished takes the same order back to sleep. In CLOCK_ON and
FILL the taps are still off and the precharge still on, so clk_en simply falls. A shutdown always
runs through to SLEEP. If en rises again during TAP_OFF or PRECHARGE_ON, the next burst starts from
SLEEP.

## Timing

The table counts rising edges of clk450 after the input edge. The time range covers every phase of
the input against the clock.

| From | To | Edge | Time |
|---|---|---|---|
| rst_n rising | div_en and pre_en rising | 3rd | 4.4 to 6.7 ns |
| div_en rising | first possible clk_en rising | 4096th | 9.1 us |
| en rising | clk_en rising | 3rd | 4.4 to 6.7 ns |
| en rising | pre_en falling | 5th | 8.9 to 11.1 ns |
| en rising | tap_en rising | 6th | 11.1 to 13.3 ns |
| en falling | tap_en falling | 3rd | 4.4 to 6.7 ns |
| en falling | pre_en rising | 4th | 6.7 to 8.9 ns |
| en falling | clk_en falling | 5th | 8.9 to 11.1 ns |

### Reset hold

After reset is released the sequencer waits in HOLD with the precharge on for RESET_HOLD_CYCLES
cycles (4096, 9.1 us), whatever en does. This lets the precharge settle the outputs from either
rail at the slow cold corner before the first burst. If en is already high when reset is released,
clk_en rises exactly 4096 cycles after div_en. Wake-up from an ordinary sleep does not wait.

### Stopping the clock

If you stop the clocks after lowering en, keep clk450 running for six rising edges after the fall
of en (13.3 ns at the worst phase). Five edges reach SLEEP from every state in simulation, including
a burst cut short during the fill, and four edges leave clk_en high. The sixth covers an edge that
comes within the first synchroniser flop's set-up time of the fall and misses it. After that you
may stop every clock at any point of its cycle, because the clock buffer clears its enable latches
as soon as clk_en falls. The sleep bench stops them 50 ps after the sixth edge, with ph0 and clk450
held high.

## Co-simulation

In ngspice the sequencer runs through d_cosim with Verilator. The wrapper seq_cosim has one input
and one output vector, because vlnggen reorders separate ports. d_cosim maps the first node of a
port list to the most significant bit, so list the nodes in this order:

| Vector | Bits, most significant first |
|---|---|
| in_vec | rst_n, en, clk450 |
| out_vec | div_en, clk_en, pre_en, tap_en |

Build the library from the repository root (`make cosim` does this):

```sh
mkdir -p build && rm -f build/seq_cosim.so
(cd build && ngspice -b -- /usr/local/share/ngspice/scripts/vlnggen -j 1 --top-module seq_cosim ../rtl/seq_cosim.v ../rtl/seq.sv)
test -f build/seq_cosim.so
```

vlnggen exits with status 0 even when Verilator fails, so test for the library afterwards. It names
the library after the wrapper's file, so a build with another hold count (add
`-GRESET_HOLD_CYCLES=64` before the sources) must go into a folder of its own.

d_cosim opens `simulation="build/seq_cosim.so"` relative to the folder that ngspice runs in. A deck
run from another folder names the library by a path from that folder or by an absolute path.

## Smoke test

Run `ngspice -b tb/seq_cosim.sp` from the repository root after the build. It releases reset with
en high, wakes at the worst and best phase of en, and stops the clock five and then four edges after
en falls. It prints each figure, prints `failures = N` last and exits with status 1 on any failure.

| Figure | Result |
|---|---|
| hold_cycles (div_en to clk_en) | 4096 |
| release_to_tap_cycles | 4101.3 |
| en_to_tap_worst_ns | 13.41 (6.04 cycles) |
| en_to_tap_best_ns | 11.34 (5.10 cycles) |
| sleep_after_5_edges | 1 |
| awake_after_4_edges | 1 |
| sleep_at_end | 1 |

The times include 50 ps of d_cosim delay, the 50 ps output edge and the 1 kohm into 50 fF load.

## Verification

| Check | Command | What it covers |
|---|---|---|
| Testbench | `bash tb/icarus.sh seq_tb failures` | tb/seq_tb.sv in Icarus with a 16-cycle reset hold: the burst and shutdown order on every edge, clk_en leading tap_en by three cycles, the six-edge rule from every state, reset release with en high, and en toggled in every state and at random (4000 cycles, fixed seed). Prints `failures = N` |
| Reset test | `bash tb/icarus.sh seq_reset_tb unknown_outputs` | tb/seq_reset_tb.sv in Icarus: inputs and clock start unknown, then reset; counts unknown bits in the outputs, the state, both counters and both synchronisers. Prints `unknown_outputs = N` |
| Flow | `bash flow/run.sh` | The kit's stock OpenROAD flow on sg13g2_stdcell at 450 MHz, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate on the routed design. Prints the worst setup and hold slack, the routed design's violations and the cell area |
| Smoke deck | `make smoke` | The d_cosim library in ngspice, below |

The sign-off runs the three commands as the benches logic, reset and flow, and the planted fault
tests/faults/tap_before_release.patch, which raises tap_en in the cycle that releases the
precharge, must make the testbench fail. The flow's constraints are in flow/seq.sdc. en and rst_n
are bounded to 1 ns into their first synchroniser stage and have no hold check, and the outputs
must settle within 1.1 ns of the clock, half a cycle, because the clock buffer samples clk_en on a
900 MHz phase. Both Liberty corners are timed with the flow's nominal wire parasitics.
