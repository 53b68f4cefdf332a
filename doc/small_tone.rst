Small tone
==========

The sign-off's tone bench drives the I and Q streams with a baseband tone of 0.7 of full scale,
14.06 MHz above the carrier. The modulator's one-bit streams keep their full swing at any amplitude,
so a tone of 0.1 puts 16.9 dB less power into the wanted tone while the drivers switch as often and
the shaped quantization noise stays as large. An image that comes from an I/Q gain or phase error
falls with the tone and keeps its level in dBc. Distortion that folds the shaped noise into the band
around the carrier does not fall with the tone (design failure note "Image rejection held down by
in-band distortion after the tap inputs"), so the small tone shows it as a smaller image rejection.

Bench
-----

``make small-tone`` runs the tone bench with a tone of 0.1 at every corner and writes the table
below. The project's stimulus writer puts the small tone's streams and record times into
build/small_tone/stim, and the sign-off's stimulus in build/stim (amplitude 0.7) is left as it is.
``signoff extract`` writes the drawn leaves' netlists, the same ones that signoff sim simulates.
benches/blocks/tonerun.py then builds the run deck of each corner from benches/tone.sp as signoff
sim does, with the corner's models and the configuration's options in front, the extracted leaves
in place of their schematics and the stimulus from the small tone's folder. It runs ngspice and the
tone bench's own measure, with the matching network's values from the configuration, and keeps the
hashes of the netlists that it used in netlists.txt beside each run. A run whose log reports an
error or a stopped analysis gets no figures. benches/blocks/small_tone.py reads each corner's
figures and writes the section below.

``SMALL_TONE_CORNERS`` picks the corners (all four by default) and ``SMALL_TONE_JOBS`` how many run
at once (two). A corner takes 13 to 16 CPU minutes.

The project's goals for the small tone are not limits of the specification:

=================================== ================
Figure                              Goal
=================================== ================
Image rejection at tt               at least 30 dBc
Image rejection at every corner     at least 25 dBc
=================================== ================

Results
-------

The section below comes from ``make small-tone`` at every corner on commit d886483, whose circuit
is that of the CI run of 3a8f9a5 (the tap slice sized for the slow corners). The image misses its
goals at tt (27.8 dBc), ss_cold (19.1 dBc) and ss_hot (16.9 dBc), and meets it at ff_hot
(30.1 dBc). On the leaves before the tap slice was sized for the slow corners the same bench gave
27.6 dBc at tt and 5.5 dBc at ss_hot, with a carrier leak of -15.4 dBc there.

At tt the tone is about 17 dB weaker than the 0.7 tone (-1.06 dBm and 43.3 dBc in the CI run of
3a8f9a5), and its image only about 2 dB weaker, so most of what the image bin holds does not fall
with the tone. Two causes were found, both in the design failure note "Small-tone image held down
by pacore's tap lines": the coupling between pacore's drawn tap lines of the same side, which makes
each first stage's delay follow its neighbours' data, and the record itself, whose one tone period
leaves the modulator's own noise in the image bin (30.5 to 34.1 dBc for the ideal slot model at the
same latency). Neither is mended yet.

Before the burst benches started clk_en low, the committed circuit of e12941b gave the same
figures at tt with clk_en high from time zero (27.60 dBc) and rising at 100 ps (27.59 dBc), so that
change does not move this table.

Figures
-------

The table holds the tone bench with a baseband tone of amplitude 0.1 at tt, ss_cold, ss_hot and
ff_hot, whole circuit, with every drawn leaf simulated from its extracted layout (capacitance only).
The image in dBm is the tone power less the image in dBc. A corner whose run stopped, or printed no
figure, is listed as failed. This section was written by ``make small-tone`` from the runs of commit
d886483, made by::

    python3 -m benchlib.stimulus --out build/small_tone/stim --amplitude 0.1
    signoff extract signoff/jinfirpa.toml --out build/small_tone/extract --to build/small_tone/extracted
    python3 benches/blocks/tonerun.py --stim build/small_tone/stim --extracted build/small_tone/extracted --out build/small_tone/runs --corners tt ss_cold ss_hot ff_hot -j 4

======= ========== =========== =========== ================ ====== ======================== ============= ============= ========
Corner  Tone (dBm) Image (dBc) Image (dBm) Image goal (dBc) Goal   Noise below one tap (dB) Set-up I (ps) Set-up Q (ps) Run
======= ========== =========== =========== ================ ====== ======================== ============= ============= ========
tt      -17.99     27.76       -45.75      30               missed 27.51                    179.9         180.3         complete
ss_cold -19.68     19.13       -38.81      25               missed 25.59                    122.0         111.9         complete
ss_hot  -19.92     16.94       -36.86      25               missed 25.50                    119.3         109.6         complete
ff_hot  -17.16     30.08       -47.24      25               met    28.00                    203.2         200.6         complete
======= ========== =========== =========== ================ ====== ======================== ============= ============= ========
