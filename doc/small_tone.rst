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

The make target was run once, at tt only, and wrote the section below in 15 CPU minutes. That run
simulated a tree whose tap slice, clock buffer layout and top-level phase wires carried uncommitted
changes, so its figures belong to that tree, whose netlists are named by their hashes in
netlists.txt beside the run. The committed circuit was run as well, from decks that tonerun.py
built with the committed top level and burst levels and the netlists that signoff sim had extracted
from the committed layouts, once with clk_en high from time zero, as the benches stood then, and
once with clk_en rising at 100 ps, as they stand now (design failure note "Carrier of a mismatch
sample stopped at its operating point"). Every figure is from the extracted leaves at tt:

================================ ================= ================= =================
Figure, tone of 0.1, tt          Committed,        Committed,        Tree of the
                                 clk_en high       clk_en rising     make run
================================ ================= ================= =================
Tone (dBm)                       -18.01            -18.01            -17.99
Image (dBc)                      27.60             27.59             27.86
Image (dBm)                      -45.61            -45.60            -45.85
Noise below one tap (dB)         27.53             27.53             27.53
Set-up of I and Q (ps)           146.4 and 158.3   146.4 and 158.3   180.1 and 180.4
Supply power (mW)                17.17             17.17             18.63
================================ ================= ================= =================

The datasheet's 0.7 tone gave -1.06 dBm and 42.7 dBc at tt (CI run of 0b0a19a, extracted), an image
at -43.8 dBm. The small tone is about 17 dB weaker and its image only about 2 dB weaker, so at tt
most of what the image bin holds does not fall with the tone. The image misses the 30 dBc goal at tt
in all three runs. The other corners have not been run.

Figures
-------

The table holds the tone bench with a baseband tone of amplitude 0.1 at tt, whole circuit, with
every drawn leaf simulated from its extracted layout (capacitance only). The image in dBm is the
tone power less the image in dBc. A corner whose run stopped, or printed no figure, is listed as
failed. This section was written by ``make small-tone`` from the runs of commit e12941b with
uncommitted changes, made by::

python3 -m benchlib.stimulus --out build/small_tone/stim --amplitude 0.1 signoff extract
signoff/jinfirpa.toml --out build/small_tone/extract --to build/small_tone/extracted python3
benches/blocks/tonerun.py --stim build/small_tone/stim --extracted build/small_tone/extracted --out
build/small_tone/runs --corners tt -j 2

====== ========== =========== =========== ================ ====== ======================== ============= ============= ========
Corner Tone (dBm) Image (dBc) Image (dBm) Image goal (dBc) Goal   Noise below one tap (dB) Set-up I (ps) Set-up Q (ps) Run
====== ========== =========== =========== ================ ====== ======================== ============= ============= ========
tt     -17.99     27.86       -45.85      30               missed 27.53                    180.1         180.4         complete
====== ========== =========== =========== ================ ====== ======================== ============= ============= ========
