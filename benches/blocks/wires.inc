* Wires between the schematic blocks

* phase lines, 20 um from clkbuf to the stack and 140 um through nine slices, at 0.2 fF/um
* The drawn slices and cells/jinfirpa.sp hold these in the whole circuit.
xwire_p0 p0 vss cparasitic c=32f
xwire_p1 p1 vss cparasitic c=32f
xwire_p2 p2 vss cparasitic c=32f
xwire_p3 p3 vss cparasitic c=32f
xwire_clk_i clk_i vss cparasitic c=32f
xwire_clk_q clk_q vss cparasitic c=32f
xwire_sleep sleep vss cparasitic c=32f

* tap lines, 8 fF inside the drawn slice and the top level's run to pacore's row
xtapp1 rfp1 vss cparasitic c=16.6f
xtapn1 rfn1 vss cparasitic c=16.6f
xtapp2 rfp2 vss cparasitic c=15.1f
xtapn2 rfn2 vss cparasitic c=15.1f
xtapp3 rfp3 vss cparasitic c=13.5f
xtapn3 rfn3 vss cparasitic c=13.5f
xtapp4 rfp4 vss cparasitic c=12.0f
xtapn4 rfn4 vss cparasitic c=12.0f
xtapp5 rfp5 vss cparasitic c=10.4f
xtapn5 rfn5 vss cparasitic c=10.4f
xtapp6 rfp6 vss cparasitic c=12.0f
xtapn6 rfn6 vss cparasitic c=12.0f
xtapp7 rfp7 vss cparasitic c=13.5f
xtapn7 rfn7 vss cparasitic c=13.5f
xtapp8 rfp8 vss cparasitic c=15.1f
xtapn8 rfn8 vss cparasitic c=15.1f
xtapp9 rfp9 vss cparasitic c=16.6f
xtapn9 rfn9 vss cparasitic c=16.6f
