A model that could not see the tap wiring
=========================================

The first real-number model had the design's weights 1 3 5 7 8 7 5 3 1 written into it and took
only the drivers' resistance and the array's capacitance from the extracted pacore. At tt it gave
22.8 dB of noise reduction and a fundamental 0.18 dB above the transistors' (model against the
extracted pacore with the rest schematic, `signoff sim signoff/jinfirpa.toml model --corner tt`
by hand on that first version).

Cause: its only comparison with the transistors was the full-scale carrier, in which every
flip-flop holds the same bit, so the taps' weights, order and delays have no effect on it. A slip
in the wiring of the slices or of the array's ports, such as tap 3's lines swapped, costs the
circuit most of its noise reduction, while such a model still prints the design's figure. The
fresh design review found this (case C-16).

Fix: the model bench now takes each array port's capacitance from steps on the extracted pacore
and decodes each port's stream delay, inversion and sleep level from a whole-circuit run with
random streams, so the model's filter is the one drawn and wired. With tap 3's lines swapped the
model gave 8.7 dB at tt (a hand run of model/characterise.py on a patched copy), and the planted
fault tests/faults/tap3_lines_swapped.patch must fail row noise in every CI run.

A first version of the port steps came 0.3 ns apart and read each step over 0.5 ns, so every
share also held the steps after it and summed past one. The steps now come 0.5 ns apart and are
read over 0.2 ns on each side.
