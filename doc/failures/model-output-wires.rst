The model without the top level's output wires
==============================================

Once every leaf was simulated from its layout, the top level carried 24 fF of estimated wire from
the precharge to each of pacore's output buses. The model bench at tt then gave 5.37 dBm on the
transistors and 5.71 dBm on the model, an agreement of 0.34 dB against 0.18 dB before, close to
the 0.5 dB limit (`signoff sim signoff/jinfirpa.toml model --corner tt --samples 0`, all leaves
extracted).

Cause: the model took its top-plate parasitic from the admittance of the extracted pacore alone,
so it never saw the wires that the top level adds to outp and outn. The extra capacitance detunes
the network a little, which the transistors felt and the model did not.

Fix: model/characterise.py adds the wires that cells/jinfirpa.sp puts between each output and vss
to pacore's top-plate parasitic, and stops when the two outputs carry unequal wires, which the
half-circuit model cannot hold. The same run at ss_hot then gave 0.17 dB (`signoff sim
signoff/jinfirpa.toml model --corner ss_hot --samples 0`).
