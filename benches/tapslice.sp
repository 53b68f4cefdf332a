tapslice slot timing, one tile
* Phases, clocks and streams reach the tile as the clock buffer and the slice before it deliver
* them: 25 % phases at 900 MHz and 50 % clocks at 1.8 GHz, 40 ps edges through 100 ohm.
.include $ROOT/build/stim/tile.inc
.param fc=0.9e9 slot={1/(4*fc)} bit={2*slot} edge=40p rsource=100

* clk_i leads p1 (and clk_q leads p0) by the phase buffer's delay less d_s, from the clock buffer's
* schematic chain runs: 80 ps at ss_cold, 79 ps at ss_hot, 45 ps at tt and 30 ps at ff_hot. Both
* ss corners run at 79 ps.
.param lead={vdd < 1.14 ? 79p : vdd < 1.26 ? 45p : 30p}

* Each stream changes one slot after the clock edge that samples it.
.param t_di={t_first+2*slot-lead} t_dq={t_first+3*slot-lead}

* package, 1 nH and 0.2 ohm on each supply pin
vsup sup 0 {vdd}
lpkgd sup pkgd 1n
rpkgd pkgd vddd 0.2
lpkgs vss pkgs 1n
rpkgs pkgs 0 0.2

* The top level's whole vddd decoupling, eight 50 x 50 um MIM units (about 30 pF), behind the package.
* A ninth of it under the whole package put four to six times more data-dependent ripple on vddd
* than the whole circuit shows (25 mV against 4 mV rms at ss_hot), and this slice alone on the whole
* network still puts twice as much (8 mV).
xdec vddd vss cap_cmim w=50u l=50u m=8

* phases
vp0 p0_s 0 pulse(0 {vdd} {t_first} {edge} {edge} {slot-edge} {4*slot})
vp1 p1_s 0 pulse(0 {vdd} {t_first+slot} {edge} {edge} {slot-edge} {4*slot})
vp2 p2_s 0 pulse(0 {vdd} {t_first+2*slot} {edge} {edge} {slot-edge} {4*slot})
vp3 p3_s 0 pulse(0 {vdd} {t_first+3*slot} {edge} {edge} {slot-edge} {4*slot})
rp0 p0_s p0 {rsource}
rp1 p1_s p1 {rsource}
rp2 p2_s p2 {rsource}
rp3 p3_s p3 {rsource}

* clocks, rising ahead of p1 and p3 (clk_i) and of p0 and p2 (clk_q)
vci ci_s 0 pulse(0 {vdd} {t_first+slot-lead} {edge} {edge} {slot-edge} {bit})
vcq cq_s 0 pulse(0 {vdd} {t_first+2*slot-lead} {edge} {edge} {slot-edge} {bit})
rci ci_s clk_i {rsource}
rcq cq_s clk_q {rsource}

* awake, taps enabled after a few periods, idle level of the centre tap
vsleep sleep 0 0
vtap tap_s 0 pwl(0 0 {t_enable} 0 {t_enable+edge} {vdd})
rtap tap_s tap_en {rsource}

* streams: lone pulses, runs, both lines changing at every sample, random bits
rdi di_s di {rsource}
rdq dq_s dq {rsource}

* device under test
xdut di dq clk_i clk_q sleep p0 p1 p2 p3 tap_en vddd vddd vss qi qq rfp rfn tapslice

* Load each output with the centre tap's first stage in pacore (8 units of 0.8 um n and 1.6 um p,
* on its own supply) and the longest line from the stack to pacore's rows, 50 um at 0.2 fF/um.
vsupa vdda 0 {vdd}
xlpn rfp_load rfp vss vss sg13_lv_nmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xlpp rfp_load rfp vdda vdda sg13_lv_pmos w=12.8u l=0.13u as=4.352p ad=4.352p ps=26.28u pd=26.28u
xlnn rfn_load rfn vss vss sg13_lv_nmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xlnp rfn_load rfn vdda vdda sg13_lv_pmos w=12.8u l=0.13u as=4.352p ad=4.352p ps=26.28u pd=26.28u
xcwp rfp vss cparasitic c=10f
xcwn rfn vss cparasitic c=10f

* next slice's flip-flop inputs (first stage, 1 um p and 0.5 um n)
xnin qi_load qi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnip qi_load qi vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnqn qq_load qq vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnqp qq_load qq vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* half the supply, for the crossing levels
vhalf half 0 {vdd/2}

.tran 2p {t_stop} 0 5p

* Set-up runs from a data edge at a NAND input to the first rise of a phase that uses that line
* (p0 or p2 for I, p1 or p3 for Q) after it, hold from the fall of the latest such pulse that rose
* before the edge. Both search from one slot before the edge, so that an edge inside a pulse gives
* a negative margin. Edges are taken from one period after tap_en rises.
.control
set num_threads=1
run
let vh = v(half)[0]
let slot = 1/(4*0.9e9)
let start = 3e-9 + 1/0.9e9
let setup_i_ps = 1e6
let setup_q_ps = 1e6
let hold_ps = 1e6
let crossing_ps = 0
set firsts = ( p0 p0 p1 p1 )
set seconds = ( p2 p2 p3 p3 )
let n = 0
foreach node i ib q qb
  let n = n + 1
  set first = $firsts[$&n]
  set second = $seconds[$&n]
  meas tran last when v(xdut.$node)=$&vh cross=LAST
  let k = 1
  let edge = 0
  while edge < last
    meas tran edge when v(xdut.$node)=$&vh cross=$&k
    if edge > start
      let from = edge - slot
      meas tran rise_a when v($first)=$&vh rise=1 td=$&from
      meas tran rise_b when v($second)=$&vh rise=1 td=$&from
      meas tran fall_a when v($first)=$&vh fall=1 td=$&from
      meas tran fall_b when v($second)=$&vh fall=1 td=$&from
      let setup = ((rise_a lt rise_b) * rise_a + (rise_a ge rise_b) * rise_b - edge) * 1e12
      let hold = (edge - ((fall_a lt fall_b) * fall_a + (fall_a ge fall_b) * fall_b)) * 1e12
      if n < 3 & setup < setup_i_ps
        let setup_i_ps = setup
      end
      if n > 2 & setup < setup_q_ps
        let setup_q_ps = setup
      end
      if hold < hold_ps
        let hold_ps = hold
      end
    end
    let k = k + 1
  end
end
let setup_ps = (setup_i_ps lt setup_q_ps) * setup_i_ps + (setup_i_ps ge setup_q_ps) * setup_q_ps

* rfp to rfn: the nearest rfn crossing to each rfp crossing
meas tran last when v(rfp)=$&vh cross=LAST
let k = 1
let edge = 0
while edge < last
  meas tran edge when v(rfp)=$&vh cross=$&k
  if edge > start
    let from = edge - slot / 2
    meas tran other when v(rfn)=$&vh cross=1 td=$&from
    let skew = abs(other - edge) * 1e12
    if skew > crossing_ps
      let crossing_ps = skew
    end
  end
  let k = k + 1
end

* narrowest output pulse, between successive crossings of rfp or rfn
let pulse_ps = 1e6
foreach node rfp rfn
  meas tran last when v($node)=$&vh cross=LAST
  let k = 1
  let edge = 0
  let previous = 0
  while edge < last
    meas tran edge when v($node)=$&vh cross=$&k
    if previous > start
      let width = (edge - previous) * 1e12
      if width < pulse_ps
        let pulse_ps = width
      end
    end
    let previous = edge
    let k = k + 1
  end
end

print setup_i_ps setup_q_ps
print setup_ps
print hold_ps
print crossing_ps
print pulse_ps

* differential record for benchlib.tile
set wr_singlescale
set wr_vecnames
let rfp = v(rfp)
let rfn = v(rfn)
let p0 = v(p0)
wrdata slot.wave rfp rfn p0
quit
.endc
.end
