I and Q lines apart in set-up
=============================

At ss_cold the tone bench printed a set-up of 121.8 ps for the I line and 110.7 ps for the Q line
in the whole circuit (CI run of 3a8f9a5, every leaf extracted), while the tile's own slot bench
gave the opposite sign, 91.3 ps for I and 105.9 ps for Q. The goal is 90 ps on each line at
ss_cold and at most 5 ps between them.

Cause
-----

Two things part the lines, and neither is the clocks. In the whole circuit clk_i leads p1 by
129.9 ps and clk_q leads p2 by 129.0 ps, and the clock buffer's own bench gives the two leads
within 2 ps at every corner.

- The tone bench's measure reads slice 5's true lines i and q only, which settle 36 to 54 ps before
  the complement lines ib and qb, and it takes each line's threshold from half the high level of
  its first phase at the clock buffer's pins (0.456 V for I and 0.431 V for Q at ss_cold, against
  0.54 V). A copy of the same tone deck with slice 5's four data lines saved and read at half the
  supply gives 85.4 ps for I (on ib) and 96.4 ps for Q (on qb), the same sign and size as the
  tile's bench. The I line therefore misses the 90 ps goal at ss_cold.
- In the drawn tile, row 0's flip-flop output qi looks for its track from the top of the row and
  row 1's qq from the bottom, so qi lands on track 12 and its stubs cross the track of ib, which
  switches in antiphase. The extraction gives 3.06 fF between ib and qi against 1.22 fF between qb
  and qq. With that capacitor set to 1.22 fF in the extracted netlist (the rest moved to vss), the
  tile bench gives 100.8 ps for ib, and the whole circuit 95.3 ps for I and 96.3 ps for Q at
  slice 5.

Fix
---

Not made yet, because it changes the tile after its sign-off run. The flip-flops' output tracks of
the two rows must mirror each other in layout/tapslice.tcl (qi searching from the n side as qq
does, or fixed Metal4 places for the data input and output in both rows), and the tone bench must
read all four data lines at half the corner's supply. Both belong with the redrawn tile of the
half mode.
