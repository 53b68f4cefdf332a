* jinfirpa

.subckt jinfirpa din_i din_q ph0 ph1 ph2 ph3 clk_en tap_en pre_en div_en vdda vddd vss outp
+ outn

* clock and phase buffer
xclk ph0 ph1 ph2 ph3 clk_en vddd vss p0 p1 p2 p3 clk_i clk_q sleep clkbuf

* tap slices, sleep levels 0 0 1 1 1 0 0 0 0
* Taps 3, 4 and 5 hold 20 of the 40 units high on the p side and the n side holds the rest, so
* each side's bottom plates sit at VDD/2 on average in sleep as they do in operation.
xs1 din_i din_q clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi1 qq1 rfp1 rfn1 tapslice
xs2 qi1 qq1 clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi2 qq2 rfp2 rfn2 tapslice
xs3 qi2 qq2 clk_i clk_q sleep p0 p1 p2 p3 tap_en vddd vddd vss qi3 qq3 rfp3 rfn3 tapslice
xs4 qi3 qq3 clk_i clk_q sleep p0 p1 p2 p3 tap_en vddd vddd vss qi4 qq4 rfp4 rfn4 tapslice
xs5 qi4 qq4 clk_i clk_q sleep p0 p1 p2 p3 tap_en vddd vddd vss qi5 qq5 rfp5 rfn5 tapslice
xs6 qi5 qq5 clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi6 qq6 rfp6 rfn6 tapslice
xs7 qi6 qq6 clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi7 qq7 rfp7 rfn7 tapslice
xs8 qi7 qq7 clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi8 qq8 rfp8 rfn8 tapslice
xs9 qi8 qq8 clk_i clk_q sleep p0 p1 p2 p3 tap_en vss vddd vss qi9 qq9 rfp9 rfn9 tapslice

* drivers and array
xpa rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8 rfn9
+ vdda vss outp outn pacore

* sleep precharge
xpc pre_en div_en vddd vss outp outn precharge

* tap lines, slice edge to pacore's row
* The slices stack at 15.6 um and pacore's rows at 7.8 um, centred on each other, so tap k runs
* 12 um across and |k - 5| x 7.8 um along, at 0.2 fF/um.
xtapp1 rfp1 vss cparasitic c=8.6f
xtapn1 rfn1 vss cparasitic c=8.6f
xtapp2 rfp2 vss cparasitic c=7.1f
xtapn2 rfn2 vss cparasitic c=7.1f
xtapp3 rfp3 vss cparasitic c=5.5f
xtapn3 rfn3 vss cparasitic c=5.5f
xtapp4 rfp4 vss cparasitic c=4.0f
xtapn4 rfn4 vss cparasitic c=4.0f
xtapp5 rfp5 vss cparasitic c=2.4f
xtapn5 rfn5 vss cparasitic c=2.4f
xtapp6 rfp6 vss cparasitic c=4.0f
xtapn6 rfn6 vss cparasitic c=4.0f
xtapp7 rfp7 vss cparasitic c=5.5f
xtapn7 rfn7 vss cparasitic c=5.5f
xtapp8 rfp8 vss cparasitic c=7.1f
xtapn8 rfn8 vss cparasitic c=7.1f
xtapp9 rfp9 vss cparasitic c=8.6f
xtapn9 rfn9 vss cparasitic c=8.6f

* phase lines, clkbuf edge to the first slice
* Each clkbuf pin stands straight below its track in the slices, so each line runs 20 um up from
* its pin to its track, at 0.2 fF/um. Their run through the stack is drawn inside each slice.
xwire_p0 p0 vss cparasitic c=4.0f  $ 0 um across
xwire_p1 p1 vss cparasitic c=4.0f  $ 0 um across
xwire_p2 p2 vss cparasitic c=4.0f  $ 0 um across
xwire_p3 p3 vss cparasitic c=4.0f  $ 0 um across
xwire_clk_i clk_i vss cparasitic c=4.0f  $ 0 um across
xwire_clk_q clk_q vss cparasitic c=4.0f  $ 0 um across
xwire_sleep sleep vss cparasitic c=4.0f  $ 0 um across

* precharge to pacore's output buses
* The precharge stands beside pacore at mid-height with its output edge turned to the array, so
* each output runs about 120 um to its bus, at 0.2 fF/um, and the two stay balanced.
xwire_outp outp vss cparasitic c=24f
xwire_outn outn vss cparasitic c=24f

* vddd decoupling, 30 pF against the 1 nH package
xdec vddd vss cap_cmim w=50u l=50u m=8
.ends jinfirpa
