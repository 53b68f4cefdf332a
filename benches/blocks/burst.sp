* Output common mode in a long burst
* stop_ns 10

.include corner.inc
.include ../../cells/pacore.sp
.include ../../cells/precharge.sp

.options reltol=1e-3

* supplies, the precharge on its own
vvddd vddd 0 {vdd}
vvdda vdda 0 {vdd}

* burst levels of the sequencer, divider on and gates off
vdiv div_en 0 {vdd}
vpre pre_en 0 0

* bottom plates at their sleep pattern, the burst's average
xpa 0 0 vdda vdda vdda 0 0 0 0 vdda vdda 0 0 0 vdda vdda vdda vdda vdda 0 outp outn pacore
xpc pre_en div_en vddd 0 sensep sensen precharge

* sense the current into the precharge
vsensep outp sensep 0
vsensen outn sensen 0

* common-mode test current, zero at the operating point
iop 0 outp dc 0 ac 1
ion 0 outn dc 0 ac 1

.control
set num_threads=1

* find where the outputs settle
* The operating point is where a burst ends after many time constants. A long transient is not
* used, because its error per step exceeds the sub-picoampere leakage at ss_cold.
op
let offset_p_mv = (v(outp) - v(xpc.mid)) * 1e3
let offset_n_mv = (v(outn) - v(xpc.mid)) * 1e3
let idd_ua = -i(vvddd) * 1e6
let core_ua = -i(vvdda) * 1e6
echo burst: mid $&v(xpc.mid) V
echo burst: settled offset outp $&offset_p_mv mV outn $&offset_n_mv mV
echo burst: precharge supply current $&idd_ua uA and pacore $&core_ua uA

* compare the precharge's current asleep
let supply = v(vddd)
alter vpre dc = supply
op
let sleep_ua = -i(vvddd) * 1e6
let sleep_core_ua = -i(vvdda) * 1e6
let sleep_mv = (v(outp) - v(xpc.mid)) * 1e3
echo burst: asleep precharge supply current $&sleep_ua uA and pacore $&sleep_core_ua uA
echo burst: asleep offset outp $&sleep_mv mV
alter vpre dc = 0

* take the time constant from the common-mode impedance
ac dec 10 1e-9 1e9
let zcm = mag(v(outp))
let zdc = zcm[0]
let zhigh = zcm[length(zcm) - 1]
if zhigh > zdc / 10
  echo burst: error as the common-mode impedance does not fall off by 1 GHz
end
let target = zdc / sqrt(2)
meas ac f3db when zcm = $&target fall=1
let tau_us = 1e6 / (2 * pi * f3db)
let zdc_mohm = zdc / 1e6
echo burst: common-mode resistance $&zdc_mohm Mohm and time constant $&tau_us us
let points = length(zcm)
echo burst: points $&points

* take the precharge's shunt on an output at the carrier
* The loss is that of a shunt across the 100 ohm half of the optimum load.
let gpath = real(i(vsensep) / v(outp))
meas ac gcarrier find gpath at=900e6
let rpath_kohm = 1e-3 / gcarrier
let loss_db = 10 * log10(1 + 100 * gcarrier)
echo burst: precharge shunt at 900 MHz $&rpath_kohm kohm and loss $&loss_db dB

quit
.endc
.end
