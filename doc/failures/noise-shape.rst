Noise reduction short of its budget
===================================

The first modulator had two delaying integrators (the Boser-Wooley form). Its noise rises less
steeply between 250 and 450 MHz from the carrier than an ideal (1 - z^-1)^2 shape. In a
65536-sample spectrum of the 0.7 tone the Hann taps removed 22.2 dB of that band's noise, where the
ideal shape gives 27.0 dB. Measured at the load, the matching network lowered the figure further,
because it passes the 250 MHz edge of the band better than the 450 MHz edge where the taps have
their zeros. The model gave 20.7 dB in the tone bench's record, against a limit of 20 dB.

Cause: the one-bit quantizer's effective gain flattens the noise shape of the delaying loop, and the
figure was taken after the user's matching network.

Fix: the second integrator now takes the first one's new state, which is the classic second-order
loop and gives 24.0 dB in a long spectrum (test_taps_remove_band_noise_of_the_modulator). nr_db is referred back to the array through the bench's
network model, so the figure belongs to the IP and not to the network. The model's figure in the
tone bench's record is 23.2 dB (test_nr_of_the_hann_taps). The 26 dB stretch is out of reach with a
second-order one-bit modulator.
