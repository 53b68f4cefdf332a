Mismatch
========

All nine slices take the slot timing from the same four phase chains in the clock buffer, so a
device mismatch in a chain moves the edges and the width of that phase's pulses in every tap at
once. The I slots (p0, p2) and the Q slots (p1, p3) then weigh unequally at the carrier, which is an
I/Q gain and phase error and puts an image next to the tone. The slices' own NANDs and output
stages mismatch too, but each tap has its own draw and the Hann weights average them.

Worst sample
------------

In a 30-sample run of the tone at tt with the schematic pacore, sample 22 gave the lowest image
rejection, 30.9 dBc. A copy of the tone bench's run deck with sample 22's models and seed that also
saves the tap driver inputs shows where it comes from:

============================================== ================= =================
Figure, sample 22, tt                          Chains as built   Attempt 3
============================================== ================= =================
Image at the load (dBc)                        30.85             32.80
Tap inputs through the network (dBc)           34.35             37.26
p0, p1, p2, p3 rising after the grid (ps)      258.8 258.6       256.9 257.2
                                               255.1 249.1       254.4 250.7
p0, p1, p2, p3 falling after the grid (ps)     263.7 267.5       262.1 264.3
                                               257.1 268.2       257.7 266.3
============================================== ================= =================

The tap inputs already carry the image, with only the image bin raised next to the carrier, and
every tap shows the same edge pattern, so the error sits in the clock buffer's phase chains. The
nominal deck puts the image of the tap inputs at 46.3 dBc, and the drivers and array add the rest
(see the design failure note "Image rejection held down by in-band distortion after the tap
inputs").

Phase chains
------------

Each chain is a NAND2 of 1.2 um, two small inverters of 1 um and 0.5 um that set the lead of the
flip-flop clocks over the phases, and a taper of 1.4, 4 and 12 um to the phase line. The 0.5 um
nmos has a threshold spread of about 15 mV, and the kit spreads every channel length by 2 nm
whatever the width, which at 0.13 um is 1.5 % of the current. The chains are as built, because the
three sizings below either took too much of the lead or lost it at the outer corners:

======= ================================================ ============================================
Attempt Sizing of each chain                             Result
======= ================================================ ============================================
1       NAND2 2.4 um, lead inverters 3 and 1.5 um,       Image of the tap inputs 44.8 and 49.4 dBc at
        taper 4.2, 8 and 12 um, all at 0.13 um           seeds 1 and 2, but the phases 44 ps earlier
                                                         and 37 ps less set-up margin at tt
2       as attempt 1, lead inverters at 0.20 um          lead of the clocks 3 ps short at tt
        or 0.24 um                                       (0.20 um) or 17 ps long (0.24 um)
3       as attempt 1, lead inverters at 0.21 um          tt as built within 2 ps, 2 to 4 dB better
                                                         at seeds 1 to 3 and 2 dB at sample 22,
                                                         but set-up at ss_cold 41 ps (was 66) and
                                                         hold at ff_hot 27 ps (was 39)
======= ================================================ ============================================

The long channel of attempt 3 follows the carrier mobility more than the short-channel devices of
the clock chain do, so the lead of the clocks hardly changes from ss_cold (55 ps) to ff_hot (43 ps),
where the chains as built give 80 and 30 ps. The lead needs delay that tracks the clock chain, for
example wider short-channel inverters with more stages. The widths alone already gain about 4 dB.
At seed 1 the pulse widths of attempt 3 still differ by up to 7 ps between phases while the rising
edges agree within 2.6 ps, so the falling edges are where a further gain lies.

Figures of attempt 3, chain deck with seed 1, schematic:

============================== ================= ================= =================
Figure                         tt                ss_cold           ff_hot
============================== ================= ================= =================
d_s, ph1 to clk_i (ps)         206.4             308.7             154.1
ph to p delay, rising (ps)     253.4             364.0             197.1
Set-up margin, I and Q (ps)    149.2 and 150.2   41.3 and 43.3     202.6 and 202.5
Hold margin, I and Q (ps)      61.2 and 57.7     155.8 and 152.0   29.3 and 26.9
Supply power (mW)              6.77              5.24              8.81
============================== ================= ================= =================

Block proxy
-----------

The chain deck takes the kit's mismatch when the run folder's ``corner.inc`` names the mismatch
libraries and a seed, as signoff sim does for sample n::

    .lib cornerMOSlv.lib mos_tt_mismatch
    .lib cornerRES.lib res_typ_mismatch
    .lib cornerCAP.lib cap_typ_mismatch
    .param vdd=1.2
    .temp 27
    .option seed=N

Copy ``stim.inc`` and ``.spiceinit`` from a run of ``run.sh chain tt --delay 211 --enable 0.5``,
run ``ngspice -b benches/blocks/chain.sp`` in that folder and read the chain table with
``iqcheck.py chain.txt --vdd 1.2``. Its last figure, the image that the tap inputs' own I/Q error
would give, is the proxy. A seed draws the same normalised deviations in every sizing, so a
comparison between sizings is paired.

==== ========================= =========================
Seed Image of the tap inputs,  Image of the tap inputs,
     chains as built (dBc)     attempt 3 (dBc)
==== ========================= =========================
1    40.9                      43.6
2    45.7                      49.8
3    54.3                      57.5
4    51.3                      not run
5    70.6                      not run
6    40.4                      not run
==== ========================= =========================

Target
------

The project's target, not a limit of the specification, is at least 36 dBc of image rejection in
every one of 30 samples at tt. It is not met. In the table below, run with every leaf drawn and
extracted, samples 9 and 6 give 34.8 and 35.3 dBc, and the other 28 give 36.5 dBc or more, with a
median of 41.8 dBc. Sample 22, the worst in the run with the schematic leaves (32.0 dBc, extracted
pacore and the rest schematic), now gives 41.9 dBc. The clock gates' stacks were split in
reversed order for the drawn clock buffer (design failure note "Phase widths set by the clock
gates' stack order"), and the tap slice's sizes changed with its drawing; no run separates which
of these moved sample 22. The three sizings of the phase chains
above are the recorded attempts on the random part, and none of them is built. The unit drivers of
three slices and the matched first stages of pacore (design failure notes "Image rejection held
down by in-band distortion after the tap inputs" and "Unequal tap delays after the wider unit
drivers") raised the whole spread before: a 30-sample tone run before that change completed 28
samples, with sample 22 the worst at 29.3 dBc and a median of 36.0 dBc.

The carrier of sample 28 stopped at its operating point ("timestep too small" at the package's
vdda node), so the table lists it as failed and counts it in no statistic. Its tone, with the same
mismatch draw, ran. The locked row pout_mismatch takes samples 1 to 8, which all ran.

Whole-circuit samples
---------------------

The table holds 30 fixed-seed samples of the carrier and the tone at tt, whole circuit. Sample n
runs with the kit's mismatch models and seed n. signoff sim reported "Configured netlists", and a
leaf cell that it did not name there was simulated from its extracted layout. Output power is the
full-scale carrier's, and the image and the noise come from the tone. A sample whose bench did not
run, or printed no figure, is listed as failed and counts in no statistic. This section was written
by ``make mismatch`` from the runs of::

    make stim cosim
    signoff sim signoff/jinfirpa.toml carrier --corner tt --samples 30 --out build/mismatch/carrier
    signoff sim signoff/jinfirpa.toml tone --corner tt --samples 30 --out build/mismatch/tone

====== ================== =========== ======================== ============================
Sample Output power (dBm) Image (dBc) Noise below one tap (dB) Run
====== ================== =========== ======================== ============================
1      5.36               44.01       22.36                    complete
2      5.37               46.82       22.26                    complete
3      5.37               44.25       22.41                    complete
4      5.37               48.97       22.46                    complete
5      5.37               40.69       22.47                    complete
6      5.36               35.29       22.60                    complete
7      5.37               43.82       22.27                    complete
8      5.36               43.71       22.22                    complete
9      5.36               34.81       22.44                    complete
10     5.37               38.69       22.41                    complete
11     5.36               47.05       22.13                    complete
12     5.37               37.21       22.51                    complete
13     5.36               41.61       22.50                    complete
14     5.37               41.31       22.46                    complete
15     5.37               43.01       22.42                    complete
16     5.37               38.81       22.31                    complete
17     5.36               39.37       22.17                    complete
18     5.37               45.87       22.21                    complete
19     5.37               39.71       22.20                    complete
20     5.37               45.68       22.36                    complete
21     5.36               44.63       22.27                    complete
22     5.36               41.89       22.42                    complete
23     5.37               37.27       22.41                    complete
24     5.37               44.25       22.12                    complete
25     5.37               36.54       22.41                    complete
26     5.36               41.64       22.42                    complete
27     5.37               37.22       22.33                    complete
28     none               39.47       22.27                    failed: carrier: no post.log
29     5.37               42.98       22.41                    complete
30     5.37               42.54       22.43                    complete
====== ================== =========== ======================== ============================

========= ================== =========== ========================
Statistic Output power (dBm) Image (dBc) Noise below one tap (dB)
========= ================== =========== ========================
Worst     5.36               34.81       22.12
Median    5.37               41.77       22.41
Best      5.37               48.97       22.60
========= ================== =========== ========================
