pacore full-scale carrier, core alone
* Every tap switches together. Each side is high for two of the four 25 % slots of a carrier
* period (I = 1, Q = 0) and the n side is the p side half a period later.
.param fc=0.9e9 period={1/fc} edge=40p high={period/2-edge} t_first=0.5n
.param t_meas0={t_first+20*period} t_meas1={t_first+30*period}

* package, 1 nH and 0.2 ohm on each supply pin
vsupa supa 0 {vdd}
lpkga supa pkga 1n
rpkga pkga vdda 0.2
lpkgs vss pkgs 1n
rpkgs pkgs 0 0.2

* tap slice outputs: 40 ps edges through the slices' 100 ohm
vrfp rfp_s 0 pulse(0 {vdd} {t_first} {edge} {edge} {high} {period})
vrfn rfn_s 0 pulse(0 {vdd} {t_first+period/2} {edge} {edge} {high} {period})
rp1 rfp_s rfp1 100
rp2 rfp_s rfp2 100
rp3 rfp_s rfp3 100
rp4 rfp_s rfp4 100
rp5 rfp_s rfp5 100
rp6 rfp_s rfp6 100
rp7 rfp_s rfp7 100
rp8 rfp_s rfp8 100
rp9 rfp_s rfp9 100
rn1 rfn_s rfn1 100
rn2 rfn_s rfn2 100
rn3 rfn_s rfn3 100
rn4 rfn_s rfn4 100
rn5 rfn_s rfn5 100
rn6 rfn_s rfn6 100
rn7 rfn_s rfn7 100
rn8 rfn_s rfn8 100
rn9 rfn_s rfn9 100

* device under test
xdut rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8 rfn9
+ vdda vss outp outn pacore

* matching network of the whole-circuit benches, inductor Q of 15 at 900 MHz
.param w0=5.6549e9 lser=30.3n cshunt=1.53p lload=7.66n
l1p outp n1p {lser}
r1p n1p ap {w0*lser/15}
l1n outn n1n {lser}
r1n n1n an {w0*lser/15}
cpar ap an {cshunt}
l2p ap n2p {lload}
r2p n2p lp {w0*lload/15}
l2n an n2n {lload}
r2n n2n ln {w0*lload/15}
rload lp ln 50

* Hold the floating top plates at mid-rail, as the precharge does between bursts. 10 Mohm
* loads the 200 ohm differential node by under 0.01 dB.
vcm cm 0 {vdd/2}
rcmp outp cm 10meg
rcmn outn cm 10meg

.tran 5p {t_meas1} 0 10p

* carrier at the load: in-phase and quadrature parts over ten periods
.meas tran vcos integ par('v(lp,ln)*cos(6.283185307*fc*time)') from={t_meas0} to={t_meas1}
.meas tran vsin integ par('v(lp,ln)*sin(6.283185307*fc*time)') from={t_meas0} to={t_meas1}
.meas tran pout_core_dbm param='10*log10(2*((vcos/(t_meas1-t_meas0))^2+(vsin/(t_meas1-t_meas0))^2)/50/1m)'
.meas tran ia avg i(vsupa) from={t_meas0} to={t_meas1}
.meas tran pdd_core_mw param='-ia*vdd*1e3'

.control
set num_threads=1
run
quit
.endc
.end
