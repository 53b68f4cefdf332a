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

## Ports

| Port | Direction | Function |
|---|---|---|
| din_i, din_q | input | One-bit I and Q streams, 1.8 GS/s each |
| ph0, ph1, ph2, ph3 | input | 25 % quadrature phases at 900 MHz |
| clk_en, tap_en, pre_en, div_en | input | From the sequencer (rtl/seq.sv) |
| vdda | supply | Drivers and array, 1.08 to 1.32 V |
| vddd | supply | Clock buffer, tap slices and precharge, at the same voltage |
| vss | ground | Common ground |
| outp, outn | output | Top plates of the array, to the matching network |

The outputs swing beyond both rails (about -1.1 to +2.3 V at tt and -1.2 to +2.5 V at ff_hot), so
only capacitors and rhigh resistors touch them inside the IP.

## Layout and integration

pacore, the drivers and the capacitor array, is drawn by layout/pacore.tcl from the kit's device
generators (`make layout` writes build/layout/pacore.gds, and `make layout-plot` redraws the
picture below with layout/plot.py). The block is 327.75 um by 208.2 um (68,238 um2). The array with
its ring of 40 dummy capacitors takes 76 um by 93.6 um, the 60 pF vdda decoupling a block of about
207 um by 207 um on its right, and the 18 first stages stand at its left. Each tap's units are placed
point-symmetric about the array's centre, the n unit of each pair in the column next to its p unit,
and each unit's driver beside its own capacitor. The single units of taps 1 and 9 cannot be centred
and sit 3.8 to 11.4 um off the centre. The rest of the IP (clock buffer, tap slices, precharge and
sequencer) is not drawn yet.

![pacore layout](doc/pacore_layout.png)

| Pin of pacore | Layer | Place |
|---|---|---|
| rfp1 to rfp9, rfn1 to rfn9 | Metal3 | left edge |
| vdda, vss | Metal2 trunks | left edge |
| outp | TopMetal2, 5 um wide | top edge, 71.8 um from the left edge |
| outn | TopMetal2, 5 um wide | bottom edge, 71.8 um from the left edge |

The first element of the matching network, the series inductor L1 of each side in the benches, must
connect straight to outp and outn. Only outp, outn, their pads and that inductor's near terminal
carry the swing beyond the rails. Their pad protection must stay off from -1.3 to +2.6 V, because
plain diodes to vdda and vss would conduct at every peak. The network must leave the outputs with no
DC path, so that the precharge alone sets their common mode.

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire
loads, no layout extracted) in a CI run (`bash .ci/run` on a fresh clone, which runs
`signoff run signoff/jinfirpa.toml`), unless its row names a block bench. A second CI run on the
final tree, after the benches' shared includes were factored out, gave the same figures. The real-number model is not built yet, so no figure comes from
it. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot
(1.32 V, 85 C), and the mismatch rows take 8 fixed-seed samples at tt.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Output power, full-scale carrier (dBm) | at least -2, +2 at tt (stretch) | 5.06 | 3.88 | 3.71 | 5.80 | carrier |
| Output power, 8 mismatch samples (dBm) | at least -2 | 5.06 to 5.07 | | | | carrier |
| Supply power, 0.7 tone (mW) | at most 26 at tt | 12.2 | 9.6 | 9.5 | 15.3 | tone |
| Supply power, full-scale carrier (mW) | | 12.7 | 9.7 | 9.7 | 16.1 | carrier |
| Image rejection (dBc) | at least 30 | 37.6 | 32.5 | 32.1 | 41.6 | tone |
| Image rejection, 8 mismatch samples (dBc) | at least 30 | 33.1 to 43.1 | | | | tone |
| Noise 250 to 450 MHz from the carrier, below one tap (dB) | at least 20 | 22.8 | 21.9 | 22.0 | 23.2 | tone |
| Tone power, A = 0.7 (dBm) | | -1.60 | -3.44 | -3.69 | -0.60 | tone |
| Wake-up, en to within 1 dB (ns) | at most 30 | 20.2 | 20.5 | 20.4 | 20.0 | wake |
| Sleep current, clocks stopped (uA) | at most 20 at ff_hot | | | | 6.8 | sleep |
| Set-up margin of the I and Q data to their phases (ps) | | 151 | 70 | 85 | 196 | tone |
| Hold margin after the phases (ps) | | 58 | 131 | 104 | 40 | tone |
| Output swing, outp and outn (V) | | -1.12 to 2.27 | -0.92 to 1.94 | -0.89 to 1.91 | -1.21 to 2.49 | carrier |
| Precharge gate side, distance to the nearest rail (V) | at least 0.3 | 0.58 | 0.53 | 0.53 | 0.64 | carrier |
| Common-mode offset at the end of a 1 s burst (mV) | | | 0.0002 | | 0.013 | benches/blocks burst |
| Precharge settling, a rail to 10 mV from mid-rail (us) | | | 4.39 | | | benches/blocks settle |

The tone sits 20 log10(A/sqrt 2) below the full-scale carrier, 6.1 dB at A = 0.7. The noise figure
is referred back to the array through the bench's matching network, and it compares spectra of one
tone period (71.1 ns), so it is not a power spectral density. The output swing must be tolerated by
the pad ring. The image rejection leaves 2.1 dB of margin at ss_hot, and the noise figure 1.9 dB at
ss_cold. In sleep the clocks froze with ph0 high, and p0 to p3, clk_i and clk_q stayed below 6 uV.
en changes 20 ps after a clk450 edge in the wake bench, the synchroniser's slowest case. The wake and
sleep benches run the sequencer built with a 32-cycle reset hold, to save CPU time, and start the
outputs at mid-rail, where the product's 4096-cycle hold leaves them. The full hold is checked by
the sequencer's smoke deck (tb/seq_cosim.sp), which `make test` runs.

### Operating rules

| Rule | Value |
|---|---|
| clk450 must run after en falls, before every clock stops | 6 rising edges |
| en is ignored after reset release while the precharge settles | 4096 clk450 cycles (9.1 us) |
| Clocks must run before en rises | The benches start them 9 carrier periods (10 ns) ahead |
| Burst length | No limit. Keepers hold the outputs' common mode at mid-rail |

### CPU time

Each run is one ngspice thread. In the CI run above, on 8 cores, a carrier run took 111 to 142 s, a
tone run 313 to 404 s, a wake run 633 to 772 s and the sleep run 743 s, each the wall time of a
single-threaded run with up to eight running at once. The whole CI run took 26 minutes and 166 CPU
minutes, and the second one 24 minutes and 158 CPU minutes. That is inside the 30 minutes that the specification aims at, but over the 20-minute budget
for CI on 8 cores, and the tone, wake and sleep runs exceed the 6-minute budget of one
whole-circuit run. An earlier sign-off run of this design, before the clock buffer's latch clear and
the last changes to the wake and sleep benches, took 17.6 minutes with tone runs of 212 to 275 s. The wake and sleep runs cost most, because every clk450
edge and every microsecond of sleep takes whole-circuit time steps of about 20 ms each.

## Use

You need the tools of this machine's image: ngspice 45 with d_cosim, Verilator, Magic with the
kit's technology files, Python 3 with numpy and pytest, and `signoff`, the project's sign-off
command. Two commands do all the work:

| Command | What it does |
|---|---|
| `make` | Builds the stimuli and the sequencer library, runs the full-scale carrier at typical and prints its output power |
| `make test` | Runs the unit tests, draws pacore and then runs `signoff run` on every configuration in signoff/ (what CI runs) |

`make mismatch` runs 30 fixed-seed samples of the tone and the carrier at tt outside CI and writes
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
| rtl/, tb/ | The sequencer, its d_cosim wrapper and its smoke deck |
| model/ | The modulator, the stimulus writer, the network model and the spectrum and timing measures |
| layout/ | The Magic Tcl script that draws pacore, and the script that draws its picture |
| signoff/ | The sign-off configurations of the whole circuit (jinfirpa.toml) and of the drawn pacore (pacore.toml), the locked limits and the pending list |
| tests/ | Unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | The design review, the mismatch and crossed-corner results, the layout picture and the notes on design failures |
