clkbuf phase pulse widths at the slices' load
* Four 25 % phases at 900 MHz through 100 ohm with 40 ps edges, clk_en held high. Each phase's
* 50 % width is averaged over periods 5 to 8, after the enable latches have settled.
.param fc=0.9e9 period={1/fc} slot={period/4} edge=40p t_first=0.5n
.param t_stop={t_first+10*period}

* package, 1 nH and 0.2 ohm on each supply pin
vsupd supd 0 {vdd}
lpkgd supd pkgd 1n
rpkgd pkgd vddd 0.2
lpkgs vss pkgs 1n
rpkgs pkgs 0 0.2

* phases, slot k of every period, 50 % width of one slot
vph0 ph0_s 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {slot-edge} {period})
vph1 ph1_s 0 pulse(0 {vdd} {t_first+slot-edge/2} {edge} {edge} {slot-edge} {period})
vph2 ph2_s 0 pulse(0 {vdd} {t_first+2*slot-edge/2} {edge} {edge} {slot-edge} {period})
vph3 ph3_s 0 pulse(0 {vdd} {t_first+3*slot-edge/2} {edge} {edge} {slot-edge} {period})
rph0 ph0_s ph0 100
rph1 ph1_s ph1 100
rph2 ph2_s ph2 100
rph3 ph3_s ph3 100

* clock enable from the sequencer's cells
ven en_s 0 {vdd}
ren en_s clk_en 1k

* device under test
xdut ph0 ph1 ph2 ph3 clk_en vddd vss p0 p1 p2 p3 clk_i clk_q sleep clkbuf

* Supply the loads from a source of their own, so that their gate current stays out of the package.
vload vload 0 {vdd}

* 18 NAND inputs of the multiplexers on each phase line
xlp0 vload p0 vload vload sg13_lv_pmos w=1.8u l=0.13u m=18
xln0 0 p0 0 0 sg13_lv_nmos w=1.8u l=0.13u m=18
xlp1 vload p1 vload vload sg13_lv_pmos w=1.8u l=0.13u m=18
xln1 0 p1 0 0 sg13_lv_nmos w=1.8u l=0.13u m=18
xlp2 vload p2 vload vload sg13_lv_pmos w=1.8u l=0.13u m=18
xln2 0 p2 0 0 sg13_lv_nmos w=1.8u l=0.13u m=18
xlp3 vload p3 vload vload sg13_lv_pmos w=1.8u l=0.13u m=18
xln3 0 p3 0 0 sg13_lv_nmos w=1.8u l=0.13u m=18

* nine flip-flop clock pins on each clock line (xmp2, xmp4, xmn6 and xmn9)
xlci2 vload clk_i vload vload sg13_lv_pmos w=1u l=0.13u m=9
xlci4 vload clk_i vload vload sg13_lv_pmos w=0.5u l=0.13u m=9
xlci6 0 clk_i 0 0 sg13_lv_nmos w=1.6u l=0.13u m=18
xlcq2 vload clk_q vload vload sg13_lv_pmos w=1u l=0.13u m=9
xlcq4 vload clk_q vload vload sg13_lv_pmos w=0.5u l=0.13u m=9
xlcq6 0 clk_q 0 0 sg13_lv_nmos w=1.6u l=0.13u m=18

* 18 clamp gates on sleep
xlsl 0 sleep 0 0 sg13_lv_nmos w=0.15u l=0.13u m=18

* wire along the nine slices, 150 um at 0.2 fF/um on every line
xwp0 p0 0 cparasitic c=30f
xwp1 p1 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=30f
xwp3 p3 0 cparasitic c=30f
xwci clk_i 0 cparasitic c=30f
xwcq clk_q 0 cparasitic c=30f
xwsl sleep 0 cparasitic c=30f

.tran 1p {t_stop}

* 50 % width of each phase in periods 5 to 8, counted from its own input edge
.param t5={t_first+5*period} t6={t_first+6*period} t7={t_first+7*period} t8={t_first+8*period}
.meas tran w0a trig v(p0) val={vdd/2} rise=1 td={t5} targ v(p0) val={vdd/2} fall=1 td={t5}
.meas tran w0b trig v(p0) val={vdd/2} rise=1 td={t6} targ v(p0) val={vdd/2} fall=1 td={t6}
.meas tran w0c trig v(p0) val={vdd/2} rise=1 td={t7} targ v(p0) val={vdd/2} fall=1 td={t7}
.meas tran w0d trig v(p0) val={vdd/2} rise=1 td={t8} targ v(p0) val={vdd/2} fall=1 td={t8}
.meas tran w1a trig v(p1) val={vdd/2} rise=1 td={t5+slot} targ v(p1) val={vdd/2} fall=1 td={t5+slot}
.meas tran w1b trig v(p1) val={vdd/2} rise=1 td={t6+slot} targ v(p1) val={vdd/2} fall=1 td={t6+slot}
.meas tran w1c trig v(p1) val={vdd/2} rise=1 td={t7+slot} targ v(p1) val={vdd/2} fall=1 td={t7+slot}
.meas tran w1d trig v(p1) val={vdd/2} rise=1 td={t8+slot} targ v(p1) val={vdd/2} fall=1 td={t8+slot}
.meas tran w2a trig v(p2) val={vdd/2} rise=1 td={t5+2*slot} targ v(p2) val={vdd/2} fall=1 td={t5+2*slot}
.meas tran w2b trig v(p2) val={vdd/2} rise=1 td={t6+2*slot} targ v(p2) val={vdd/2} fall=1 td={t6+2*slot}
.meas tran w2c trig v(p2) val={vdd/2} rise=1 td={t7+2*slot} targ v(p2) val={vdd/2} fall=1 td={t7+2*slot}
.meas tran w2d trig v(p2) val={vdd/2} rise=1 td={t8+2*slot} targ v(p2) val={vdd/2} fall=1 td={t8+2*slot}
.meas tran w3a trig v(p3) val={vdd/2} rise=1 td={t5+3*slot} targ v(p3) val={vdd/2} fall=1 td={t5+3*slot}
.meas tran w3b trig v(p3) val={vdd/2} rise=1 td={t6+3*slot} targ v(p3) val={vdd/2} fall=1 td={t6+3*slot}
.meas tran w3c trig v(p3) val={vdd/2} rise=1 td={t7+3*slot} targ v(p3) val={vdd/2} fall=1 td={t7+3*slot}
.meas tran w3d trig v(p3) val={vdd/2} rise=1 td={t8+3*slot} targ v(p3) val={vdd/2} fall=1 td={t8+3*slot}
.meas tran width0_ps param='(w0a+w0b+w0c+w0d)/4*1e12'
.meas tran width1_ps param='(w1a+w1b+w1c+w1d)/4*1e12'
.meas tran width2_ps param='(w2a+w2b+w2c+w2d)/4*1e12'
.meas tran width3_ps param='(w3a+w3b+w3c+w3d)/4*1e12'
.meas tran width_spread_ps param='max(max(width0_ps,width1_ps),max(width2_ps,width3_ps))-min(min(width0_ps,width1_ps),min(width2_ps,width3_ps))'

* phase delay, ph0 to p0 at the pins, and the leads of clk_i over p1 and clk_q over p2, in period 6
.meas tran delay0 trig v(ph0) val={vdd/2} rise=1 td={t6-slot/2} targ v(p0) val={vdd/2} rise=1 td={t6-slot/2}
.meas tran delay0_ps param='delay0*1e12'
.meas tran rise_p1 when v(p1)={vdd/2} rise=1 td={t6+slot}
.meas tran rise_ci when v(clk_i)={vdd/2} rise=1 td={t6+slot}
.meas tran lead_clk_i_ps param='(rise_p1-rise_ci)*1e12'
.meas tran rise_p2 when v(p2)={vdd/2} rise=1 td={t6+2*slot}
.meas tran rise_cq when v(clk_q)={vdd/2} rise=1 td={t6+2*slot}
.meas tran lead_clk_q_ps param='(rise_p2-rise_cq)*1e12'

.control
set num_threads=1
run
quit
.endc
.end
