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

============== ========= ================================================ =====================
Port           Direction Function                                         Allowed voltage
============== ========= ================================================ =====================
din_i, din_q   input     One-bit I and Q streams, 1.8 GS/s each           vss to vddd
ph0 to ph3     input     25 % quadrature phases at 900 MHz                vss to vddd
clk450         input     Sequencer clock, 450 MHz, from the same time base vss to vddd
rst_n          input     Sequencer reset, active low, asynchronous        vss to vddd
en             input     Burst enable, asynchronous                       vss to vddd
vdda           supply    Drivers and array                                1.08 to 1.32 V
vddd           supply    Clock buffer, tap slices, precharge, sequencer   equal to vdda
vss            ground    Common ground                                    0 V
outp, outn     output    Top plates of the array, to the matching network -1.4 to +2.7 V
============== ========= ================================================ =====================

The outputs swing beyond both rails in operation, because the array's capacitance is resonated by
your network. Only capacitors and rhigh resistors touch them inside the IP. Their pads' protection
must stay off from -1.4 to +2.7 V, so plain diodes to vdda and vss cannot be used there. The
network must give the outputs no DC path, because the precharge alone sets their common mode.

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
clk450 and the phases run before en rises    at least 9 carrier periods (10 ns)
clk450 keeps running after en falls          6 rising edges, then every clock may stop
en is ignored after reset release            4096 clk450 cycles (9.1 us), while the outputs settle
Burst length                                 no limit; keepers hold the common mode
Matching network                             about 200 ohm differential at 900 MHz, no DC path
============================================ ==============================================

The benches use a lumped network with inductors of Q 15: 30.3 nH in series with each output,
1.53 pF across the two legs and 7.66 nH in series with each leg of the 50 ohm load.

Results
-------

RESULTS_TABLE

Sources: "extracted" is the whole circuit with pacore extracted from its layout (capacitance only)
and the other blocks as schematics with junction areas and estimated wire loads. "model" is the
real-number model (model/), characterised at each corner on the extracted pacore and a
whole-circuit run in the same bench. "logic" is the sequencer's RTL in Icarus, "routed" the
sequencer after the OpenROAD flow. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C),
ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). Mismatch rows take 8 fixed-seed samples at tt;
doc/mismatch.rst holds 30.

A full-scale carrier is the largest fundamental the IP can make (constant I and Q streams). A DSM
tone of amplitude A sits 20 log10(A / sqrt 2) below it, 6.1 dB at the benches' A = 0.7.

Curves
------

.. image:: tone_spectrum.png

The tone bench's record on transistors (one tone period, 71.1 ns, so its bins lie 14.06 MHz apart)
and the model's record of 2^15 samples at the same corner. The model also shows the same streams
through one tap of 40 units, against which the noise between the dotted lines is measured.

.. image:: wake_envelope.png

.. image:: pout_corners.png

.. image:: pacore_layout.png

Area
----

=================================== ============== =========================================
Block                               Area           Source
=================================== ============== =========================================
pacore (drivers, array, decoupling) 69,570 um2     drawn, 334.15 by 208.2 um
seq                                 SEQ_AREA       routed by the OpenROAD flow
clkbuf, tap slices, precharge       REST_AREA      estimated, not drawn
=================================== ============== =========================================

Integration
-----------

`make layout` writes build/layout/pacore.gds and pacore.lef, whose pins are on these layers:

=========================== ================= ==============================================
Pin of pacore               Layer             Place
=========================== ================= ==============================================
rfp1 to rfp9, rfn1 to rfn9  Metal3            left edge
vdda, vss                   Metal2 trunks     left edge
outp                        TopMetal2, 5 um   top edge, 78.2 um from the left edge
outn                        TopMetal2, 5 um   bottom edge, 78.2 um from the left edge
=========================== ================= ==============================================

Connect the first element of your matching network straight to outp and outn. Only these pins,
their pads and that element's near terminal carry the swing beyond the rails.
