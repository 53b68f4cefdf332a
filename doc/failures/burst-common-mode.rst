Output common mode lost in long bursts
======================================

With the precharge released in a burst, the gate-side nodes gp and gn, and through the isolation
resistors outp and outn, had no DC path at all. The leakage of the off transmission gates set their
level. At ff_hot it carried them 359 mV above mid-rail, to 1.019 V on a 1.32 V supply, with a time
constant of 8 ms at that point (benches/blocks burst, ff_hot, schematic). A one-second transient
with tightened tolerances ended at +363 mV. The gate side was then 0.30 V from vddd, at the edge of
the 0.3 V gate margin that the carrier bench holds, and the outputs' swing moved up with it. At
ss_cold the leakage is below what ngspice resolves on a floating node: the settled point came out
+351 mV with the default tolerances and -52 mV with tightened ones, and a one-second transient ran
past the supply, which is a numerical artefact. Setting the gates' drain junction areas to zero
moved the ff_hot figure by under 0.2 mV, so the leakage is that of the gates' channels and oxides.

Cause: the only DC path from the outputs to mid-rail was switched off for the whole burst, and a
drift rate (15 mV/ms at ff_hot) limited the burst to about 6 ms, far shorter than the packets of a
900 MHz IoT radio.

Fix: a 1 Mohm rhigh keeper from each gate-side node to mid, beside the transmission gates. The
settled offset is 0.013 mV at ff_hot and 0.0002 mV at ss_cold, with a common-mode time constant of
1.0 us and 2.8 us, so a burst of any length ends centred. The gates still do the precharge, and the
settling from either rail stays within 0.03 us of its value without the keepers (4.39 and 4.34 us
at ss_cold). The divider's current is unchanged (3.59 uA at ff_hot), and the precharge's shunt on
each output at 900 MHz stays 223 kohm at ff_hot, a loss of 0.002 dB across the 100 ohm half of the
load (benches/blocks burst, settle and settle_high, schematic).
