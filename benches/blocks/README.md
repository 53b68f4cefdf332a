# Block benches

These decks are the design benches of the clock buffer, the TSPC flip-flop, the up-conversion
multiplexer and the tap slice. Each deck is plain ngspice and includes the cells from `cells/`.
The runner writes the corner, the supply and the stimulus into a run folder, runs the deck there,
and stops with an error if ngspice fails or reports one.

```
benches/blocks/run.sh DECK CORNER [stimulus options]
```

The corner is `tt` (1.2 V, 27 C), `ss_cold` (ss, 1.08 V, -40 C), `ss_hot` (ss, 1.08 V, 85 C) or
`ff_hot` (ff, 1.32 V, 85 C), with the resistor and capacitor corners that go with it. The run
folder is `build/blocks/DECK_CORNER` unless you set `BLOCK_RUN_DIR`. The phases, the data streams
and `clk_en` come from `blockstim.py` as PWL sources behind 100 ohm with 40 ps edges. The option
`--delay` places each data edge that long after a phase edge, plus one slot, and should be the
typical phase to flip-flop clock delay d_s (211 ps).

## Decks

| Deck | What it holds | Stimulus options | Check |
|---|---|---|---|
| chain | clkbuf and nine tapslices, each output on a tap driver input | `--delay 211 --enable 0.5` | `chaincheck.py chain.txt --vdd V`, `iqcheck.py chain.txt --vdd V` |
| chain (wake) | the same, with `clk_en` rising just before ph2 falls | `--delay 211 --start 0.2 --enable 2.12` | `chaincheck.py` |
| sleep | the same, asleep for 2 us, dynamic nodes started at mid-rail | `--delay 211 --asleep --phase-stop 0 --hold-data 1` (or 0) | `sleepcheck.py sleep.txt --vdd V` |
| upmux | clkbuf and nine upmux cells, tap_en low before 2 ns and after 9 ns | `--delay 111 --enable 0.5` at tt | `idlecheck.py upmux.txt --vdd 1.2` |

`chaincheck.py` prints d_s, the phase buffer delays and pulse widths, the shift through both lines,
clock-to-q, the set-up and hold margins at the NAND inputs, the output edges, the rfp to rfn
crossing, the narrowest output pulse, the up-conversion rule and the supply power of clkbuf and
the nine slices. Margins are taken at the 50 % crossings. A set-up margin runs from a data edge at
a NAND input to the next rising edge of a phase that uses that line (p0 or p2 for I, p1 or p3 for
Q), and a hold margin from the last falling edge of such a phase to the data edge.

`iqcheck.py` weighs the I slots against the Q slots at the tap driver inputs. It times p0 to p3 at
the NAND inputs against the quadrature grid of the phase inputs, times each output edge by the slot
that it starts, and regresses each slot's mean level of rfp minus rfn on the slot model's levels of
that slot and its neighbours. It then fits one pulse shape per slot phase, shared by the nine
slices, and prints the gain of Q over I at the carrier and the image that this error alone would
give. The document "Mismatch" shows how to run the chain deck with the kit's mismatch for it.

## Loads

Each rfp and rfn drives `tapload.sp`, an inverter of 0.8 um and 1.6 um per unit of the tap weight
on its own supply, so its switching is not counted. The centre tap (8 units) presents about 29 fF.
`wires.inc` adds the wires that the drawn leaves and the top level hold in the whole circuit, as
the kit's parasitic elements: 32 fF on each of p0 to p3, clk_i, clk_q and sleep (160 um from the
clock buffer through the nine slices) and 10.4 to 16.6 fF on each tap line (8 fF inside the drawn
slice and the top level's run to pacore's row). The cells themselves carry no wire loads any more.
The figures below were taken when clkbuf and upmux still held their own wire estimates (150 um of
phase line, 100 um of tap line).

## Results

All figures are schematic, from the chain deck with seed 1 (`run.sh chain CORNER --delay 211
--enable 0.5`, then `chaincheck.py` and `iqcheck.py`), run on the cells as they stand in this tree. The
tt, ss_cold and ff_hot runs were repeated on these cells after the ss_hot case was added to the
runner, and gave the same figures.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| d_s, ph1 to clk_i | 209.3 ps | 315.5 ps | 156.0 ps | 318.5 ps |
| ph to p delay, rising | 254.5 ps | 395.5 ps | 186.4 ps | 397.2 ps |
| Clock-to-q | 94 to 138 ps | 177 to 234 ps | 62 to 91 ps | 157 to 219 ps |
| Set-up margin, I and Q | 147.5 and 148.8 ps | 65.5 and 68.0 ps | 190.0 and 190.2 ps | 76.9 and 79.4 ps |
| Hold margin, I and Q | 63.1 and 58.8 ps | 132.0 and 127.4 ps | 42.0 and 38.7 ps | 107.0 and 101.9 ps |
| Output edge at the load, 20 to 80 % | 34.7 ps | 46.4 ps | 28.8 ps | 50.9 ps |
| Output edge at the load, 10 to 90 % | 52.8 ps | 69.9 ps | 43.9 ps | 77.2 ps |
| rfp to rfn crossing | 3.9 ps | 4.5 ps | 4.7 ps | 7.6 ps |
| Narrowest output pulse | 271.2 ps | 257.9 ps | 271.5 ps | 251.3 ps |
| Shift errors, up-conversion errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Supply power, random data | 6.43 mW | 4.97 mW | 8.37 mW | 4.99 mW |
| Q phases against I phases, rising at the NAND inputs | -0.02 ps | -0.03 ps | -0.03 ps | -0.03 ps |
| Q slot starts against I slot starts, at the outputs | +0.09 ps | +1.39 ps | -0.23 ps | +1.89 ps |
| Q over I at the carrier | 1.0006, -0.004 deg | 0.9950, -0.033 deg | 1.0008, -0.002 deg | 0.9925, -0.051 deg |
| Image of that I/Q error alone | 70.5 dBc | 51.9 dBc | 68.4 dBc | 48.5 dBc |

The slices' own I/Q error gives a much smaller image than the whole circuit shows (37.6 dBc at tt
and 32.1 dBc at ss_hot in the tone bench, schematic pacore), which comes from distortion after the
tap inputs (see the design failure note "Image rejection held down by in-band distortion after the
tap inputs").

The output edges miss a 60 ps target at ss_cold when taken from 10 to 90 %, and meet it from
20 to 80 %. The sleep deck at ff_hot (`--asleep --phase-stop 0 --hold-data 1`) draws 2.31 uA from
vddd, and every dynamic node ends at a rail. The wake and idle results come from runs before the
clock buffer's enable latches gained their clear on clk_en low, and have not been run again since.
The wake deck gave whole first pulses on p0 to p3 at every corner, and the idle check held every tap
at its idle level while the phases ran with tap_en low (tt only).

## Precharge decks

In a burst the precharge's transmission gates are off, and a 1 Mohm rhigh keeper holds each
gate-side node to mid-rail. The gates still bring the outputs to mid-rail in sleep, and the keepers
only set the outputs' common mode while the gates are off.

| Deck | What it holds | Figure, schematic |
|---|---|---|
| burst | pacore and precharge in a burst's static state (divider on, gates off), the precharge on its own supply | settled offset 0.013 mV at ff_hot and 0.0002 mV at ss_cold, common-mode time constant 1.04 us and 2.78 us |
| leak | the same, outputs started 100 mV above mid-rail | back to 0.013 mV above mid-rail at 20 us at ff_hot (its drift figure now reads the keepers' pull, -57 mV in the first microsecond) |
| settle | pacore, precharge and the matching network asleep, outputs started at ground | within 10 mV of mid-rail after 4.39 us at ss_cold (100 mV after 1.85 us) |
| settle_high | the same, outputs started at the supply | within 10 mV after 4.34 us at ss_cold |

These decks take no stimulus, but the runner still needs `--delay 211`. `prechargecheck.py
--settle LOG --settle-high LOG --burst LOG` reads their ngspice.log files. It fails a settling time
over 4.55 us, half the sequencer's 9.1 us reset hold, and a settled burst offset over 10 mV on
either output. The settling figures come from pacore without its estimated wire loads. With them
the same decks gave 4.53 and 4.47 us, and with the extracted pacore of the current layout they give
4.55 and 4.49 us.

The burst deck finds where a burst ends from the operating point of the burst state. It takes the
time constant from the outputs' common-mode impedance, an AC sweep of 181 points from 1 nHz to
1 GHz. It also prints the supply currents of the precharge and pacore in the burst and asleep, and
the precharge's shunt on an output at 900 MHz with the loss that it causes across the 100 ohm half
of the load. A long transient does not serve here, because at ss_cold its error in each time step
exceeds the leakage that it should integrate.

### Long bursts

Without the keepers nothing but the off gates' leakage held the outputs in a burst. At ff_hot it
carried them 359 mV above mid-rail with a time constant of 8 ms, so a burst of more than about
30 ms ended there. A one-second transient of the same circuit, started at mid-rail with reltol 1e-4
and abstol 1e-18, ended at +363 mV. At ss_cold the settled point was below what ngspice resolves on
a floating node (+351 mV with the default tolerances, -52 mV with tightened ones). With the keepers
a burst of any length ends centred, so the datasheet needs no limit on the burst length. One-second
transients of the burst state with the keepers, at the default tolerances and 1 ms steps, end
within 0.002 mV of the operating point at ff_hot and at ss_cold.

| Figure, burst deck | ff_hot, without keepers | ff_hot | ss_cold, without keepers | ss_cold |
|---|---|---|---|---|
| Settled offset of outp and outn, 1 s burst (mV) | +359 | +0.013 | not resolved | +0.0002 |
| Common-mode resistance (Mohm) | 8064 | 1.07 | 2.2e6 | 2.37 |
| Common-mode time constant (us) | 8000 | 1.04 | 2.6e6 | 2.78 |
| Precharge supply current, asleep (uA) | 3.59 | 3.59 | 1.33 | 1.33 |
| Precharge shunt on an output at 900 MHz (kohm) | 223 | 223 | 470 | 470 |
| Loss of that shunt across 100 ohm (dB) | 0.0019 | 0.0019 | 0.0009 | 0.0009 |
| settle and settle_high, to 10 mV of mid-rail (us) | | | 4.36 and 4.31 | 4.39 and 4.34 |

The keepers add no DC path from the supply, so the divider's current is unchanged. Their own share
of the shunt at 900 MHz is under 0.01 kohm in 223 kohm, because the gate-side filter capacitors
already hold gp and gn near mid-rail at the carrier.

## Crossed corners

`benches/blocks/crossed.sh [CORNER ...]` runs settle, settle_high and burst at each crossed corner
(all nine unless you name some), then chain, sleep and upmux, two ngspice runs at a time, in
`build/crossed` unless you set `CROSSED_RUN_DIR`. It checks each run with `chaincheck.py`,
`sleepcheck.py`, `idlecheck.py` and `prechargecheck.py`, writes one log a run in `logs/` with the
hashes of the cells that it used, and prints `crossed: pass` only when every run and check has
passed. The corners are cases of run.sh. The document "Crossed corners" in doc/ defines them,
gives the reasons for them and holds the last results.
