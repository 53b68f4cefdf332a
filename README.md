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

The outputs swing beyond both rails (about -1.2 to +2.3 V at tt and -1.3 to +2.6 V at ff_hot), so
only capacitors and rhigh resistors touch them inside the IP.

## Layout and integration

pacore, the drivers and the capacitor array, is drawn by layout/pacore.tcl from the kit's device
generators (`make layout` writes build/layout/pacore.gds, and `make layout-plot` redraws the
picture below with layout/plot.py). The block is 334.15 um by 208.2 um (69,570 um2). The array with
its ring of 40 dummy capacitors takes 76 um by 93.6 um, the 60 pF vdda decoupling a block of about
207 um by 207 um on its right, and the 18 first stages stand at its left. Each tap's units are placed
point-symmetric about the array's centre, the n unit of each pair in the column next to its p unit,
and each unit's driver, three slices, beside its own capacitor and under its Metal5 plate. The single units of taps 1 and 9 cannot be centred
and sit 3.8 to 11.4 um off the centre. The rest of the IP (clock buffer, tap slices, precharge and
sequencer) is not drawn yet.

![pacore layout](doc/pacore_layout.png)

| Pin of pacore | Layer | Place |
|---|---|---|
| rfp1 to rfp9, rfn1 to rfn9 | Metal3 | left edge |
| vdda, vss | Metal2 trunks | left edge |
| outp | TopMetal2, 5 um wide | top edge, 78.2 um from the left edge |
| outn | TopMetal2, 5 um wide | bottom edge, 78.2 um from the left edge |

The first element of the matching network, the series inductor L1 of each side in the benches, must
connect straight to outp and outn. Only outp, outn, their pads and that inductor's near terminal
carry the swing beyond the rails. Their pad protection must stay off from -1.4 to +2.7 V, because
plain diodes to vdda and vss would conduct at every peak. The network must leave the outputs with no
DC path, so that the precharge alone sets their common mode.

## Results

Every figure below comes from the CI run on a fresh clone of commit 652a055 (`bash .ci/run`, which
runs `signoff run` on signoff/jinfirpa.toml and signoff/pacore.toml), unless its row names a block
bench. The whole-circuit benches simulate pacore extracted from its layout (capacitance only) and
the other blocks as schematics with junction areas and estimated wire loads. The block benches are
schematic. The real-number model is not built yet, so no figure comes from it. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), and the
mismatch rows take 8 fixed-seed samples at tt. doc/mismatch.rst holds 30 samples at tt.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Output power, full-scale carrier (dBm) | at least -2, +2 at tt (stretch) | 5.53 | 4.52 | 4.46 | 6.21 | carrier |
| Output power, 8 mismatch samples (dBm) | at least -2 | 5.52 to 5.53 | | | | carrier |
| Supply power, full-scale carrier (mW) | at most 26 at tt | 17.0 | 13.2 | 13.2 | 21.8 | carrier |
| Image rejection (dBc) | at least 30 | 40.4 | 36.4 | 36.0 | 43.2 | tone |
| Image rejection, 8 mismatch samples (dBc) | at least 30 | 34.9 to 48.3 | | | | tone |
| Noise 250 to 450 MHz from the carrier, below one tap (dB) | at least 20 at tt | 22.5 | 21.8 | 21.9 | 23.1 | tone |
| Wake-up, en to within 1 dB (ns) | at most 30 | 20.2 | 20.6 | 20.6 | 20.1 | wake |
| Sleep current, clocks stopped (uA) | at most 20 at ff_hot | | | | 8.6 | sleep |
| Set-up margin of the I and Q data to their phases (ps) | | 149 | 68 | 83 | 196 | tone |
| Hold margin after the phases (ps) | | 57 | 131 | 104 | 41 | tone |
| Output swing, outp and outn (V) | | -1.17 to 2.34 | -1.01 to 2.05 | -1.00 to 2.03 | -1.29 to 2.57 | carrier |
| Precharge gate side, distance to the nearest rail (V) | at least 0.3 | 0.58 | 0.53 | 0.53 | 0.63 | carrier |
| Common-mode offset at the end of a 1 s burst (mV) | | | 0.0002 | | 0.013 | benches/blocks burst |
| Precharge settling, a rail to 10 mV from mid-rail (us) | | | 4.39 | | | benches/blocks settle |

The noise figure is referred back to the array through the bench's matching network, and it
compares spectra of one tone period (71.1 ns), so it is not a power spectral density. The slices
deliver the tone to the tap inputs with an image about 45 dBc down at every corner. Between the tap
inputs and the outputs the unit drivers and the drawn tap lines fold the modulator's shaped noise
into the band around the carrier, less the stronger the drivers are. Each unit driver is therefore
three slices, and the first stages are sized so that every tap line switches at the same time
(design failure notes "Image rejection held down by in-band distortion after the tap inputs" and
"Unequal tap delays after the wider unit drivers"): the image at ss_hot rose from 29.9 to 36.0 dBc
and at tt from 35.4 to 40.4 dBc, for 3.7 mW more supply power at tt. The project's targets of
40 dBc at every corner and 36 dBc in every one of 30 samples at tt are not met: the slow corners
give 36.0 and 36.4 dBc, and of the 30 samples in doc/mismatch.rst, samples 22, 1 and 18 give 32.0,
34.9 and 35.2 dBc (median 41.7 dBc). In sleep the clocks froze with ph0
high. en changes 20 ps after a clk450 edge in the wake bench, the synchroniser's slowest case. The
wake and sleep benches run the sequencer built with a 32-cycle reset hold, to save CPU time, and
start the outputs at mid-rail, where the product's 4096-cycle hold leaves them. The full hold is
checked by the sequencer's smoke deck (tb/seq_cosim.sp), which `make test` runs.

### Operating rules

| Rule | Value |
|---|---|
| clk450 must run after en falls, before every clock stops | 6 rising edges |
| en is ignored after reset release while the precharge settles | 4096 clk450 cycles (9.1 us) |
| Clocks must run before en rises | The benches start them 9 carrier periods (10 ns) ahead |
| Burst length | No limit. Keepers hold the outputs' common mode at mid-rail |

### CPU time

Each run is one ngspice thread. With the three-slice unit drivers, a run on the extracted pacore
takes about 3.5 minutes for the carrier, 9 to 11 for the tone, 17 to 22 for wake-up and 20 for
sleep (CI run on a fresh clone of the commit that wrote the 30-sample table, with the machine to
itself; each run's time is its folder's first and last write). A profile of the wake run at tt on
the schematic core shows where its time goes: the first 450 ns (reset and the running clk450) took
174 s, the 930 ns of sleep with every clock stopped 46 s, and the last 70 ns, in which the clocks
restart and the burst begins, about 910 s. A smaller largest step (20, 50 or 100 ps in place of
500 ps) made the sleep stretch cost more than it saved, so the deck keeps 500 ps.

That CI run took 45.8 minutes and 285 CPU minutes: 39 minutes of whole-circuit runs on eight cores,
4 minutes for the planted circuit fault, and about 3 minutes for the tests, the layout and pacore's
own sign-off. The 29 runs need 264 CPU minutes, 33 minutes on eight cores at best, but the sign-off
starts them in the order of the locked rows, so the twelve carrier runs go first, the four wake
runs and the sleep run start 4 to 7 minutes in, and the last tone runs start 28 minutes in. No
record was shortened to save time.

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
| benchlib/ | The benches' Python library: the modulator, the stimulus writer, the network model and the spectrum and timing measures |
| layout/ | The Magic Tcl script that draws pacore, and the script that draws its picture |
| signoff/ | The sign-off configurations of the whole circuit (jinfirpa.toml) and of the drawn pacore (pacore.toml), the locked limits and the pending list |
| tests/ | Unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | The design review, the mismatch and crossed-corner results, the layout picture and the notes on design failures |
