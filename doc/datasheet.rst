jinfirpa datasheet
==================

jinfirpa is a differential switched-capacitor pre-power amplifier for a 900 MHz transmitter on IHP
SG13G2. You feed it one-bit, second-order delta-sigma I and Q streams at 1.8 GS/s and four 25 %
quadrature phases at 900 MHz, and it delivers the up-converted carrier on two top-plate outputs
that you connect to your matching network. Its 80 unit cap_cmim capacitors are both the D/A
converter and the band filter: nine taps weighted 1 3 5 7 8 7 5 3 1 after a Hann window remove
the modulator's noise 250 to 450 MHz from the carrier. A burst sequencer (rtl/seq.sv) orders the
clocks, the outputs' mid-rail precharge and the taps around each burst, so you drive one enable.

Every device is sg13_lv. The IP runs from 1.08 to 1.32 V over -40 to 85 C.

Ports
-----

The IP comes in two parts. The analog part is the subcircuit jinfirpa (cells/jinfirpa.sp and its
leaves), whose four leaves are drawn: the clock buffer, the tap slice (nine times), pacore and the
precharge. The sequencer is synthesisable SystemVerilog (rtl/seq.sv) that
you build with your own logic on sg13g2_stdcell and connect to the analog part's four enables.

============== ========= ================================================ =====================
Analog part    Direction Function                                         Allowed voltage
============== ========= ================================================ =====================
din_i, din_q   input     One-bit I and Q streams, 1.8 GS/s each           vss to vddd
ph0 to ph3     input     25 % quadrature phases at 900 MHz                vss to vddd
div_en         input     From seq: powers the precharge's divider         vss to vddd
clk_en         input     From seq: gates the phase clocks                 vss to vddd
pre_en         input     From seq: ties the outputs to mid-rail           vss to vddd
tap_en         input     From seq: lets the taps drive the array          vss to vddd
vdda           supply    Drivers and array                                1.08 to 1.32 V
vddd           supply    Clock buffer, tap slices and precharge           equal to vdda
vss            ground    Common ground                                    0 V
outp, outn     output    Top plates of the array, to the matching network -1.4 to +2.7 V
============== ========= ================================================ =====================

============== ========= ================================================
Sequencer      Direction Function
============== ========= ================================================
clk450         input     450 MHz clock from the same time base as the phases
rst_n          input     Reset, active low, asynchronous
en             input     Burst enable, asynchronous
div_en, clk_en output    To the analog part, each straight from a flip-flop
pre_en, tap_en output    To the analog part, each straight from a flip-flop
============== ========= ================================================

The outputs swing beyond both rails in operation, because the array's capacitance is resonated by
your network. Only capacitors and rhigh resistors touch them inside the IP. Their pads' protection
must stay off from -1.4 to +2.7 V, so plain diodes to vdda and vss cannot be used there. The
network must give the outputs no DC path, because the precharge alone sets their common mode.

Every whole-circuit bench changes din_i 242 ps after each rising edge of ph0 and ph2 and din_q
242 ps after each rising edge of ph1 and ph3, so that at tt each stream changes a full slot away
from the clock edge of its flip-flops. The whole-circuit figures below were taken with that timing,
and no whole-circuit bench drives any other. Streams that change together on the rising edges of
ph0 and ph2 were seen to be captured wrongly at 1.08 V and at the slow corners.

Operation
---------

A burst starts when en rises. The sequencer raises clk_en, lets the delay lines fill for three
clk450 cycles, releases the precharge one cycle before the end of the fill and then raises tap_en.
When en falls it lowers tap_en, applies the precharge and stops the clocks, in that order. Between
bursts each side's array holds half of its units high, so the outputs sit at mid-rail and waking
moves no charge onto them.

============================================ ==============================================
Rule                                         Value
============================================ ==============================================
clk450 and the phases run before en rises    at least 3 carrier periods (3.3 ns)
clk450 keeps running after en falls          6 rising edges, then every clock may stop
en is ignored after reset release            4096 clk450 cycles (9.1 us), while the outputs settle
Burst length                                 no limit; keepers hold the common mode
Matching network                             about 200 ohm differential at 900 MHz, no DC path
============================================ ==============================================

The benches use a lumped network with inductors of Q 15: 30.3 nH in series with each output,
1.53 pF across the two legs and 7.66 nH in series with each leg of the 50 ohm load.

Results
-------

Every figure below comes from the CI run on a fresh clone of commit 3a8f9a5 (`bash .ci/run`),
in which every leaf is simulated from its extracted layout. The Source column says whether it comes
from the extracted leaves, from the model, from the sequencer's RTL or from its routed netlist.
doc/drawn_leaves.rst sets these figures beside those of the schematic leaves.

================================================================== ================ ============ ======= ====== ====== ========= =======
Figure                                                             Limit            tt           ss_cold ss_hot ff_hot Source    Bench
================================================================== ================ ============ ======= ====== ====== ========= =======
Output power, full-scale carrier (dBm)                             at least -2      5.36         4.34    4.27   6.08   extracted carrier
Output power, 8 mismatch samples (dBm)                             at least -2      5.36                               extracted carrier
Output power, 0.7 tone at 14.06 MHz (dBm)                                           -1.06        -2.60   -2.78  -0.22  extracted tone
Supply power, full-scale carrier (mW)                              at most 26 (tt)  18.8         14.5    14.6   24.2   extracted carrier
Image rejection, 0.7 tone at 14.06 MHz (dBc)                       at least 30      43.3         39.2    43.2   46.7   extracted tone
Image rejection, 0.7 tone at 14.06 MHz, 8 mismatch samples (dBc)   at least 30      35.3 to 46.2                       extracted tone
Noise 250-450 MHz below one tap, one tone period (dB)              at least 20      22.4         21.6    21.7   23.0   extracted tone
Noise 250-450 MHz below one tap, 2^15 samples (dB)                 at least 20      22.6         22.1    22.1   23.1   model     model
Noise below one tap, the tone's own record (dB)                                     22.4         21.2    21.3   22.9   model     model
Model fundamental minus transistors' (dB)                          -0.5 to 0.5      0.17         0.16    0.16   0.14   model     model
Wake-up, en to within 1 dB (ns)                                    at most 30       15.90        16.32   16.32  15.76  extracted wake
Rise to 63 % after tap enable, transistors (ns)                                     1.58         2.01    2.00   1.38   extracted model
Rise to 63 % after tap enable, model (ns)                                           1.53         1.72    1.71   1.21   model     model
Sleep current, clocks stopped (uA)                                 at most 20                                   9.35   extracted sleep
Lowest output, outp and outn (V)                                                    -1.12        -0.96   -0.95  -1.25  extracted carrier
Highest output, outp and outn (V)                                                   2.29         2.01    2.00   2.56   extracted carrier
Precharge gate side to the nearest rail (V)                        at least 0.3     0.57         0.52    0.52   0.62   extracted carrier
Set-up margin of the I line to its phases (ps)                                      177          122     120    205    extracted tone
Set-up margin of the Q line to its phases (ps)                                      177          111     109    203    extracted tone
Hold margin after the phases, worse line (ps)                                       48           62      47     30     extracted tone
Sequencer testbench failures                                       0                0                                  logic     logic
Sequencer outputs unknown after reset                              0                0                                  logic     reset
Sequencer worst setup slack, slow and fast (ns)                    at least 0       0.347                              routed    flow
Sequencer worst hold slack, slow and fast (ns)                     at least 0       0.068                              routed    flow
Sequencer routed violations                                        0                0                                  routed    flow
================================================================== ================ ============ ======= ====== ====== ========= =======

The drawn precharge alone, on 40 unit capacitors a side, settles both outputs from a rail to 10 mV
from mid-rail in 2.56 us at ss_cold (signoff/precharge.toml, extracted, same CI run). Two more
figures come from the block benches in benches/blocks, on schematics: a one-second burst ends
0.0002 mV (ss_cold) and 0.013 mV (ff_hot) off mid-rail, and the precharge with the schematic pacore
settles from a rail to 10 mV from mid-rail in 4.39 us at ss_cold (benches/blocks/README.md). The
model's parameters at each corner are in the model bench's log:

================================================ ======= ======= ======= =======
Model parameter (model bench)                    tt      ss_cold ss_hot  ff_hot
================================================ ======= ======= ======= =======
Series resistance of a side's drivers (ohm)      3.98    4.92    5.69    3.49
Array capacitance of a side (fF)                 1000    1089    1088    904
Top-plate parasitic with the output wires (fF)   71.9    78.3    79.9    71.8
Tap enable to the first port edge (ns)           0.56    0.91    0.90    0.42
================================================ ======= ======= ======= =======

The wake-up figure counts from en rising 20 ps after a clk450 edge, which the synchroniser misses,
so it is the slowest case. The project's goal of 15 ns is not met, and doc/wake_up.rst records
what was tried. The noise figures are not power spectral densities. The tone bench compares
spectra of one tone period (71.1 ns) and refers them to the array through the network model, and
the model compares 2^15 samples at the load, where the network weights the band, so the 26 dB
stretch row is out of reach with these taps (design review C-20). With the 0.7 tone at 14.06 MHz,
image rejection misses the project's own targets of 40 dBc at every corner and 36 dBc in 30 samples
(doc/mismatch.rst, whose tones were last run on the tap slice before its multiplexer was sized for
the slow corners).

The image depends on the tone's frequency and amplitude, because the slot timing errors behind it
follow the data. A 0.7 tone at 28.1 MHz was seen to give less than 30 dBc at ss_cold and ss_hot,
and no bench of the project runs that tone. A tone of 0.1 at 14.06 MHz gives 27.8 dBc at tt
(extracted, `make small-tone` on commit d886483, document "Small tone").

The model's noise on the tone bench's own streams and record comes within 0.45 dB of the
transistors' at every corner (22.4 against 22.4 dB at tt, 21.2 against 21.6 dB at ss_cold, 21.3
against 21.7 dB at ss_hot, 22.9 against 23.0 dB at ff_hot). The tone bench's set-up figures read
the true data lines only. Read on all four data lines at half the supply, the set-up at ss_cold is
85.4 ps for I and 96.4 ps for Q, short of the project's goals of 90 ps on each line and 5 ps between
them (design failure note "I and Q lines apart in set-up"). The hold at ff_hot is 30 ps.

Sources: "extracted" is the whole circuit with every leaf extracted from its layout (capacitance
only) and the top level's estimated wire loads between the leaves. "model" is the real-number model
(model/), characterised at each corner on the extracted pacore and a whole-circuit run in the same
bench. "logic" is the sequencer's RTL in Icarus, "routed" the
sequencer after the OpenROAD flow. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C),
ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). Mismatch rows take 8 fixed-seed samples at tt;
doc/mismatch.rst holds 30.

A full-scale carrier is the largest fundamental the IP can make (constant I and Q streams). A DSM
tone of amplitude A sits 20 log10(A / sqrt 2) below it, 6.1 dB at the benches' A = 0.7.

Curves
------

The curves come from the run folders of the CI run of 0b0a19a, drawn by `make plots`
(doc/plots.py), and the layout pictures from each leaf's GDS by `make layout-plot`.

.. image:: tone_spectrum.png

The tone bench's record on transistors (one tone period, 71.1 ns, so its bins lie 14.06 MHz apart)
and the model's record of 2^15 samples at the same corner. The model also shows the same streams
through one tap of 40 units, against which the noise between the dotted lines is measured.

.. image:: wake_envelope.png

.. image:: pout_corners.png

.. image:: pacore_layout.png

pacore, 334.15 by 208.2 um: the array of 80 units and its dummies in the middle, the first stages on
the left, the decoupling on the right.

.. image:: tapslice_layout.png

One tap slice, 71.80 by 15.60 um: the I flip-flop and the p side below the shared vddd rail, the Q
flip-flop and the n side mirrored above it, and the lines that run through the column of nine.

.. image:: clkbuf_layout.png

The clock buffer, 65.2 by 49.57 um: seven strips side by side (clk_q, p0 to p3, clk_i, and the
retiming latch with the sleep buffer), each with its input at the bottom and its driver at the top.
Above them the output fan brings each line to the x of its track in the slices, in Metal5 between
vss shields. Every phase line runs the same length across, and so do both clocks.

.. image:: precharge_layout.png

The precharge, 45.8 by 44.2 um: the transistors along the top, and below them the rhigh strips of
the interdigitated divider, the keepers and the isolation resistors, with the capacitors drawn over
the strips.

Area
----

=================================== ============== ===============================================
Block                               Area           Source
=================================== ============== ===============================================
pacore (drivers, array, decoupling) 69,570 um2     drawn, 334.15 by 208.2 um (signoff/pacore.toml)
tapslice, 9 tiles                   10,128 um2     drawn, 71.80 by 15.60 um a tile (tapslice.toml)
clkbuf                              3,232 um2      drawn, 65.2 by 49.57 um (signoff/clkbuf.toml)
precharge                           2,024 um2      drawn, 45.8 by 44.2 um (signoff/precharge.toml)
vddd decoupling, 30 pF              20,808 um2     estimated, not drawn
wires between the leaves            908 um2        estimated, not drawn
seq                                 2,549 um2      routed cell area, on a die of 15,252 um2 (flow)
=================================== ============== ===============================================

The drawn areas are those that the sign-off of each leaf prints (CELL.area_um2). The estimate comes
from `python3 doc/area_estimate.py`, which takes each capacitor of the top level with 1 um around
it, and each estimated wire between the leaves as a 1 um track as long as its load at 0.2 fF/um.
The IP comes to about 109,000 um2 with the sequencer's cells and 122,000 um2 with its routed die,
before the leaves are assembled into one macro.

Integration
-----------

`make layout` writes each leaf's GDS into build/layout/ (pacore.gds with pacore.lef, and
clkbuf/, tapslice/ and precharge/ with one GDS each). The leaves are not yet assembled into one
macro, so the top level's wires are estimates (cells/jinfirpa.sp). The estimates assume this
placement:

- The nine tap slices abut in a column, slice 1 at the bottom, with p0 to p3, clk_i, clk_q,
  sleep, tap_en and the supplies running straight through them.
- The clock buffer sits below the column with its outputs on its top edge, its left edge
  22.425 um left of the column's, so that each output stands straight below its track and runs
  20 um up into the stack. tap_en and the slices' supply straps pass to its right.
- pacore stands to the right of the column, with tap k's pins in its row k.
- The precharge stands beside pacore at mid-height, with its outputs turned to the array.

The pins are on these layers:

======================== =============== =======================================
Pin                      Layer           Place
======================== =============== =======================================
pacore rfp1-9, rfn1-9    Metal3          left edge, tap k in row k (7.8 um rows)
pacore vdda, vss         Metal2 trunks   left edge
pacore outp              TopMetal2, 5 um top edge, 78.2 um from the left edge
pacore outn              TopMetal2, 5 um bottom edge, 78.2 um from the left edge
tapslice rfp, rfn        Metal3          right edge, 4.44 and 11.16 um up
tapslice di, dq          Metal4          bottom edge, 0.65 and 1.65 um in
tapslice qi, qq          Metal4          top edge, above di and dq
tapslice clk_i, clk_q    Metal4          through the tile, 3.15 and 4.65 um in
tapslice sleep, tap_en   Metal4          through the tile, 9.15 and 49.65 um in
tapslice p0 to p3        Metal4          through the tile, 18.15 to 27.15 um in
tapslice vss, vddd       Metal4 straps   through the tile, 64.95 and 67.70 um in
tapslice idle            Metal4          centre rail, 42.65 um in
clkbuf ph0 to ph3        Metal3          bottom edge, 17.7 to 45.3 um in
clkbuf clk_en            Metal3          bottom edge, 57.7 um in
clkbuf clk_i, clk_q      Metal4, 0.4 um  top edge, 25.575 and 27.075 um in
clkbuf sleep             Metal4, 0.4 um  top edge, 31.575 um in
clkbuf p0 to p3          Metal4, 0.4 um  top edge, 40.575 to 49.575 um in
clkbuf vss, vddd         Metal2 straps   left edge
precharge outp, outn     Metal2          bottom edge, 2.4 and 43.4 um in
precharge pre_en, div_en Metal2          top edge, 25.0 and 20.2 um in
precharge vss, vddd      Metal2, Metal1  top edge
======================== =============== =======================================

Connect the first element of your matching network straight to outp and outn. Only these pins,
their pads and that element's near terminal carry the swing beyond the rails.
