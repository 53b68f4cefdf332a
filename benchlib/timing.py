"""Slot margins and wake-up time"""

import numpy as np

from . import timebase
from .spectrum import uniform
from .wave import MeasureError


def high_level(v):
    """Median of the samples in the upper half of the swing, which ignores overshoot at the edges."""
    v = np.asarray(v, dtype=float)
    middle = (v.min() + v.max()) / 2
    return float(np.median(v[v > middle])) if v.max() > v.min() else float(v.max())


def crossings(t, v, level, direction=0):
    """Interpolated times where v crosses level; direction +1 rising, -1 falling, 0 either."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = v[index], v[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def pulses(t, v, level):
    """(rise, fall) of each high pulse, with -inf or +inf where the record cuts a pulse."""
    rises = crossings(t, v, level, +1)
    falls = crossings(t, v, level, -1)
    if v[0] >= level:
        rises = np.insert(rises, 0, -np.inf)
    if v[-1] >= level:
        falls = np.append(falls, np.inf)
    if rises.size != falls.size or np.any(rises > falls):
        raise MeasureError("phase edges do not pair into pulses")
    return np.column_stack([rises, falls])


def slot_margins(t, data, phase_a, phase_b, vdd=None):
    """Smallest set-up and hold of the data's crossings of vdd/2 around the pulses of two phases, in s.

    Hold runs from the fall of the latest pulse that rose before the crossing, set-up to the rise of
    the earliest pulse that falls after it. Both are negative when the data moves inside a pulse.
    """
    if vdd is None:
        vdd = high_level(phase_a)
    level = vdd / 2
    gates = np.concatenate([pulses(t, phase_a, level), pulses(t, phase_b, level)])
    gates = gates[np.argsort(gates[:, 0])]
    changes = crossings(t, data, level)
    if gates.shape[0] == 0:
        raise MeasureError("the phases never cross vdd/2")
    if changes.size == 0:
        raise MeasureError("the data never crosses vdd/2")

    holds = []
    setups = []
    for change in changes:
        before = gates[gates[:, 0] < change]
        after = gates[gates[:, 1] > change]
        if before.size and np.isfinite(before[-1, 1]):
            holds.append(change - before[-1, 1])
        if after.size and np.isfinite(after[0, 0]):
            setups.append(after[0, 0] - change)
    if not holds or not setups:
        raise MeasureError("no data crossing lies between two phase pulses")
    return min(setups), min(holds)


def fundamental_track(t, v, t0, t1, steps_per_period=16, points_per_period=64):
    """Carrier fundamental's magnitude over a sliding one-period window; returns window ends and magnitudes."""
    periods = int(np.floor((t1 - t0) / timebase.PERIOD + 1e-9))
    if periods < 12:
        raise MeasureError("wake record is shorter than twelve carrier periods")
    samples = uniform(t, v, t0, t0 + periods * timebase.PERIOD, periods * points_per_period)
    step = points_per_period // steps_per_period
    phasor = np.exp(-2j * np.pi * np.arange(points_per_period) / points_per_period)
    starts = np.arange(0, samples.size - points_per_period + 1, step)
    windows = samples[starts[:, None] + np.arange(points_per_period)]
    magnitude = np.abs(windows @ phasor) * (2.0 / points_per_period)
    ends = t0 + (starts + points_per_period) * (timebase.PERIOD / points_per_period)
    return ends, magnitude


def t_wake(t, vload, en, t0, t1, tolerance_db=1.0, final_periods=5, drift_db=0.2):
    """Time from en crossing half its high level to the end of the last window off the final value by more than 1 dB.

    The final value is the mean of the last five periods. The record must also hold the five periods
    before them inside the band, and their mean within 0.2 dB of the final value, so that a slow
    drift is not taken for a settled output.
    """
    ends, magnitude = fundamental_track(t, vload, t0, t1)
    span = final_periods * timebase.PERIOD
    starts = ends - timebase.PERIOD
    last = starts >= ends[-1] - span - 1e-15
    before = (starts >= ends[-1] - 2 * span - 1e-15) & ~last
    final = float(np.mean(magnitude[last]))
    if final <= 0:
        raise MeasureError("no carrier at the end of the wake record")

    # Find the last window outside the band
    with np.errstate(divide="ignore"):
        error_db = 20 * np.log10(magnitude / final)
    outside = np.abs(error_db) > tolerance_db
    drift = 20 * np.log10(np.mean(magnitude[before]) / final)
    if np.any(outside[last | before]) or abs(drift) > drift_db:
        raise MeasureError(f"the fundamental does not settle within {tolerance_db} dB for the last "
                           f"{2 * final_periods} periods of the record (drift {drift:.2f} dB)")
    if not np.any(outside):
        raise MeasureError("the fundamental is within the band in every window, so the record holds no wake-up")
    t_settled = ends[np.flatnonzero(outside)[-1]]

    # Find the rise of en
    t = np.asarray(t, dtype=float)
    en = np.asarray(en, dtype=float)
    record = (t >= t0) & (t <= t1)
    rises = crossings(t, en, high_level(en[record]) / 2, +1)
    rises = rises[(rises >= t0) & (rises <= t1)]
    if rises.size != 1:
        raise MeasureError(f"en must rise exactly once in the wake record, found {rises.size} rises")
    return t_settled - rises[0]


def rail_margin(vdd, *waves):
    """Smallest distance of any sample of the waves to either rail, negative outside the rails."""
    if not waves or any(np.asarray(w).size == 0 for w in waves):
        raise MeasureError("no samples to take a rail margin from")
    low = min(float(np.min(w)) for w in waves)
    high = max(float(np.max(w)) for w in waves)
    return min(low, vdd - high)
