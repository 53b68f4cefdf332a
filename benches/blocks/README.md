# Block benches

These decks are the design benches of the clock buffer, the TSPC flip-flop, the up-conversion
multiplexer and the tap slice. Each deck is plain ngspice and includes the cells from `cells/`.
The runner writes the corner, the supply and the stimulus into a run folder, runs the deck there,
and stops with an error if ngspice fails or reports one.

```
benches/blocks/run.sh DECK CORNER [stimulus options]
```

The corner is `tt` (1.2 V, 27 C), `ss_cold` (ss, 1.08 V, -40 C) or `ff_hot` (ff, 1.32 V, 85 C), with
the resistor and capacitor corners that go with it. The run folder is `build/blocks/DECK_CORNER`
unless you set `BLOCK_RUN_DIR`. The phases, the data streams and `clk_en` come from `stimulus.py`
as PWL sources behind 100 ohm with 40 ps edges. The option `--delay` places each data edge that
long after a phase edge, plus one slot, and should be the typical phase to flip-flop clock delay
d_s (211 ps).

## Decks

| Deck | What it holds | Stimulus options | Check |
|---|---|---|---|
| chain | clkbuf and nine tapslices, each output on a tap driver input | `--delay 211 --enable 0.5` | `slots.py chain.txt --vdd V` |
| chain (wake) | the same, with `clk_en` rising just before ph2 falls | `--delay 211 --start 0.2 --enable 2.12` | `slots.py` |
| sleep | the same, asleep for 2 us, dynamic nodes started at mid-rail | `--delay 211 --asleep --phase-stop 0 --hold-data 1` (or 0) | `sleepcheck.py sleep.txt --vdd V` |
| upmux | clkbuf and nine upmux cells, tap_en low before 2 ns and after 9 ns | `--delay 111 --enable 0.5` at tt | `idlecheck.py upmux.txt --vdd 1.2` |

`slots.py` prints d_s, the phase buffer delays and pulse widths, the shift through both lines,
clock-to-q, the set-up and hold margins at the NAND inputs, the output edges, the rfp to rfn
crossing, the narrowest output pulse, the up-conversion rule and the supply power of clkbuf and
the nine slices. Margins are taken at the 50 % crossings. A set-up margin runs from a data edge at
a NAND input to the next rising edge of a phase that uses that line (p0 or p2 for I, p1 or p3 for
Q), and a hold margin from the last falling edge of such a phase to the data edge.

## Loads

Each rfp and rfn drives `tapload.sp`, an inverter of 0.8 um and 1.6 um per unit of the tap weight
on its own supply, so its switching is not counted. The centre tap (8 units) presents about 29 fF,
which with the 20 fF of wire inside upmux makes the 50 fF case. The wires along the slices (150 um
for p0 to p3, clk_i, clk_q and sleep) and to each tap driver (100 um) are inside clkbuf and upmux
as the kit's parasitic elements. Do not add them again at the top level.

## Results

All figures are schematic, from the chain deck with seed 1 (`run.sh chain CORNER --delay 211
--enable 0.5`, then `slots.py`), run on the cells as they stand in this tree.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| d_s, ph1 to clk_i | 209.3 ps | 315.5 ps | 156.0 ps |
| ph to p delay, rising | 254.5 ps | 395.5 ps | 186.4 ps |
| Clock-to-q | 94 to 138 ps | 177 to 234 ps | 62 to 91 ps |
| Set-up margin, I and Q | 147.5 and 148.8 ps | 65.5 and 68.0 ps | 190.0 and 190.2 ps |
| Hold margin, I and Q | 63.1 and 58.8 ps | 132.0 and 127.4 ps | 42.0 and 38.7 ps |
| Output edge at the load, 20 to 80 % | 34.7 ps | 46.4 ps | 28.8 ps |
| Output edge at the load, 10 to 90 % | 52.8 ps | 69.9 ps | 43.9 ps |
| rfp to rfn crossing | 3.9 ps | 4.5 ps | 4.7 ps |
| Narrowest output pulse | 271.2 ps | 257.9 ps | 271.5 ps |
| Shift errors, up-conversion errors | 0, 0 | 0, 0 | 0, 0 |
| Supply power, random data | 6.43 mW | 4.97 mW | 8.37 mW |

The output edges miss a 60 ps target at ss_cold when taken from 10 to 90 %, and meet it from
20 to 80 %. The sleep deck at ff_hot (`--asleep --phase-stop 0 --hold-data 1`) draws 2.31 uA from
vddd, and every dynamic node ends at a rail. The wake and idle results come from runs before the
clock buffer's enable latches gained their clear on clk_en low, and have not been run again since.
The wake deck gave whole first pulses on p0 to p3 at every corner, and the idle check held every tap
at its idle level while the phases ran with tap_en low (tt only).

## Precharge decks

| Deck | What it holds | Figure, schematic |
|---|---|---|
| leak | pacore and precharge in a burst's static state (divider on, gates off), outputs started 100 mV above mid-rail | drift 15 mV/ms at ff_hot |
| settle | pacore, precharge and the matching network asleep, outputs started at ground | within 10 mV of mid-rail after 4.53 us at ss_cold (100 mV after 1.90 us) |
| settle_high | the same, outputs started at the supply | within 10 mV after 4.47 us at ss_cold |

These decks take no stimulus, but the runner still needs `--delay 211`.
