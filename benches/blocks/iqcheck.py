#!/usr/bin/env python3
"""I/Q balance of the tap outputs"""

import sys
from pathlib import Path

import numpy as np

# Put the checkout first on the path, so that benchlib imports when the script runs from a run folder.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benchlib.slots import PHASE_SIGN  # noqa: E402
from benchlib.timebase import PERIOD, SLOT  # noqa: E402
from benchlib.timing import crossings  # noqa: E402
from benchlib.wave import MeasureError, read_table, table_parser  # noqa: E402

SLICES = 9
STEP = SLOT / 112
COLUMNS = (*(f"ph{k}" for k in range(4)), *(f"p{k}" for k in range(4)),
           *(f"{side}{k}" for k in range(1, SLICES + 1) for side in ("rfp", "rfn")),
           *(f"xs{k}.{line}" for k in range(1, SLICES + 1) for line in ("i", "q")))


def slot_starts(time, wave, half):
    """Rising 50 % crossings of ph0 to ph3 in time order, with the phase of each."""
    starts = [(t, k) for k in range(4) for t in crossings(time, wave[f"ph{k}"], half, +1)]
    starts.sort()
    return np.array([t for t, _ in starts]), np.array([k for _, k in starts])


def expected_levels(time, wave, half, k, starts, phases, delay):
    """Slot levels (+1, -1) that slice k must send, from its own data in the middle of each p pulse."""
    middle = starts + delay + SLOT / 2
    i = np.interp(middle, time, wave[f"xs{k}.i"]) > half
    q = np.interp(middle, time, wave[f"xs{k}.q"]) > half
    value = np.select([phases == 0, phases == 1, phases == 2, phases == 3], [i, ~q, ~i, q])
    return np.where(value, 1.0, -1.0)


def phase_delay(time, wave, half, start, stop):
    """Mean delay from each phase input to its NAND input, rising."""
    delays = []
    for k in range(4):
        edges = crossings(time, wave[f"p{k}"], half, +1)
        for t in crossings(time, wave[f"ph{k}"], half, +1):
            if start <= t <= stop:
                after = edges[edges > t]
                if after.size:
                    delays.append(after[0] - t)
    if not delays:
        raise MeasureError("no phase edge inside the window")
    return float(np.mean(delays))


def output_latency(time, wave, half, starts, levels, window):
    """Phase input to output latency that matches the most slots of every slice.

    The middle of the latencies, in 5 ps steps, that share the fewest errors is taken, so that the
    latency lands on the output edges and not on one end of the range.
    """
    counts = []
    trials = np.arange(0.0, 4 * SLOT, 5e-12)
    for latency in trials:
        errors = 0
        for k in range(1, SLICES + 1):
            middle = starts + latency + SLOT / 2
            inside = (middle >= window[0]) & (middle <= window[1])
            got = np.interp(middle[inside], time, wave[f"rfp{k}"]) > half
            errors += np.sum(got != (levels[k][inside] > 0))
        counts.append(errors)
    counts = np.array(counts)
    best = np.flatnonzero(counts == counts.min())
    run = best[:np.argmax(np.diff(np.append(best, -1)) != 1) + 1]
    return float(np.mean(trials[run])), int(counts.min())


def templates(time, wave, vdd, starts, phases, levels, latency, window):
    """Least-squares pulse of each slot phase over two slots, shared by the nine slices."""
    span = int(round(2 * SLOT / STEP))
    grid = np.arange(window[0], window[1], STEP)
    size = 4 * span + 1
    normal = np.zeros((size, size))
    right = np.zeros(size)
    first = np.round((starts + latency - SLOT / 2 - window[0]) / STEP).astype(int)
    for k in range(1, SLICES + 1):
        v = (np.interp(grid, time, wave[f"rfp{k}"]) - np.interp(grid, time, wave[f"rfn{k}"])) / vdd
        design = np.zeros((grid.size, size))
        design[:, -1] = 1.0
        for n in range(starts.size):
            rows = first[n] + np.arange(span)
            keep = (rows >= 0) & (rows < grid.size)
            design[rows[keep], phases[n] * span + np.arange(span)[keep]] += levels[k][n]
        normal += design.T @ design
        right += design.T @ v
    solution = np.linalg.lstsq(normal, right, rcond=None)[0]
    lag = -SLOT / 2 + np.arange(span) * STEP
    return [solution[c * span:(c + 1) * span] for c in range(4)], lag


def balance(pulses, lag):
    """Gains of I and Q at the carrier, each the mean of its two slot phases."""
    w = 2 * np.pi / PERIOD
    phasor = [PHASE_SIGN[c] * np.sum(pulses[c] * np.exp(-1j * w * (c * SLOT + lag))) * STEP for c in range(4)]
    gain_i = (phasor[0] + phasor[2]) / 2
    gain_q = (phasor[1] + phasor[3]) / 2j
    return gain_i, gain_q


def image_dbc(gain_i, gain_q):
    """Image below the tone of a tone sent through these gains."""
    if gain_i == gain_q:
        return np.inf
    return 20 * np.log10(abs(gain_i + gain_q) / abs(gain_i - gain_q))


def main(argv=None):
    parser = table_parser("iqcheck.py", window=True)
    args = parser.parse_args(argv)
    wave = read_table(parser, args, COLUMNS, "iqcheck")
    if wave is None:
        return 1
    time = wave["time"]
    half = args.vdd / 2
    window = tuple(t * 1e-9 for t in args.window)

    # time the phases at the NAND inputs against the quadrature grid
    print("iqcheck: phases at the NAND inputs")
    starts, phases = slot_starts(time, wave, half)
    inside = (starts >= window[0]) & (starts <= window[1])
    if np.sum(inside) < 8:
        print("iqcheck: FAIL, fewer than two carrier periods of phases inside the window")
        return 1
    reference = starts[inside][0] - phases[inside][0] * SLOT
    rise = {}
    for k in range(4):
        edges = crossings(time, wave[f"p{k}"], half, +1)
        falls = crossings(time, wave[f"p{k}"], half, -1)
        edges = edges[(edges >= window[0]) & (edges <= window[1])]
        if edges.size == 0:
            print(f"iqcheck: FAIL, p{k} has no rising edge inside the window")
            return 1
        offset = (edges - reference - k * SLOT) % PERIOD
        widths = [falls[falls > t][0] - t for t in edges if np.any(falls > t)]
        rise[k] = np.mean(offset)
        print(f"  p{k}: rise {rise[k] * 1e12:.2f} ps after its grid point, width {np.mean(widths) * 1e12:.2f} ps")
    print(f"  Q phases against I phases: {(rise[1] + rise[3] - rise[0] - rise[2]) / 2 * 1e12:+.2f} ps")

    # find the latency at which every slice sends its slots
    try:
        delay = phase_delay(time, wave, half, *window)
    except MeasureError as error:
        print(f"iqcheck: FAIL, {error}")
        return 1
    levels = {k: expected_levels(time, wave, half, k, starts, phases, delay) for k in range(1, SLICES + 1)}
    latency, errors = output_latency(time, wave, half, starts, levels, window)
    print(f"iqcheck: outputs, phase to output latency {latency * 1e12:.0f} ps, {errors} slots in error")
    if errors:
        print("iqcheck: FAIL, the outputs do not follow the up-conversion rule")
        return 1

    # time the output edges by the slot phase they start
    table = {(c, d): [] for c in range(4) for d in (+1, -1)}
    for k in range(1, SLICES + 1):
        for side, sign in (("rfp", +1), ("rfn", -1)):
            for direction in (+1, -1):
                for t in crossings(time, wave[f"{side}{k}"], half, direction):
                    if not window[0] <= t <= window[1]:
                        continue
                    n = int(np.argmin(np.abs(starts + latency - t)))
                    table[phases[n], direction * sign].append(t - starts[n] - latency)
    for c in range(4):
        up = np.mean(table[c, +1]) * 1e12 if table[c, +1] else np.nan
        down = np.mean(table[c, -1]) * 1e12 if table[c, -1] else np.nan
        print(f"  slot {c} ({'I' if c % 2 == 0 else 'Q'}) starts: rfp rising {up:+.2f} ps, falling {down:+.2f} ps")
    i_edges = [t for c in (0, 2) for d in (+1, -1) for t in table[c, d]]
    q_edges = [t for c in (1, 3) for d in (+1, -1) for t in table[c, d]]
    if not i_edges or not q_edges:
        print("iqcheck: FAIL, no output edge starts an I or a Q slot")
        return 1
    print(f"  Q slot starts against I slot starts: {(np.mean(q_edges) - np.mean(i_edges)) * 1e12:+.2f} ps")

    # compare each slot's mean level with the slot model, and with its neighbours
    print("iqcheck: slot levels against the slot model")
    points = int(round(SLOT / STEP))
    for name, group in (("I", (0, 2)), ("Q", (1, 3))):
        rows = []
        for k in range(1, SLICES + 1):
            difference = wave[f"rfp{k}"] - wave[f"rfn{k}"]
            for n in range(1, starts.size - 1):
                begin = starts[n] + latency
                if phases[n] not in group or begin < window[0] or begin + SLOT > window[1]:
                    continue
                inner = begin + (np.arange(points) + 0.5) * (SLOT / points)
                level = np.mean(np.interp(inner, time, difference)) / args.vdd
                s = levels[k]
                rows.append((level, s[n], s[n - 1], s[n + 1], s[n - 1] * s[n] * s[n + 1]))
        if len(rows) < 8:
            print(f"iqcheck: FAIL, too few {name} slots inside the window")
            return 1
        rows = np.array(rows)
        own, before, after, triple = np.linalg.lstsq(rows[:, 1:], rows[:, 0], rcond=None)[0]
        print(f"  {name} slots: own {own:.4f}, before {before:+.4f}, after {after:+.4f}, "
              f"both neighbours {triple:+.4f} ({len(rows)} slots)")

    # fit the pulse of each slot phase and weigh I against Q at the carrier
    pulses, lag = templates(time, wave, args.vdd, starts, phases, levels, latency, window)
    gain_i, gain_q = balance(pulses, lag)
    ratio = gain_q / gain_i
    print(f"iqcheck: Q over I at the carrier {abs(ratio):.4f}, {np.degrees(np.angle(ratio)):+.3f} deg")
    print(f"iqcheck: image of this I/Q error {image_dbc(gain_i, gain_q):.1f} dBc")
    print("iqcheck: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
