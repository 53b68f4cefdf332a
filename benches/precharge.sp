precharge settling from the rails, block alone
* Each output starts at the rail where a long reset may leave it, outp at the supply and outn at
* ground, and the precharge is on from the start.
.param t_stop=6u band=0.01

* package, 1 nH and 0.2 ohm on each supply pin
vsup sup 0 {vdd}
lpkgd sup pkgd 1n
rpkgd pkgd vddd 0.2
lpkgs vss pkgs 1n
rpkgs pkgs 0 0.2

* sequencer outputs, divider and gates on, through the cells' 1 kohm
vctl ctl 0 {vdd}
rdiv ctl div_en 1k
rpre ctl pre_en 1k

* device under test
xdut pre_en div_en vddd vss outp outn precharge

* Load each output with one side of the array: 40 unit cap_cmim, whose bottom plates the
* drivers hold at the rails in sleep, and the 54 to 62 fF of top-plate wiring that the extracted
* pacore shows.
xarrp outp vss cap_cmim w=4u l=4u m=40
xarrn outn vss cap_cmim w=4u l=4u m=40
xwirep outp vss cparasitic c=60f
xwiren outn vss cparasitic c=60f

.ic v(outp)={vdd} v(outn)=0

.save v(outp) v(outn) v(xdut.mid) i(vsup)
.tran 5n {t_stop} 0 20n

* settling into the band around mid-rail, and the error left in the last 100 ns
.meas tran t_outp when v(outp)='vdd/2+band' fall=1
.meas tran t_outn when v(outn)='vdd/2-band' rise=1
.meas tran t_settle_ns param='1e9*max(t_outp,t_outn)'
.meas tran v_outp avg v(outp) from={t_stop-100n} to={t_stop}
.meas tran v_outn avg v(outn) from={t_stop-100n} to={t_stop}
.meas tran v_mid avg v(xdut.mid) from={t_stop-100n} to={t_stop}
.meas tran error_mv param='1e3*max(abs(v_outp-vdd/2),abs(v_outn-vdd/2))'
.meas tran mid_error_mv param='1e3*(v_mid-vdd/2)'
.meas tran i_sup avg i(vsup) from={t_stop-1u} to={t_stop}
.meas tran supply_ua param='-1e6*i_sup'

.control
set num_threads=1
run
quit
.endc
.end
