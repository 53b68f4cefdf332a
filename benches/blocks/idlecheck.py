#!/usr/bin/env python3
"""Idle levels of the up-conversion multiplexers while tap_en is low"""

import sys
from pathlib import Path

import numpy as np

# Put the checkout first on the path, so that benchlib imports when the script runs from a run folder.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benchlib.wave import read_table, table_parser  # noqa: E402

IDLE_HIGH = {1: False, 4: True, 5: True}
COLUMNS = ("tap_en", "p0", "p1", "p2", "p3", *(f"{side}{k}" for k in IDLE_HIGH for side in ("rfp", "rfn")))


def main(argv=None):
    parser = table_parser("idlecheck.py")
    parser.add_argument("--settle", type=float, default=0.5, help="ns after tap_en falls")
    args = parser.parse_args(argv)
    wave = read_table(parser, args, COLUMNS, "idle")
    if wave is None:
        return 1
    time = wave["time"]
    half = args.vdd / 2

    # find the settled spans with tap_en low and the phases running
    low = wave["tap_en"] < 0.1 * args.vdd
    running = np.zeros_like(low)
    for k in range(4):
        above = np.nonzero(wave[f"p{k}"] > half)[0]
        if above.size:
            running |= (time > time[above[0]]) & (time < time[above[-1]])
    settled = low.copy()
    for index in np.nonzero(np.diff(low.astype(int)) == 1)[0]:
        settled &= ~((time > time[index]) & (time < time[index] + args.settle * 1e-9))
    span = settled & running
    print(f"idle: {np.sum(span)} samples with tap_en low and the phases running")
    if not span.any():
        print("idle: FAIL, no span to check")
        return 1

    # check each tap against its idle level
    failures = 0
    for k, high in IDLE_HIGH.items():
        p = wave[f"rfp{k}"][span]
        n = wave[f"rfn{k}"][span]
        worst_p = np.min(p) if high else np.max(p)
        worst_n = np.max(n) if high else np.min(n)
        ok = (worst_p > 0.9 * args.vdd if high else worst_p < 0.1 * args.vdd) and \
             (worst_n < 0.1 * args.vdd if high else worst_n > 0.9 * args.vdd)
        print(f"idle: tap {k} rfp held {'high' if high else 'low'}, worst rfp {worst_p:.3f} V, worst rfn {worst_n:.3f} V")
        failures += not ok
    print(f"idle: {'FAIL' if failures else 'pass'} ({failures} failed checks)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
