Crossed corners
===============

The sign-off runs the whole circuit at four locked corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C, wcs), ss_hot (ss, 1.08 V, 85 C, wcs) and ff_hot (ff, 1.32 V, 85 C, bcs). The operating range
also allows corners that cross them: any supply from 1.08 to 1.32 V with any temperature from -40
to 85 C, the kit's skewed transistor corners, and resistors and capacitors that do not follow the
transistors. You run the block benches at nine such corners with one command, which uses at most
two ngspice processes at a time::

   benches/blocks/crossed.sh

Each corner is a case of ``benches/blocks/run.sh``. Every figure below is schematic, with the
stimulus seed 1, from the deck and the check named in the last section, unless it is called
extracted.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 8 8 52

   * - Corner
     - MOS
     - Resistors, capacitors
     - Supply
     - Temperature
     - Reason
   * - ss_cold_hv
     - ss
     - wcs
     - 1.32 V
     - -40 C
     - Slow and cold at the highest supply: the precharge settles the widest distance through the
       slowest resistors, and the timing runs at a supply that its margins were not taken at.
   * - ff_hot_lv
     - ff
     - bcs
     - 1.08 V
     - 85 C
     - Fast and hot at the lowest supply: the most leakage against the least drive, for the sleep
       clamps, the dynamic nodes and the burst common mode.
   * - ss_cold_bcs
     - ss
     - bcs
     - 1.08 V
     - -40 C
     - Slow transistors with the smallest resistors and capacitors: the weakest transmission gates
       against the smallest isolation and divider resistors, and slow gates on the lightest wires.
   * - ff_hot_wcs
     - ff
     - wcs
     - 1.32 V
     - 85 C
     - Fast transistors with the largest resistors and capacitors: the most gate leakage through
       the largest keeper resistance, and fast gates on the heaviest wires.
   * - sf_cold
     - sf
     - wcs
     - 1.08 V
     - -40 C
     - Slow NMOS and fast PMOS at the slow end: unequal rise and fall in the flip-flops, the NAND
       multiplexer and the tap drivers.
   * - sf_hot
     - sf
     - bcs
     - 1.32 V
     - 85 C
     - The same skew at the fast end.
   * - fs_cold
     - fs
     - wcs
     - 1.08 V
     - -40 C
     - Fast NMOS and slow PMOS at the slow end, the opposite skew.
   * - fs_hot
     - fs
     - bcs
     - 1.32 V
     - 85 C
     - The same skew at the fast end.
   * - ff_cold
     - ff
     - bcs
     - 1.32 V
     - -40 C
     - Fast and cold at the highest supply: the shortest clock-to-q, the hold-time worst case.

Results
-------

Each deck is judged against its block's own need. The precharge must settle from either rail to
within 10 mV of mid-rail in at most 4.55 us (half the sequencer's 9.1 us reset hold) and end a burst
within 10 mV of mid-rail. The chain needs positive set-up and hold margins, no shift or
up-conversion error and no output pulse shorter than 0.8 of a slot. The sleep deck needs every
dynamic node at a rail, the clocks low and the taps at their idle levels. The idle deck needs each
tap at its idle level from 0.5 ns after tap_en falls. Output edges are given against the 60 ps
target of the tap driver input, at 10 to 90 % and at 20 to 80 %.

.. list-table::
   :header-rows: 1
   :widths: 12 22 30 18 18

   * - Corner
     - Precharge: settle from ground and from the supply, burst offset, time constant
     - Chain: set-up and hold (I, Q), edge 10-90 and 20-80 %, shortest pulse, power
     - Sleep: vddd current, farthest dynamic node
     - Idle: worst held level
   * - ss_cold_hv
     - 4.52 and 4.42 us, +0.0003 mV, 2.77 us. pass
     - 152.0 and 153.9 ps, 58.5 and 54.7 ps, 48.8 and 32.1 ps, 272.6 ps, 7.70 mW. pass
     - 0.01 uA, 0.0 mV. pass
     - rails. pass
   * - ff_hot_lv
     - 1.59 and 1.59 us, +0.011 mV, 1.04 us. pass
     - 148.2 and 149.4 ps, 67.1 and 62.7 ps, 53.6 and 35.2 ps, 268.6 ps, 5.34 mW. pass
     - 1.85 uA, 0.0 mV. pass
     - rails. pass
   * - ss_cold_bcs
     - 2.23 and 2.18 us, +0.0001 mV, 1.38 us. pass
     - 67.6 and 69.8 ps, 130.1 and 125.4 ps, 67.2 and 44.4 ps, 257.7 ps, 4.86 mW. pass, edge over
       60 ps at 10-90 %
     - 0.00 uA, 0.0 mV. pass
     - rfp4 0.313 V and rfp5 0.298 V where high is held, rfn1 0.951 V. FAIL
   * - ff_hot_wcs
     - 3.35 and 3.35 us, +0.022 mV, 2.09 us. pass
     - 189.6 and 189.9 ps, 42.2 and 38.9 ps, 44.6 and 29.4 ps, 271.5 ps, 8.54 mW. pass
     - 2.31 uA, 0.0 mV. pass
     - rails. pass
   * - sf_cold
     - 4.28 and 4.26 us, +0.0013 mV, 2.77 us. pass
     - 101.3 and 103.3 ps, 98.9 and 95.0 ps, 55.9 and 37.1 ps, 268.9 ps, 5.18 mW. pass
     - 0.01 uA, 0.0 mV. pass
     - 1.064 V high, 0 V low. pass
   * - sf_hot
     - 1.68 and 1.66 us, +0.012 mV, 1.04 us. pass
     - 172.7 and 173.5 ps, 45.2 and 41.9 ps, 46.8 and 30.8 ps, 272.9 ps, 8.00 mW. pass
     - 0.74 uA, 0.0 mV. pass
     - rails. pass
   * - fs_cold
     - 4.31 and 4.24 us, +0.0002 mV, 2.78 us. pass
     - 101.6 and 103.9 ps, 98.1 and 92.9 ps, 63.5 and 41.8 ps, 266.7 ps, 5.17 mW. pass, edge over
       60 ps at 10-90 %
     - 0.01 uA, 0.0 mV. pass
     - 1.039 V high, 0 V low. pass
   * - fs_hot
     - 1.70 and 1.63 us, +0.009 mV, 1.04 us. pass
     - 169.3 and 169.6 ps, 50.2 and 46.0 ps, 53.1 and 33.7 ps, 270.2 ps, 7.94 mW. pass
     - 0.37 uA, 0.0 mV. pass
     - rails. pass
   * - ff_cold
     - 2.22 and 2.20 us, +0.0016 mV, 1.38 us. pass
     - 190.8 and 191.5 ps, 42.8 and 40.1 ps, 38.2 and 25.2 ps, 273.1 ps, 8.16 mW. pass
     - 0.09 uA, 0.0 mV. pass
     - rails. pass

Every chain run shifted both lines and up-converted all 180 slots without an error. The smallest
hold margin of the crossings is 38.9 ps at ff_hot_wcs, against 38.7 ps at ff_hot, and the smallest
set-up margin 67.6 ps at ss_cold_bcs, against 65.5 ps at ss_cold in the block benches' results.
Both are set by the transistor corner, and the crossings move them by a few picoseconds only.

The idle check fails at ss_cold_bcs. The bench drops tap_en at 9.0 ns, 0.1 ns before p0 rises, and
that p0 pulse and the next still carry data: taps 4 and 5, whose rfp idles high, are low until about
9.6 ns. Every tap holds its idle level from 570 ps after tap_en falls, where the check allows
500 ps (360 ps at ss_cold_hv, 430 ps at sf_cold). The same deck fails the same way at the locked
ss_cold (570 ps, rfp4 0.305 V, rfp5 0.291 V, rfn1 0.969 V), where it had not been run before, so it
is an effect of the slow transistors at 1.08 V and -40 C and not of the crossing.

The output edge at the tap driver input misses the 60 ps target at 10 to 90 % at ss_cold_bcs
(67.2 ps) and fs_cold (63.5 ps), as it does at ss_cold (69.9 ps), and meets it at 20 to 80 %.

The precharge's slowest settling is 4.52 us at ss_cold_hv, 0.03 us inside its limit, because at
1.32 V the outputs start 0.66 V from mid-rail. pacore as it now stands has no estimated wire loads.
With the extracted pacore of the current layout (the sign-off build's netlist, included in place of
the schematic) the same decks give 4.55 and 4.49 us at ss_cold and 4.68 and 4.58 us at ss_cold_hv.
The reset hold is then 1.94 times the settling time, not twice. The first burst still starts within
a fraction of a millivolt of mid-rail, but the rule's margin is gone at that corner.

The sleep current of the whole IP is estimated from three decks at the hot crossings: the precharge
and pacore from the burst deck asleep, and the clock buffer and slices from the sleep deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - Precharge (uA)
     - pacore (uA)
     - Clock buffer and slices (uA)
     - Sum (uA)
   * - ff_hot_lv
     - 2.93
     - 0.73
     - 1.85
     - 5.51
   * - ff_hot_wcs
     - 2.16
     - 0.90
     - 2.31
     - 5.37
   * - sf_hot
     - 3.58
     - 0.31
     - 0.74
     - 4.63
   * - fs_hot
     - 3.58
     - 0.13
     - 0.37
     - 4.08

Each sum is well under the 20 uA that the IP may draw at ff_hot. The sequencer is not in these
decks.

Runs
----

The figures come from the first run of ``benches/blocks/crossed.sh``, which took 1720 s on two
ngspice processes, and from one run of the idle deck at ss_cold. The precharge decks ran first. The
chain, sleep and idle decks ran on cells identical to those of commit 15af94f (clkbuf 12f286538e91,
upmux bd5500ec919e, tapslice 092446bcf5c6, tspc_ff 6df7e7cad2d9, as the first 12 digits of their
SHA-256), with the keepers in precharge and pacore without its wire loads. Each run's log in
``build/crossed/logs`` lists the hashes of the cells that it used.

A second run of the script as it stands took 2025 s and gave the same figures wherever the cells
were the same. While it ran, the clock buffer was being changed: the chain deck at ff_cold, nine
sleep runs and four idle runs saw another clkbuf (5ad98ba3a8d2). With it the chain at ff_cold kept
every check but its hold margins fell to 39.0 and 36.9 ps, the sleep currents rose by up to
0.10 uA, and the idle check failed at ss_cold_bcs as before.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Deck
     - Command, for each corner C with supply V
   * - settle
     - ``run.sh settle C --delay 211``
   * - settle_high
     - ``run.sh settle_high C --delay 211``
   * - burst
     - ``run.sh burst C --delay 211``, then ``prechargecheck.py --settle settle_C/ngspice.log
       --settle-high settle_high_C/ngspice.log --burst burst_C/ngspice.log``
   * - chain
     - ``run.sh chain C --delay 211 --enable 0.5``, then ``chaincheck.py chain.txt --vdd V``
   * - sleep
     - ``run.sh sleep C --delay 211 --asleep --phase-stop 0 --hold-data 1``, then
       ``sleepcheck.py sleep.txt --vdd V``
   * - upmux
     - ``run.sh upmux C --delay 111 --enable 0.5``, then ``idlecheck.py upmux.txt --vdd V``

The extracted settling figures came from settle and settle_high with the include of
``cells/pacore.sp`` replaced by the extracted netlist. They are not part of ``crossed.sh``, and the
whole-circuit benches were not run at the crossed corners.
