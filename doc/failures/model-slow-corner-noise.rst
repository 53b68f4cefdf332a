Edge classes that missed the slow corners' noise
================================================

The first model with edges placed each edge at the mean time of its class (port side, direction,
phase of the slot, the run that it ends and the run before that) plus a port offset, all fitted on
the decode burst. On the tone bench's streams and record at ss_hot it gave 21.4 dB of noise below
one tap, where the transistors give 17.37 dB (tone bench at ss_hot on the extracted leaves of
commit e12941b, `signoff sim signoff/jinfirpa.toml tone --corner ss_hot --samples 0`; the model's
figure from a numerical copy of the model in Python on the model bench's characterisation of the
same tree).

Cause: at ss_hot the noise sits in the scatter of the edges about their classes, 13.7 ps rms, and
not in the classes' means. A mean that depends only on a tap's own stream is the same function of
the stream in every tap, so the Hann taps filter it like the stream itself. The scatter is mostly
common to every port at a slot boundary: the four phases' edges move by 3.7 ps rms on the decode
burst and 4.4 ps on the tone, at about 400 MHz, and follow vddd less vss 200 ps earlier (correlation
-0.78 at ss_hot, -0.87 at tt). The lone low pulses of the p2 and p3 slots, which come near to being
dropped, turn that timing error into large changes of width. An analysis of the tone run with the
18 port nets saved showed it: edges placed at the ports' own crossings gave 17.4 dB, and the
classes fitted on the tone itself, with each class's sensitivity to the phases' measured timing
error, gave 17.6 dB, while the classes alone gave 21.2 dB (a numerical model of the same network
in Python, on a copy of the same tree, not kept).

Fix, in part: the decode run also records the four phases. The model draws the clock's timing
error as an autoregressive sequence with the spectrum measured at the same corner, moves each edge
by its class's sensitivity to it, and adds a seeded normal draw of each class's spread. The model
does not compute the supply that causes the timing error, so it reproduces its statistics and not
its realisation. The model bench on the same tree then gave 19.72 dB on the tone bench's record at
ss_hot, 2.3 dB short of the transistors (`signoff sim signoff/jinfirpa.toml model --corner ss_hot
--samples 0`), and 22.39 dB at tt on the reworked slice of the same day. The gap at ss_hot remains
open. A decode burst from the modulator with a random baseband in place of random bits gave 0.3 dB
more noise, because its lone pulses come as the tone's do, but the decode asks for random bits
and the burst stayed as it is (Python copy of the model, same characterisation).
