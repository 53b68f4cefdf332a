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

The CI run on a fresh clone of commit 6fe8636 ended its sign-off with SIGNOFF PASS for both
configurations, signoff/jinfirpa.toml and signoff/pacore.toml, and signoff/pending holds no open
item. That run's .ci/run then stopped with exit status 1 where it printed the empty pending list.
Commit 694c572 mended the script, and .ci/run on a fresh clone of it with an empty HOME passed in
63 minutes, with the same table and both verdicts SIGNOFF PASS. The worst corner of each binding
row:

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Output power, full-scale carrier | at least -2 dBm | 4.46 dBm | ss_hot | extracted pacore, rest schematic |
| Supply power at full scale | at most 26 mW | 17.0 mW | tt | extracted pacore, rest schematic |
| Wake-up | at most 30 ns | 16.1 ns | ss_cold | extracted pacore, rest schematic |
| Sleep current | at most 20 uA | 8.57 uA | ff_hot | extracted pacore, rest schematic |
| Image rejection, 8 mismatch samples | at least 30 dBc | 34.9 dBc | tt, sample 1 | extracted pacore, rest schematic |
| Noise 250 to 450 MHz below one tap | at least 20 dB | 22.5 dB | ss_cold | model |
| Model fundamental minus transistors' | within 0.5 dB | 0.18 dB | tt | model against extracted |

The stretch rows give +5.53 dBm at tt (at least +2, met) and 22.5 dB of noise reduction (26 dB
wanted, missed; design review C-20). The project's own goals that are not met are a wake-up of
15 ns (doc/wake_up.rst), image rejection of 40 dBc at every corner and 36 dBc in 30 samples
(doc/mismatch.rst), and a CI time of 30 to 40 minutes (below).

## Verification

`make test` runs the unit tests, draws pacore, and runs `signoff run` on signoff/jinfirpa.toml (every
locked row, kind models) and signoff/pacore.toml (the drawn core: DRC, LVS, LEF, extraction and its
own output-power row). The whole-circuit benches simulate pacore extracted from its layout
(capacitance only) and the other blocks as schematics with junction areas and estimated wire
loads.

| Bench | What it runs | Rows |
|---|---|---|
| carrier | Whole circuit, full-scale carrier (constant I and Q streams), 30.5 ns | pout, pout_mismatch, pout_stretch, supply_power |
| tone | Whole circuit, 0.7 DSM tone at 14.06 MHz, one tone period after settling | image, function, function_typ |
| wake | Whole circuit with the sequencer in d_cosim, 1.4 us of sleep, then en | wake |
| sleep | Whole circuit, clocks stopped, 20 us | sleep_current |
| model | Characterises the real-number model on the extracted pacore and a whole-circuit run, then runs it in Verilator | noise, noise_stretch, agreement |
| logic, reset | The sequencer's testbench and reset test in Icarus (rtl/README.md) | logic_bench, logic_reset |
| flow | The sequencer through the kit's stock OpenROAD flow | logic_setup_slack, logic_hold_slack, logic_violations |

Three planted faults are patches that the sign-off applies to a copy of the project: the n side of
the array on the p-side tap lines (row pout must fail), tap 3's lines swapped at the array (row
noise), and tap_en raised with the precharge still on (row logic_bench). pacore's configuration
has a fourth, a column of top plates left off the output bus, which LVS must catch.

## Real-number model

model/ holds the model of the IP (jinfirpa_rnm.sv), the benches' matching network (match_network.sv)
and the bench that runs them (tb_rnm.sv), in Verilator for the model bench and in Icarus for the
unit tests. Each side of the array is one branch: the
capacitance-weighted mean of its ports' bottom-plate levels drives the series resistance of the
drivers and the array's capacitance into the top plate, which carries a parasitic capacitance to
ground. This holds exactly because every unit's driver resistance times its capacitance is the
same. The network is solved as its half circuit with trapezoidal companion models, 32 steps a slot.

model/characterise.py takes the parameters at each corner in the model bench:

| Parameter | From |
|---|---|
| Each port's capacitance | Steps of one port after another on the extracted pacore with both outputs floating, scaled by the top plate's capacitance at 300 MHz |
| Top-plate parasitic | The rest of the top plate's capacitance at 300 MHz |
| Branch resistance | Real part of the branch impedance at 900 MHz, with the ports held low and high (mean of both) |
| Each port's stream delay, inversion and sleep level | A whole-circuit run with random streams for 8 ns, decoded slot by slot on the nets at pacore's ports |
| Tap enable latency | The same run: tap enable to the first port that leaves its sleep level |

The same whole-circuit run then carries the full-scale carrier, whose fundamental the model must
match within 0.5 dB (dfund_db). The model's noise figure, nr_db, is the 250 to 450 MHz noise of the
same streams through one tap of the whole capacitance over that through the decoded taps, each
over its own tone, in a spectrum of 2^15 samples of the 0.7 tone at the load. It also prints its
rise to 63 % of the final fundamental after tap enable beside the transistors' (rise_model_ns and
rise_transistors_ns). It does not run the sequencer.

## CPU time

Each simulation is one ngspice thread. In the CI run of 6fe8636, on eight cores with the machine to
itself, a run on the extracted pacore took about 4 minutes for the carrier, 10 to 12 for the tone,
22 to 25 for wake-up and 26 for sleep, and the model bench 6 minutes a corner (its whole-circuit
run about 5, the model in Verilator under a minute). The flow took 2 minutes and the sequencer's
tests seconds. The whole .ci/run took 62 minutes: 46 for the sign-off's rows, 12 for the three
planted faults of signoff/jinfirpa.toml (the model's fault reruns the model bench at four corners),
and the rest for the unit tests, the layout and pacore's own sign-off. The aim of 30 to 40 minutes
is not reached. The sign-off starts the runs in the order of the locked rows, so the wake and sleep
runs start 4 to 8 minutes in and the model benches after the last tone runs, 36 minutes in. No
record was shortened to save time.

A profile of the wake run at tt on the schematic core shows where its time goes: the first 450 ns
(reset and the running clk450) took 174 s, the 930 ns of sleep with every clock stopped 46 s, and
the last 70 ns, in which the clocks restart and the burst begins, about 910 s. A smaller largest
step (20, 50 or 100 ps in place of 500 ps) made the sleep stretch cost more than it saved, so the
deck keeps 500 ps.

## Use

You need the tools of this machine's image: ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Magic with the kit's technology files, Yosys, OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME, KLayout, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. Two commands do all the work:

| Command | What it does |
|---|---|
| `make` | Builds the stimuli and the sequencer library, runs the full-scale carrier at typical and prints its output power |
| `make test` | Runs the unit tests, draws pacore and then runs `signoff run` on every configuration in signoff/ (what CI runs) |

`make plots PLOT_RUNS=DIR PLOT_LABEL=TEXT` redraws the datasheet's curves from a sign-off run's
folders with doc/plots.py (it needs matplotlib), and `python3 doc/area_estimate.py` prints the
area estimate of the blocks that are not drawn. `make mismatch` runs 30 fixed-seed samples of the tone and the carrier at tt outside CI and writes
their table into doc/mismatch.rst. `benches/blocks/crossed.sh` runs the block benches at the nine
crossed corners of doc/crossed_corners.rst.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list in signoff/pending, which CI prints. While you design,
`signoff sim signoff/jinfirpa.toml BENCH --corner tt --samples 0` runs one bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One subcircuit a file: the leaves clkbuf, tspc_ff, upmux, pacore, precharge, and the levels tapslice and jinfirpa. clkbuf also buffers sleep, the inverse of clk_en, for the flip-flops' clamps |
| benches/ | The carrier, tone, wake and sleep decks, their harness (package, matching network, load) and the sequencer's d_cosim lines; benches/blocks/ holds the blocks' own design benches |
| rtl/, tb/ | The sequencer, its d_cosim wrapper, its testbench, reset test and smoke deck |
| flow/ | The sequencer's OpenROAD flow: configuration, constraints, run script and report reader |
| model/ | The real-number model, its bench and its characterisation |
| benchlib/ | The benches' Python library: the modulator, the stimulus writer, the network model and the spectrum and timing measures |
| layout/ | The Magic Tcl script that draws pacore, and the script that draws its picture |
| signoff/ | The sign-off configurations of the whole circuit (jinfirpa.toml) and of the drawn pacore (pacore.toml), the locked limits and the pending list |
| tests/ | Unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | The datasheet and its curves, the design review, the wake-up attempts, the mismatch and crossed-corner results, and the notes on design failures |
