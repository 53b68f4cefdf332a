Image rejection lost on the drawn tap lines
===========================================

With pacore taken from its first layout, the tone bench gave 33.2 dBc of image rejection at tt and
26.9 dBc at ss_hot (extracted pacore, the rest schematic, seed 1), against 37.6 and 32.1 dBc with
the schematic core. The row function fell below its 30 dBc limit at ss_hot.

Cause: the extraction puts 20 fF on each one-unit tap line and 60 to 110 fF on the larger ones,
against 8 fF of unit gate a unit. The first stages were sized for the gates alone, so the tap lines
switched about 2.5 to 3.5 times slower than designed. The slots' edges then depend on the data
around them, and the shaped noise folds into the band around the carrier, where it lands in the
image bin of the one-period record.

Fix: each first stage is 3.5 to 1.75 times wider, as many 1.2 to 1.4 um slices as its place in the
layout holds (four at most). The tone then gave 29.9 dBc at ss_hot, and with the slices of taps 4 to
6 at 1.6 um, which break the NWell spacing rule, 30.0 at ss_hot and 35.5 dBc at tt. Copies of the
ss_hot run with every unit driver doubled gave 33.4 dBc and with the first stages doubled once more
31.6 dBc, so the drive of the units is the larger lever. The units now have three slices each, the
extra two under the capacitor's Metal5 plate, and the first stages one to six slices (design failure
notes "Image rejection held down by in-band distortion after the tap inputs" and "Unequal tap delays
after the wider unit drivers").
