"""Tap slice slot bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import timing
from .wave import MeasureError, print_figures, read_wave

SLOT = 1 / 3.6e9
BIT = 2 * SLOT
T_FIRST = 0.6e-9
T_ENABLE = 3.0e-9
RANDOM_BITS = 48
SEED = 20261221
MIN_LONE = 16
MAX_LATENCY_SLOTS = 6

# Fixed segments of the two streams, one bit a sample. Each line in turn sends lone ones and lone
# zeros and runs of two and three while the other holds still, then both change at every sample,
# in phase and in antiphase, which a modulator makes near zero input.
SEGMENTS = (
    ([0, 0, 1, 0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1], [0] * 20),
    ([1] * 20, [0, 0, 1, 0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1]),
    ([0, 1] * 6, [0, 1] * 6),
    ([0, 1] * 6, [1, 0] * 6),
)


def streams():
    """I and Q bits of the bench: the fixed segments, then random bits from a fixed seed."""
    rng = np.random.default_rng(SEED)
    i_bits = [bit for segment in SEGMENTS for bit in segment[0]]
    q_bits = [bit for segment in SEGMENTS for bit in segment[1]]
    i_bits += rng.integers(0, 2, RANDOM_BITS).tolist()
    q_bits += rng.integers(0, 2, RANDOM_BITS).tolist()
    return np.array(i_bits, dtype=int), np.array(q_bits, dtype=int)


def slot_levels(i_bits, q_bits, count):
    """Level of rfp in each slot from the first p0 pulse on, as the tile sends it.

    Slot 4P + j carries I, /Q, /I, Q for j = 0 to 3. Bit k of a line is sampled by its clock's
    edge k + 1, so slots 4P and 4P + 1 carry bit 2P - 2 and slots 4P + 2 and 4P + 3 bit 2P - 1.
    Before the first bit the lines are low, and after the last they hold it.
    """
    i_bits = np.asarray(i_bits, dtype=int)
    q_bits = np.asarray(q_bits, dtype=int)
    if i_bits.size == 0 or i_bits.size != q_bits.size or np.any((i_bits != 0) & (i_bits != 1)) \
            or np.any((q_bits != 0) & (q_bits != 1)):
        raise MeasureError("streams must be bits of equal length")

    def bit(bits, index):
        return 0 if index < 0 else int(bits[min(index, bits.size - 1)])

    levels = np.zeros(count, dtype=int)
    for m in range(count):
        period, j = divmod(m, 4)
        index = 2 * period - 2 if j < 2 else 2 * period - 1
        levels[m] = (bit(i_bits, index), 1 - bit(q_bits, index), 1 - bit(i_bits, index),
                     bit(q_bits, index))[j]
    return levels


def pwl_text(name, node, bits, start):
    """PWL source of one stream; bit k changes at start + k * bit, in the deck's own parameters."""
    points = ["0 0"]
    level = 0
    for k, value in enumerate(bits):
        if value != level:
            points.append(f"{{{start}+{k}*bit}} {{{level}*vdd}} {{{start}+{k}*bit+edge}} {{{value}*vdd}}")
            level = value
    lines = [f"{name} {node} 0 pwl({points[0]}"]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    return "\n".join(lines) + "\n"


def include_text():
    i_bits, q_bits = streams()
    t_stop = T_FIRST + (i_bits.size + 4) * BIT
    return ("* Slot bench streams, written by python3 -m benchlib.tile stim\n"
            f".param t_first={T_FIRST:.4g} t_enable={T_ENABLE:.4g} t_stop={t_stop:.6g}\n"
            + pwl_text("vdi", "di_s", i_bits, "t_di") + pwl_text("vdq", "dq_s", q_bits, "t_dq"))


def edge_times(t, differential, grid0, levels, start):
    """Measured time of each expected edge of rfp - rfn after start, matched one to one.

    Returns the slot index and the time of every expected edge, with nan where none was found
    within half a slot, and the number of crossings left over. The latency is the whole number of
    slots and the fraction that match the most crossings.
    """
    found = timing.crossings(t, differential, 0.0)
    found = found[found > start]
    if found.size < 2:
        raise MeasureError("rfp - rfn does not cross zero after the start")
    fraction = np.angle(np.mean(np.exp(2j * np.pi * (found - grid0) / SLOT))) / (2 * np.pi)
    slots = np.flatnonzero(np.diff(levels) != 0) + 1

    best = None
    for whole in range(MAX_LATENCY_SLOTS + 1):
        latency = (whole + fraction % 1.0) * SLOT
        expected = grid0 + slots * SLOT + latency
        keep = (expected > start) & (expected < t[-1] - SLOT)
        times = np.full(slots.size, np.nan)
        used = np.zeros(found.size, dtype=bool)
        for n in np.flatnonzero(keep):
            distance = np.abs(found - expected[n])
            nearest = int(np.argmin(distance))
            if distance[nearest] < SLOT / 2 and not used[nearest]:
                direction = np.sign(np.interp(found[nearest] + SLOT / 4, t, differential))
                if direction == (1 if levels[slots[n]] else -1):
                    times[n] = found[nearest]
                    used[nearest] = True
        inside = (found > expected[keep].min() - SLOT / 2) & (found < expected[keep].max() + SLOT / 2)
        score = (np.count_nonzero(~np.isnan(times[keep])), -np.count_nonzero(inside & ~used))
        if best is None or score > best[0]:
            best = (score, slots[keep], times[keep], int(np.count_nonzero(inside & ~used)))
    return best[1], best[2], best[3]


def lone_pulses(slots, times, levels):
    """Width error of every lone differential pulse, with its first slot and its sign."""
    pulses = []
    for n in range(slots.size - 1):
        m = slots[n]
        if slots[n + 1] != m + 1:
            continue
        error = times[n + 1] - times[n] - SLOT
        pulses.append((m, 1 if levels[m] else -1, error))
    return pulses


def measure(wave, start=None):
    """Width error of the lone differential pulses, and its difference between I and Q slots."""
    t = wave["time"]
    vdd = timing.high_level(wave["p0"])
    rises = timing.crossings(t, wave["p0"], vdd / 2, +1)
    if rises.size < 2:
        raise MeasureError("p0 does not pulse")
    grid0 = rises[0]
    i_bits, q_bits = streams()
    count = int((t[-1] - grid0) / SLOT) + 2
    levels = slot_levels(i_bits, q_bits, count)
    if start is None:
        start = T_ENABLE + 4 * SLOT

    slots, times, extra = edge_times(t, wave["rfp"] - wave["rfn"], grid0, levels, start)
    missing = int(np.count_nonzero(np.isnan(times)))
    pulses = lone_pulses(slots, times, levels)
    errors = np.array([error for _, _, error in pulses])
    if errors.size < MIN_LONE:
        raise MeasureError(f"only {errors.size} lone pulses in the record, at least {MIN_LONE} wanted")

    # A lost or extra edge is a whole slot of error
    if missing or extra:
        worst = SLOT
    else:
        worst = float(np.max(np.abs(errors)))
    # Compare the lines pulse sign by pulse sign, so that a rise slower than a fall, which both
    # lines share, does not show as an I/Q difference
    on_i = np.array([m % 2 == 0 for m, _, _ in pulses])
    signs = np.array([sign for _, sign, _ in pulses])
    valid = ~np.isnan(errors)
    iq = 0.0
    for sign in (1, -1):
        mine = valid & (signs == sign)
        if not np.any(mine & on_i) or not np.any(mine & ~on_i):
            raise MeasureError("lone pulses of one sign found in only one line's slots")
        difference = float(np.mean(errors[mine & on_i]) - np.mean(errors[mine & ~on_i]))
        if abs(difference) > abs(iq):
            iq = difference
    offsets = times - (grid0 + slots * SLOT)
    return {
        "pulse_error_ps": worst * 1e12,
        "pulse_iq_ps": iq * 1e12,
        "edge_spread_ps": float(np.nanmax(offsets) - np.nanmin(offsets)) * 1e12,
        "lost_edges": float(missing + extra),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benchlib.tile")
    sub = parser.add_subparsers(dest="action", required=True)
    stim = sub.add_parser("stim", help="write the slot bench's streams")
    stim.add_argument("--out", default="build/stim")
    run = sub.add_parser("measure", help="lone pulse width error from slot.wave")
    run.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    if args.action == "stim":
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / "tile.inc").write_text(include_text())
        print(f"benchlib.tile: wrote {out / 'tile.inc'}")
        return 0

    if not args.dir:
        parser.error("no wave folder: give --dir or set SIGNOFF_DIR")
    try:
        figures = measure(read_wave(Path(args.dir) / "slot.wave", ["rfp", "rfn", "p0"]))
    except MeasureError as error:
        print(f"benchlib.tile: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "benchlib.tile")


if __name__ == "__main__":
    sys.exit(main())
