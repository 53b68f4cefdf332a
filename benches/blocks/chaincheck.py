#!/usr/bin/env python3
"""Slot timing of the clock buffer and tap slices"""

import sys
from pathlib import Path

import numpy as np

# Put the checkout first on the path, so that benchlib imports when the script runs from a run folder.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benchlib.timebase import SLOT  # noqa: E402
from benchlib.timing import crossings, slot_margins  # noqa: E402
from benchlib.wave import MeasureError, read_table, table_parser  # noqa: E402

SLICES = 9
PHASES = ("ph0", "ph1", "ph2", "ph3", "p0", "p1", "p2", "p3", "clk_i", "clk_q")
COLUMNS = (*PHASES, "din_i", "din_q",
           *(f"{name}{k}" for k in range(1, SLICES + 1) for name in ("qi", "qq", "rfp", "rfn")),
           *(f"xs{k}.{node}" for k in range(1, SLICES + 1) for node in ("i", "ib", "q", "qb")),
           "vvdd#branch")


def previous(times, t):
    before = times[times < t]
    return before[-1] if before.size else np.nan


def following(times, t):
    after = times[times > t]
    return after[0] if after.size else np.nan


def value_at(time, wave, t):
    return np.interp(t, time, wave)


def main(argv=None):
    parser = table_parser("chaincheck.py", window=True)
    args = parser.parse_args(argv)
    wave = read_table(parser, args, COLUMNS, "chain")
    if wave is None:
        return 1
    time = wave["time"]
    half = args.vdd / 2
    start, stop = (t * 1e-9 for t in args.window)
    inside = lambda t: t[(t >= start) & (t <= stop)]
    failures = 0

    # measure the phase and clock edges
    print("chain: phase and clock edges")
    rise = {n: crossings(time, wave[n], half, +1) for n in PHASES}
    fall = {n: crossings(time, wave[n], half, -1) for n in PHASES}
    for clock, phases in (("clk_i", ("ph1", "ph3")), ("clk_q", ("ph0", "ph2"))):
        delays = [following(rise[clock], t) - t for p in phases for t in inside(rise[p])]
        print(f"  d_s {clock}: {np.nanmean(delays) * 1e12:.1f} ps (from {phases[0]}, {phases[1]} rising)")
    for k in range(4):
        up = [following(rise[f"p{k}"], t) - t for t in inside(rise[f"ph{k}"])]
        down = [following(fall[f"p{k}"], t) - t for t in inside(fall[f"ph{k}"])]
        width = [following(fall[f"p{k}"], t) - t for t in inside(rise[f"p{k}"])]
        print(f"  ph{k} to p{k}: rise {np.nanmean(up) * 1e12:.1f} ps, fall {np.nanmean(down) * 1e12:.1f} ps, width {np.nanmean(width) * 1e12:.1f} ps")
    for clock in ("clk_i", "clk_q"):
        high = [following(fall[clock], t) - t for t in inside(rise[clock])]
        print(f"  {clock} high {np.nanmean(high) * 1e12:.1f} ps of {2 * SLOT * 1e12:.1f} ps")

    # check that every phase pulse is whole, the first one too
    for k in range(4):
        name = f"p{k}"
        if rise[name].size < 2:
            print(f"  {name}: {rise[name].size} rising edges, too few to measure a pulse")
            failures += 1
            continue
        widths = [following(fall[name], t) - t for t in rise[name][:-1]]
        quiet = time < rise[name][0] - 100e-12
        runt = np.max(wave[name][quiet]) if quiet.any() else 0.0
        print(f"  {name}: first pulse {widths[0] * 1e12:.1f} ps, narrowest {np.nanmin(widths) * 1e12:.1f} ps, "
              f"highest level before it {runt * 1e3:.0f} mV")
        if np.nanmin(widths) < 0.9 * SLOT or runt > 0.1 * args.vdd:
            failures += 1

    # check the shift through both lines
    print("chain: shift")
    for line, clock, source in (("i", "clk_i", "din_i"), ("q", "clk_q", "din_q")):
        edges = rise[clock]
        edges = edges[edges > 1e-9]
        bits = np.array([value_at(time, wave[source], t) > half for t in edges])
        errors = 0
        checked = 0
        for k in range(1, SLICES + 1):
            out = wave[f"q{line}{k}"]
            for n in range(k, len(edges) - 1):
                t = edges[n - 1] + SLOT
                if t < start or t > stop:
                    continue
                checked += 1
                errors += (value_at(time, out, t) > half) != bits[n - k]
        print(f"  {line} line: {errors} errors in {checked} samples")
        if checked == 0 or errors:
            failures += 1

    # measure clock to q and the slot margins at the NAND inputs
    print("chain: clock to q and margins")
    record = (time >= start) & (time <= stop)
    for line, clock, users in (("i", "clk_i", ("p0", "p2")), ("q", "clk_q", ("p1", "p3"))):
        to_q = []
        for k in range(1, SLICES + 1):
            for t in inside(crossings(time, wave[f"q{line}{k}"], half)):
                to_q.append(t - previous(rise[clock], t))
        if not to_q:
            print(f"  {line} line: no data edges")
            failures += 1
            continue

        # Take the margins from the model, which gives negative margins to a data edge inside a phase pulse.
        setup = []
        hold = []
        try:
            for node in (f"xs{k}.{line}{side}" for k in range(1, SLICES + 1) for side in ("", "b")):
                margins = slot_margins(time[record], wave[node][record], wave[users[0]][record],
                                       wave[users[1]][record], args.vdd)
                setup.append(margins[0])
                hold.append(margins[1])
        except MeasureError as error:
            print(f"  {line} line: no margins at {node}: {error}")
            failures += 1
            continue
        print(f"  {line} line: clock to q {np.min(to_q) * 1e12:.1f} to {np.max(to_q) * 1e12:.1f} ps, "
              f"set-up margin {np.min(setup) * 1e12:.1f} ps, hold margin {np.min(hold) * 1e12:.1f} ps")
        if np.min(setup) <= 0 or np.min(hold) <= 0:
            failures += 1

    # measure the outputs at the tap driver inputs
    print("chain: outputs")
    worst_edge = 0.0
    worst_edge_wide = 0.0
    worst_skew = 0.0
    worst_dip = 0.0
    shortest = np.inf
    for k in range(1, SLICES + 1):
        for side in ("rfp", "rfn"):
            out = wave[f"{side}{k}"]
            for t in inside(crossings(time, out, half)):
                ten = following(crossings(time, out, 0.1 * args.vdd), t - 100e-12)
                ninety = following(crossings(time, out, 0.9 * args.vdd), t - 100e-12)
                twenty = following(crossings(time, out, 0.2 * args.vdd), t - 100e-12)
                eighty = following(crossings(time, out, 0.8 * args.vdd), t - 100e-12)
                worst_edge = max(worst_edge, abs(eighty - twenty))
                worst_edge_wide = max(worst_edge_wide, abs(ninety - ten))
            centre = inside(crossings(time, out, half))
            if centre.size > 1:
                shortest = min(shortest, np.min(np.diff(centre)))
            for a, b in zip(centre[:-1], centre[1:]):
                if b - a > 1.5 * SLOT and value_at(time, out, (a + b) / 2) > half:
                    span = (time > a + 80e-12) & (time < b - 80e-12)
                    worst_dip = max(worst_dip, args.vdd - np.min(out[span]))
        p_edges = inside(crossings(time, wave[f"rfp{k}"], half))
        n_edges = crossings(time, wave[f"rfn{k}"], half)
        if p_edges.size and not n_edges.size:
            print(f"  rfn{k} never crosses {half:.2f} V")
            failures += 1
            continue
        for t in p_edges:
            nearest = n_edges[np.argmin(np.abs(n_edges - t))]
            worst_skew = max(worst_skew, abs(nearest - t))
    print(f"  worst edge {worst_edge * 1e12:.1f} ps at 20-80 %, {worst_edge_wide * 1e12:.1f} ps at 10-90 %")
    print(f"  worst rfp to rfn crossing {worst_skew * 1e12:.1f} ps")
    print(f"  deepest dip while high {worst_dip * 1e3:.0f} mV, shortest pulse {shortest * 1e12:.1f} ps")
    if not np.isfinite(shortest):
        print("  no output pulse inside the window")
        failures += 1
    elif shortest < 0.8 * SLOT:
        failures += 1

    # check the outputs against the up-conversion rule at the best latency
    slots = []
    for t_rise in inside(rise["p0"])[:-3]:
        for slot in range(4):
            middle = t_rise + slot * SLOT + SLOT / 2
            for k in range(1, SLICES + 1):
                i = value_at(time, wave[f"xs{k}.i"], middle) > half
                q = value_at(time, wave[f"xs{k}.q"], middle) > half
                slots.append((middle, k, (i, not q, not i, q)[slot]))
    best = None
    for latency in np.arange(0.0, 1000e-12, 5e-12):
        errors = 0
        for middle, k, expected in slots:
            got_p = value_at(time, wave[f"rfp{k}"], middle + latency) > half
            got_n = value_at(time, wave[f"rfn{k}"], middle + latency) > half
            errors += (got_p != expected) or (got_n == expected)
        if best is None or errors < best[1]:
            best = (latency, errors)
    print(f"  up-conversion: {best[1]} errors in {len(slots)} slots, phase to output latency {best[0] * 1e12:.0f} ps")
    if not slots or best[1]:
        failures += 1

    # measure the supply power
    span = (time >= start) & (time <= stop)
    power = -np.mean(wave["vvdd#branch"][span]) * args.vdd
    print(f"chain: supply power {power * 1e3:.2f} mW")

    print(f"chain: {'FAIL' if failures else 'pass'} ({failures} failed checks)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
