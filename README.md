# jinfirpa

jinfirpa is a differential switched-capacitor pre-power amplifier for a 900 MHz transmitter on IHP
SG13G2. It uses sg13_lv devices only and runs from 1.08 to 1.32 V over -40 to 85 C. Its array of
80 unit cap_cmim capacitors is both the D/A converter and the band filter: nine taps, weighted
1 3 5 7 8 7 5 3 1 after a Hann window, each drive their own share of the array with a one-bit,
second-order delta-sigma I or Q stream at 1.8 GS/s. Between bursts it sleeps with its outputs held
at mid-rail. The scheme is the switched-capacitor FIR power amplifier of "Highly Parallel Digital RF
Transmitter with Switch-Mode Power Amplifier and Embedded Band Filter in 28nm FD-SOI CMOS"
(sections 3.3 and 4.2), rebuilt for this kit.

Each tap sends I, -Q, -I and Q in the four 277.8 ps slots of a carrier period, so the output is
Re{(I + jQ) exp(j wc t)}, and a baseband tone above DC appears above the carrier.

```
             tapslice k (k = 1..9)
            +--------------------------------------+
 din_i ---->| tspc_ff (I) --+                      |     pacore
 din_q ---->| tspc_ff (Q) --+--> upmux --> rfp_k --|---> w_k unit drivers --> w_k cap_cmim --+--> outp
            |   qi, qq to slice k+1       rfn_k ---|---> w_k unit drivers --> w_k cap_cmim --+--> outn
            +--------------------------------------+                                       |
 ph0..ph3 --> clkbuf --> p0..p3, clk_i, clk_q, sleep                       precharge -------+
 clk450, rst_n, en --> seq (SystemVerilog) --> div_en, clk_en, pre_en, tap_en
 outp, outn --> matching network (user's, lumped in the benches) --> 50 ohm
```

The datasheet, doc/datasheet.rst, is the user guide: ports and their voltage ranges, operating
rules, results with the source and run of every figure, the main curves, area and integration.

## Status

Every leaf is drawn: the clock buffer, the tap slice, pacore and the precharge. The CI run on a
fresh clone of commit 3a8f9a5, with an empty HOME, ran `make` and `make test` and ended with SIGNOFF
PASS for jinfirpa, clkbuf, pacore and precharge, and SIGNOFF OPEN for tapslice, whose row on the
width error of a lone pulse stands in signoff/pending (below). Every whole-circuit row was judged
on the extracted leaves. The worst corner of each binding row:

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Output power, full-scale carrier | at least -2 dBm | 4.27 dBm | ss_hot | extracted |
| Supply power at full scale | at most 26 mW | 18.8 mW | tt | extracted |
| Wake-up | at most 30 ns | 16.32 ns | ss_cold | extracted |
| Sleep current | at most 20 uA | 9.35 uA | ff_hot | extracted |
| Image rejection, 0.7 tone at 14.06 MHz, 8 mismatch samples | at least 30 dBc | 35.3 dBc | tt, sample 6 | extracted |
| Image rejection, 0.7 tone at 14.06 MHz, without mismatch | at least 30 dBc | 39.2 dBc | ss_cold | extracted |
| Noise 250 to 450 MHz below one tap | at least 20 dB | 22.1 dB | ss_cold | model |
| Noise 250 to 450 MHz below one tap, every corner (the project's row) | at least 20 dB | 21.6 dB | ss_cold | extracted |
| Model fundamental minus transistors' | within 0.5 dB | 0.17 dB | tt | model against extracted |

"Extracted" means the whole circuit with every leaf simulated from its extracted layout. The
stretch rows give +5.36 dBm at tt (at least +2, met) and 22.1 dB of noise reduction (26 dB wanted,
missed, design review C-20).

The tap slice's multiplexer is sized so that every node settles within a slot at the slow corners,
which brought the 0.7 tone at 14.06 MHz at ss_cold from -4.79 to -2.60 dBm, its noise below one tap
on transistors from 17.6 to 21.6 dB and its image from 31.9 to 39.2 dBc (design failure note "Slot
timing lost at the slow corners in the drawn tap slice", doc/drawn_leaves.rst). The model now places
each port's edges, and its noise on the tone bench's own streams (nr_tone_db) is within 0.45 dB of
the transistors' at every corner.

Open items and goals not met:

- The tile's lone differential pulse is off its width by up to 25.8 ps at ss_cold and 29.7 ps at
  ss_hot against the 21 ps of its row, which the model's edge sweep sets (signoff/pending).
- The half mode and the programmable notch of the specification's later work are not built
  (signoff/pending).
- The tone bench prints the set-up of the I and Q lines at ss_cold as 121.8 and 110.7 ps, but it
  reads the true lines only. Read on all four data lines at half the supply they are 85.4 and
  96.4 ps, so the I line misses the goal of 90 ps and the lines part by 11 ps against the goal of
  5 ps. The cause is a track of the tile's I flip-flop output beside ib (design failure note "I and
  Q lines apart in set-up").
- With a tone of amplitude 0.1 at 14.06 MHz the image is 27.8 dBc at tt against the goal of 30 dBc,
  and 19.1 and 16.9 dBc at ss_cold and ss_hot against 25 dBc (5.5 dBc at ss_hot before), held down
  by the coupling between pacore's tap lines (design failure note "Small-tone image held down by
  pacore's tap lines", document "Small tone").
- The 30-sample table of doc/mismatch.rst is still that of the leaves before this change (34.8 dBc
  for the 0.7 tone at 14.06 MHz in the worst sample). Its 30 carriers were run again on the mended
  slice and all ran, sample 28 included (5.357 to 5.361 dBm), but its 30 tones were not.
- A wake-up of 15 ns (doc/wake_up.rst), image rejection of 40 dBc at every corner with the 0.7 tone,
  and a CI time of at most 60 minutes (below).

## Verification

`make test` runs the unit tests, draws the four leaves, and runs `signoff run` on every
configuration at once: signoff/jinfirpa.toml (every locked row, kind models) and one configuration
of kind analog for each drawn leaf (DRC, LVS, extraction and a row on that block alone). The
whole-circuit benches simulate every leaf extracted from its layout (capacitance only). The top
level, cells/jinfirpa.sp, holds only the instances, the vddd decoupling and the estimated loads of
the wires between the leaves.

| Leaf | Configuration | Its own row |
|---|---|---|
| clkbuf | signoff/clkbuf.toml | Spread of the four phases' pulse widths at the slices' load, at most 2 ps |
| tapslice | signoff/tapslice.toml | Set-up of the data to its slot, at least 66 ps, the rfp to rfn crossing, at most 10 ps, and the width error of a lone differential pulse over lone pulses, runs, the busiest patterns and random bits, at most 21 ps |
| pacore | signoff/pacore.toml | Output power of the core alone, at least +1 dBm |
| precharge | signoff/precharge.toml | Settling of both outputs from a rail to within 10 mV of mid-rail, at most 4.55 us |

The tap slice is one drawn tile that holds both flip-flops (cells/tspc_ff.sp), the complement gates
and the multiplexer (cells/upmux.sp), so it is listed in place of those two, with the three files
as its schematic.

| Bench | What it runs | Rows |
|---|---|---|
| carrier | Whole circuit, full-scale carrier (constant I and Q streams), 30.5 ns | pout, pout_mismatch, pout_stretch, supply_power |
| tone | Whole circuit, 0.7 DSM tone at 14.06 MHz, one tone period after settling | image, function, function_typ, function_noise |
| wake | Whole circuit with the sequencer in d_cosim, 1.3 us of sleep, then en | wake |
| sleep | Whole circuit, clocks stopped, 20 us | sleep_current |
| model | Characterises the real-number model on the extracted pacore and a whole-circuit run, then runs it in Verilator | noise, noise_stretch, agreement |
| logic, reset | The sequencer's testbench and reset test in Icarus (rtl/README.md) | logic_bench, logic_reset |
| flow | The sequencer through the kit's stock OpenROAD flow | logic_setup_slack, logic_hold_slack, logic_violations |

Three planted faults are patches that the sign-off applies to a copy of the project: the n side of
the array on the p-side tap lines (row pout must fail), tap 3's lines swapped at the array (row
noise), and tap_en raised with the precharge still on (row logic_bench). pacore's configuration
has a fourth, a column of top plates left off the output bus, and the clock buffer's a fifth, p1
and p2 crossed where they leave the block. LVS must catch both.

## Real-number model

model/ holds the model of the IP (jinfirpa_rnm.sv), the benches' matching network (match_network.sv)
and the bench that runs them (tb_rnm.sv), in Verilator for the model bench and in Icarus for the
unit tests. Each side of the array is one branch: the capacitance-weighted mean of its ports'
bottom-plate levels drives the series resistance of the drivers and the array's capacitance into
the top plate, which carries a parasitic capacitance to ground. This holds exactly because every
unit's driver resistance times its capacitance is the same. The network is solved as its half
circuit with trapezoidal companion models, 32 steps a slot.

Each port carries its stream delayed by whole samples, and each of its edges lands at its own time
after the slot's start. The time depends on the port, the edge's direction, the slot's phase, the
slots that the level it ends has held (1, 2, 3 or more) and the slots of the level before that
(1, 2 or more), so a lone pulse differs from a run. Each edge also moves with the clock's timing
error at a slot boundary a few slots earlier, by a sensitivity of its direction, phase and
whether it ends a lone slot, and by a seeded normal draw of its class's spread. The model does not
compute the supply that moves the clock, so it draws the timing error as an autoregressive
sequence with the spectrum measured at the same corner. An edge is split between the two steps
around it, so the network takes its charge at its exact time. A lone pulse whose end lands before
its start is dropped, as the slow corners drop some.

model/characterise.py takes the parameters at each corner in the model bench:

| Parameter | From |
|---|---|
| Each port's capacitance | Steps of one port after another on the extracted pacore with both outputs floating, scaled by the top plate's capacitance at 300 MHz |
| Top-plate parasitic | The rest of the top plate's capacitance at 300 MHz, plus the top level's wires on the outputs |
| Branch resistance | Real part of the branch impedance at 900 MHz, with the ports held low and high (mean of both) |
| Each port's stream delay, inversion and sleep level | A whole-circuit run with random streams for 24 ns, decoded on the nets at pacore's ports over the 56 slots in which every candidate delay carries random data |
| Each port's edge times and their spread | The same run: each port's crossings of half the supply against the slot grid, fitted by class, with the classes that the burst shows rarely drawn towards the mean of their side and direction |
| Clock timing error and each class's sensitivity to it | The same run: the crossings of the four phases at each slot boundary, as an autoregressive sequence of order 8, and the lag of 1 to 7 slots that leaves the edges the least residual |
| Tap enable latency | The same run: tap enable to the first port that leaves its sleep level |

The decode takes for each port the candidate, a delay and an inversion, that matches the most
slots, and a lone pulse that the port drops counts for the candidate that expects it. The best
must match at least 97 % of the slots, and over the slots where it and any rival differ it must
win at least 8 and lose at most 1. Other kinds of port, such as a parked one or the AND of two
delayed streams, would come in as further candidates. The edges are read in the same slots, and a
missing or extra crossing, an edge outside its slot or a record whose time does not increase
stops the bench.

The same whole-circuit run then carries the full-scale carrier, whose fundamental the model must
match within 0.5 dB (dfund_db). The model's noise figure, nr_db, is the 250 to 450 MHz noise of the
same streams through one tap of the whole capacitance, with ideal edges, over that through the
decoded taps, each over its own tone, in a spectrum of 2^15 samples of the 0.7 tone at the load.
nr_tone_db is the model on the tone bench's own streams and record (build/stim), laid on the
transistors' time by the shift that best matches their load voltage over the decode burst, and
measured as the tone bench measures its nr_db, so the two can be set side by side. The bench also
prints its rise to 63 % of the final fundamental after tap enable beside the transistors'
(rise_model_ns and rise_transistors_ns). It does not run the sequencer.

The model bench gave these figures on the extracted leaves (`signoff sim signoff/jinfirpa.toml
model --corner C --samples 0`). The first two rows are the working tree of commit e12941b with the
tap slice's and the clock buffer's reworked layouts of the same day, and the last is commit e12941b
itself, beside the transistors' own tone bench on that tree (`signoff sim signoff/jinfirpa.toml
tone --corner ss_hot --samples 0`):

| Corner | Tree | nr_db | nr_tone_db | dfund_db | Transistors' tone nr_db | CPU time |
|---|---|---|---|---|---|---|
| tt | reworked slice | 22.63 | 22.39 | 0.17 | | 9.7 min |
| ss_hot | reworked slice | 22.15 | 21.28 | 0.16 | | 10.2 min |
| ss_hot | e12941b | 21.05 | 19.72 | 0.04 | 17.37 | 9.8 min |

At ss_hot on e12941b the model is 2.3 dB short of the transistors' noise. Its edges there scatter
by 15.8 ps rms about their classes, the clock's timing error is 4.0 ps rms and the ports drop 12
lone pulses of the decode burst. The model reproduces that timing error's statistics, not its
realisation (design failure note "Edge classes that missed the slow corners' noise"). On the
reworked slice the edges scatter by 3.2 ps at ss_hot and no lone pulse is dropped.

`make edge-sweep MODEL_RUN=DIR` runs model/edge_sweep.py on the characterisation of a model bench
run at tt. It widens or narrows the lone pulses, on both ports of every tap at once and then of one
tap at a time, and finds the width error of a lone differential pulse (rfp less rfn) that costs
1 dB of noise reduction in the model's long tone.

On the characterisation of the tt run above, a lone differential pulse of one tap 21.2 ps wider
(tap 4) or 22.1 ps wider (tap 5), or 27.8 ps narrower (tap 7), costs 1 dB, while the same error on
every tap at once costs under 1 dB up to 160 ps either way, because the taps filter an error that
each of them makes alike (model, `make edge-sweep MODEL_RUN=/tmp/model_run/tt/spec/model/tt`,
8192 samples a point, 3.6 CPU minutes). A tile's lone-pulse width error must therefore stay well
under 21 ps against the other tiles'.

## CPU time

Each simulation is one ngspice thread. The CI run of 3a8f9a5 on eight cores, with every leaf
extracted, gave these wall times a run. During its first 12 minutes five tone runs of the 30-sample
table ran beside it, and one or two other simulations ran beside it for most of the rest, so the
wall times are above the CPU times. Sampled with ps during the tone and model runs, each ngspice
process got 0.65 to 0.77 of a core.

| Bench | Runs | Wall time a run (min) | Wall time, all runs (min) |
|---|---|---|---|
| carrier | 12 (4 corners, 8 samples) | 7.0 to 9.2 | 101 |
| tone | 12 (4 corners, 8 samples) | 17.9 to 20.8 | 234 |
| wake | 4 | 13.3 to 14.1 | 55 |
| sleep | 1 | 13.5 | 14 |
| model | 4 | 13.1 to 16.0 | 60 |

The planted faults rerun the carrier and the model bench at four corners (20 minutes of the run).
The whole .ci/run took 96 minutes with an empty HOME, and 398 CPU minutes (user time of `time bash
.ci/run`, not counting the simulations that ran beside it). The tone bench is the longest run, and
the model bench grew by about a third with its 24 ns decode burst. 398 CPU minutes fill eight cores
for 50 minutes, but this machine gave each process 0.65 to 0.77 of a core, so CI's aim of at most
60 minutes is not met here, and the specification's aim of 30 minutes is not reached either. No
record was shortened to save time.

The wake and sleep runs were cut from about 20 CPU minutes each to about 7 without shortening
any record. Each step below was measured with `signoff sim signoff/jinfirpa.toml BENCH --corner tt
--samples 0` on the circuit of commit 6f98a33 (extracted pacore, the other leaves schematic), with
five to seven other simulations on the eight cores, as user CPU time:

| Change | Wake (s) | Sleep (s) |
|---|---|---|
| None (6f98a33) | 1198 | 1176 |
| ngspice keeps its truncation tolerance of 7 beside the sequencer's bridges, the largest step is 5 ns (wake) and 200 ns (sleep), clk450 stops 40 cycles after reset release | 560 | 583 |
| The benches' sequencer holds reset for 8 cycles, not 32, and clk450 stops 16 cycles after release | 516 | 495 |
| Every clock restarts 3 carrier periods before en, not 9, and clk450 starts at reset release | 432 | 416 |

The figures stayed the same to the printed digit: a wake-up of 15.764 ns and a sleep current of
2.2441 uA at tt. The bridges of XSPICE cut ngspice's truncation tolerance from 7 to 1 for the
whole circuit, which tripled the time steps in a burst (about 20 s of CPU a nanosecond against
6 s). That tolerance does not touch the sequencer's event timing, and the carrier and tone
benches always ran with 7. Before these changes, a profile of the wake run showed the 300 ns of
reset with clk450 running taking about 240 s and the 1.1 us of sleep about 75 s. The tolerance did
not speed the reset stretch, whose cost is the time steps that every clk450 edge forces, so only
fewer edges helped there. A smaller largest step (20, 50 or 100 ps in place of 500 ps), tried
earlier, made the sleep stretch cost more than it saved.

## Use

You need the tools of this machine's image: ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Magic with the kit's technology files, Yosys, OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME, KLayout, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. Two commands do all the work:

| Command | What it does |
|---|---|
| `make` | Builds the stimuli and the sequencer library, draws the leaves, runs the full-scale carrier at typical on the extracted leaves and prints its output power |
| `make test` | Runs the unit tests, draws the leaves and then runs `signoff run` on every configuration in signoff/ at once (CI runs `make` and then this) |

`make plots PLOT_RUNS=DIR PLOT_LABEL=TEXT` redraws the datasheet's curves from a sign-off run's
folders with doc/plots.py (it needs matplotlib), `make layout-plot` redraws the leaves' pictures,
and `python3 doc/area_estimate.py` prints the area estimate of the top level between the leaves.
These make targets run outside CI and record their results, failures too:

| Target | What it runs and writes |
|---|---|
| `make mismatch` | 30 fixed-seed samples of the tone and the carrier at tt, table in doc/mismatch.rst |
| `make small-tone` | The tone bench with a baseband tone of amplitude 0.1 at every corner, table in doc/small_tone.rst (goals 30 dBc of image at tt and 25 dBc at every corner) |
| `make edge-sweep MODEL_RUN=DIR` | The model's noise reduction against the width error of a lone pulse, on the characterisation of a model bench run at tt |

`benches/blocks/crossed.sh` runs the block benches at the nine crossed corners of
doc/crossed_corners.rst.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list in signoff/pending, which CI prints. While you design,
`signoff sim signoff/jinfirpa.toml BENCH --corner tt --samples 0` runs one bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One subcircuit a file: the leaves clkbuf, tapslice (with tspc_ff and upmux inside), pacore and precharge, and the top level jinfirpa. clkbuf also buffers sleep, the inverse of clk_en, for the flip-flops' clamps |
| benches/ | The carrier, tone, wake and sleep decks, their harness (package, matching network, load) and the sequencer's d_cosim lines; benches/blocks/ holds the blocks' own design benches |
| rtl/, tb/ | The sequencer, its d_cosim wrapper, its testbench, reset test and smoke deck |
| flow/ | The sequencer's OpenROAD flow: configuration, constraints, run script and report reader |
| model/ | The real-number model, its bench and its characterisation |
| benchlib/ | The benches' Python library: the modulator, the stimulus writer, the network model and the spectrum and timing measures |
| layout/ | One Magic Tcl script for each leaf, the drawing procedures that they share, the step that adds the rhigh marks to the precharge, and the script that draws a layout's picture |
| signoff/ | The sign-off configurations of the whole circuit (jinfirpa.toml) and of each drawn leaf, the locked limits and the pending list |
| tests/ | Unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | The datasheet and its curves, the design review, the wake-up attempts, the mismatch and crossed-corner results, and the notes on design failures |
