#!/usr/bin/env python3
"""Sleep current and dynamic node levels"""

import sys
from pathlib import Path

import numpy as np

# Put the checkout first on the path, so that benchlib imports when the script runs from a run folder.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benchlib.wave import read_table, table_parser  # noqa: E402

IDLE_HIGH = (3, 4, 5)
TAPS = 9
CLOCKS = ("p0", "p1", "p2", "p3", "clk_i", "clk_q")
DYNAMIC = tuple(f"xs{k}.xff{line}.{node}" for k in range(1, TAPS + 1) for line in ("i", "q") for node in ("s", "y", "x"))
COLUMNS = (*DYNAMIC, *CLOCKS, "sleep", *(f"{side}{k}" for k in range(1, TAPS + 1) for side in ("rfp", "rfn")),
           "vvdd#branch")


def main(argv=None):
    parser = table_parser("sleepcheck.py")
    parser.add_argument("--settle", type=float, default=1.5, help="us, start of the average")
    args = parser.parse_args(argv)
    wave = read_table(parser, args, COLUMNS, "sleep")
    if wave is None:
        return 1
    time = wave["time"]
    failures = 0

    # average the supply current after the clamps settle
    span = time >= args.settle * 1e-6
    if np.count_nonzero(span) < 2:
        print("sleep: FAIL, the run ends before the average starts")
        return 1
    current = -np.trapezoid(wave["vvdd#branch"][span], time[span]) / (time[span][-1] - time[span][0])
    print(f"sleep: vddd current {current * 1e6:.2f} uA from {args.settle} us to {time[-1] * 1e6:.2f} us")

    # check that every dynamic node ends at a rail
    worst = 0.0
    worst_name = ""
    for name in DYNAMIC:
        level = wave[name][-1]
        distance = min(abs(level), abs(args.vdd - level))
        if distance > worst:
            worst, worst_name = distance, name
    print(f"sleep: farthest dynamic node from a rail {worst * 1e3:.1f} mV ({worst_name})")
    if worst > 0.1 * args.vdd:
        failures += 1

    # check the clocks and the idle levels
    for name in CLOCKS:
        if np.max(wave[name][span]) > 0.1 * args.vdd:
            print(f"sleep: {name} is not low")
            failures += 1
    if np.min(wave["sleep"][span]) < 0.9 * args.vdd:
        print("sleep: sleep is not high")
        failures += 1
    for k in range(1, TAPS + 1):
        high = k in IDLE_HIGH
        p = wave[f"rfp{k}"][-1] > args.vdd / 2
        n = wave[f"rfn{k}"][-1] > args.vdd / 2
        if p != high or n == high:
            print(f"sleep: tap {k} does not hold its idle level")
            failures += 1
    print(f"sleep: {'FAIL' if failures else 'pass'} ({failures} failed checks)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
