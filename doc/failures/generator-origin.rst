Drivers placed by the generator's origin
========================================

The first pacore layout placed each driver transistor by the origin of the cell that the kit's
Magic generator wrote, taking it for the centre of the diffusion. KLayout's deck then found Metal1
slivers narrower than 0.16 um (M1.a) at every gate contact and pads under the least area (M1.d), and
netgen found rfn6, rfn7 and vdda shorted.

Cause: with a gate contact on one end only, the generator centres the device on diffusion and
contact together, so the diffusion sits 0.095 um below the origin and the gate pad moved off the
drawn Metal1. The short came from the first fix, a helper that loaded each device to measure it
and did not return to the cell being drawn, so the slices' wiring went into a shared pmos cell.

Fix: layout/pacore.tcl measures the diffusion and the gate contact of every device once, right
after the generator makes it, and places the device by them. Every landing that no wire extends is
0.4 um square.
