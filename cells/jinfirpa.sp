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

* vddd decoupling, 30 pF against the 1 nH package
xdec vddd vss cap_cmim w=50u l=50u m=8
.ends jinfirpa
