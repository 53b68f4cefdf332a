Image rejection held down by in-band distortion after the tap inputs
====================================================================

The tone bench gave 37.6 dBc of image rejection at tt and 32.1 dBc at ss_hot (schematic, seed 1),
against 47.0 dBc for the ideal slot model of the same record. The figures read like an I/Q timing
error in the slices, which would grow with gate delay. They are not.

A copy of the tone bench's run deck that also saves rfp_k, rfn_k and each slice's data was run at
tt and at ss_hot. The nine tap driver inputs, summed with the Hann weights and passed through the
network model, give 46.3 dBc at tt and 45.1 dBc at ss_hot. At the load the same runs give 37.6 and
32.1 dBc. The spectrum of the record shows why. Within three tone bins of the carrier the tap
inputs stay 43 to 63 dB below the tone, as the slot model does, while at the load several bins on
both sides rise to between 24 and 37 dB below it, so the image bin carries in-band distortion and
not an image of the tone alone. A linear fit from the weighted tap inputs to the load leaves a
residual 27.6 dB below the load voltage at tt, spread evenly over the whole record, so it is not a
start-up transient. The chain deck agrees, since iqcheck.py puts the slices' own I/Q error at an
image 70.5 dBc down at tt and 48.5 dBc down at ss_hot.

Two more runs of the same deck at tt tested the drivers and array (pacore), which the slices do not
hold. With vdda behind 1 pH and 1 milliohm in place of the 1 nH package the figure stayed at 37.5 dBc.
With every unit driver twice as wide it rose to 39.7 dBc, and the bins next to the carrier fell by
about 2 dB.

With the extracted pacore that sign-off now simulates, the tone gave 33.2 dBc at tt and 26.9 dBc
at ss_hot, under the 30 dBc limit, and mismatch samples 1 and 2 at tt gave 29.1 and 38.3 dBc. The
bin three tone bins below the carrier came to 24.6 dB below the tone at tt and 16.9 dB at ss_hot,
where the schematic pacore gave 32.4 dB at tt, so the extraction adds to the same distortion.

Cause: distortion between the tap driver inputs and the array's outputs folds the streams'
shaped quantization noise into the band around the carrier. It depends on the unit drivers'
strength and not on the supply. A code-dependent source resistance of the array, from unequal
pull-up and pull-down resistance of the unit drivers, is the likely mechanism and has not been shown
yet.

Fix: none in the slices, whose timing already matches the slot model. Every unit driver is now
three slices of n 1.5 um and p 4 um, about 0.25 kohm at ss_hot in place of 0.75 kohm. On the
extracted pacore the tone at ss_hot gave 33.3 dBc with two slices and 35.0 dBc with three, and
35.95 dBc once the first stages of the larger taps had grown to match (design failure note "Unequal
tap delays after the wider unit drivers"). The image still rises with weaker drivers, so the
slow corners keep the least margin.
