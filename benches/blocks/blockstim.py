#!/usr/bin/env python3
"""Block stimulus"""

import argparse
import random
import sys
from pathlib import Path

# Put the checkout first on the path, so that benchlib imports when the script runs from a run folder.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benchlib import stimulus, timebase  # noqa: E402

SLOT = timebase.SLOT
EDGE = timebase.EDGE
SOURCE_OHMS = 100


def source(name, node, points):
    """PWL source behind the source resistor; the high level is the deck's vdd parameter."""
    return (stimulus.pwl_source(name, f"{node}_src", points) + "\n"
            f"r{name} {node}_src {node} {SOURCE_OHMS}\n")


def phase_starts(k, start, phase_stop):
    starts = []
    time = start + k * SLOT
    while time + SLOT + EDGE < phase_stop:
        starts.append(time)
        time += 4 * SLOT
    return starts


def stream(first_change, stop, rng, hold):
    """Bits and change times of a stream that starts low; bit 0 is the idle level before the first change."""
    bits = [0]
    times = [0.0]
    time = first_change
    while time + EDGE < stop:
        bits.append(hold if hold is not None else rng.randint(0, 1))
        times.append(time)
        time += 2 * SLOT
    return bits, times


def parse(argv):
    parser = argparse.ArgumentParser(prog="stimulus.py")
    parser.add_argument("--stop", type=float, required=True, help="last time, ns")
    parser.add_argument("--start", type=float, default=1.0, help="first phase slot, ns")
    parser.add_argument("--phase-stop", type=float, default=None, help="phases rest low after this, ns")
    parser.add_argument("--delay", type=float, required=True, help="typical phase to flip-flop clock, ps")
    parser.add_argument("--enable", type=float, default=0.0, help="clk_en rises here, ns")
    parser.add_argument("--asleep", action="store_true", help="hold clk_en low")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--hold-data", type=int, choices=(0, 1), default=None, help="hold both streams at 0 or 1")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    # Refuse times that would put an edge before zero, out of order or outside its slot
    if args.start * 1e-9 < EDGE / 2:
        parser.error(f"--start must be at least {EDGE / 2 * 1e9:.3f} ns")
    if args.stop <= args.start:
        parser.error("--stop must be after --start")
    if not 0 <= args.delay * 1e-12 < SLOT:
        parser.error(f"--delay must be within one slot, 0 to {SLOT * 1e12:.1f} ps")
    if args.enable != 0 and not EDGE / 2 <= args.enable * 1e-9 < args.stop * 1e-9:
        parser.error("--enable must be 0 (enabled throughout) or a time inside the run")
    if args.phase_stop is not None and args.phase_stop < 0:
        parser.error("--phase-stop must not be negative")
    return args


def main(argv=None):
    args = parse(argv)
    stop = args.stop * 1e-9
    start = args.start * 1e-9
    phase_stop = stop if args.phase_stop is None else args.phase_stop * 1e-9
    delay = args.delay * 1e-12
    rng = random.Random(args.seed)
    text = ""

    # write the four 25 % phases, slot k of every period
    for k in range(4):
        starts = phase_starts(k, start, phase_stop)
        text += source(f"ph{k}", f"ph{k}", stimulus.pulse_train(starts, SLOT, stop, EDGE))

    # write the streams a slot after their sampling edges
    for name, first in (("i", 2), ("q", 1)):
        bits, times = stream(start + first * SLOT + delay, stop, rng, args.hold_data)
        text += source(f"din_{name}", f"din_{name}", stimulus.stream_points(bits, times, stop, EDGE))

    # write the clock enable
    enable = args.enable * 1e-9
    if args.asleep:
        text += source("clk_en", "clk_en", stimulus.constant_points(0, stop))
    elif enable > 0:
        text += source("clk_en", "clk_en", stimulus.step_points(enable, stop, EDGE))
    else:
        text += source("clk_en", "clk_en", stimulus.constant_points(1, stop))

    try:
        with open(args.out, "w") as handle:
            handle.write(text)
    except OSError as error:
        print(f"stimulus: FAIL, cannot write {args.out}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"stimulus: wrote {args.out}, start {args.start} ns, stop {args.stop} ns, seed {args.seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
