"""Edge timing of the array's ports"""

from dataclasses import dataclass, replace

import numpy as np

from benchlib import timebase, timing
from benchlib.wave import MeasureError

TAPS = 9
RUNS = 3
BEFORE = 2
ORDER = 8
LAGS = range(1, 8)
LEAD = timebase.SLOT
JITTER_SEED = 20261221
CLASS_PRIOR = 2.0
PORT_PRIOR = 2.0
SWING_PRIOR = 10.0
SPREAD_PRIOR = 4.0


@dataclass(frozen=True)
class EdgeTiming:
    """Edge times after the slot's start and their spread about it, keyed [port, rising, phase,
    run - 1, run before - 1], the sensitivities to the clock's timing error, keyed [port, rising,
    phase, lone, boundary], and the timing error's autoregressive sequence. first_phase is the
    phase of the model's first slot."""
    edges: np.ndarray
    spread: np.ndarray
    swing: np.ndarray
    sigma: float
    lag: int
    ar: np.ndarray
    first_phase: int = 0
    seed: int = JITTER_SEED


def ideal(after=LEAD, ports=2 * TAPS, first_phase=0):
    """Every edge at the same time after its slot's start and no timing error."""
    return EdgeTiming(edges=np.full((ports, 2, 4, RUNS, BEFORE), float(after)),
                      spread=np.zeros((ports, 2, 4, RUNS, BEFORE)), swing=np.zeros((ports, 2, 4, 2, 2)),
                      sigma=0.0, lag=1, ar=np.zeros(ORDER), first_phase=first_phase)


def with_lone_error(edge_timing, width, taps=range(1, TAPS + 1)):
    """The same timing with each lone slot's closing edge moved on both ports of the given taps,
    which widens their lone differential pulses by width."""
    edges = edge_timing.edges.copy()
    for tap in taps:
        for port in (tap - 1, TAPS + tap - 1):
            edges[port, :, :, 0, :] += width
    return replace(edge_timing, edges=edges)


def run_lengths(levels, slot):
    """Slots that the level before slot has held, and slots of the level before that; a run that
    reaches the start of the levels counts the slots it shows."""
    levels = np.asarray(levels, dtype=bool)
    ended = 1
    while slot - 1 - ended >= 0 and levels[slot - 1 - ended] == levels[slot - 1]:
        ended += 1
    earlier = 1
    start = slot - 1 - ended
    while start - earlier >= 0 and levels[start - earlier] == levels[start]:
        earlier += 1
    return ended, earlier


def boundary_jitter(t, phases, vdd, first, count):
    """Timing error of slot boundaries first .. first + count - 1, counted from t_start, in s.

    The sources of phase k rise at boundary k and fall at boundary k + 1, four slots apart, and
    each buffered edge is taken at the boundary of its source. The error of a boundary is the mean
    of its rising and its falling edge's time after it, less the mean of the boundaries of the
    same phase, which removes the clock buffer's delay.
    """
    t = np.asarray(t, dtype=float)
    if len(phases) != 4:
        raise MeasureError("the timing error needs the four phases")
    period = 4 * timebase.SLOT
    crossings = np.full((2, count), np.nan)
    for k, v in enumerate(phases):
        for row, direction in ((0, +1), (1, -1)):
            source = timebase.T_START + (k + row) * timebase.SLOT
            times = timing.crossings(t, np.asarray(v, dtype=float), vdd / 2, direction)
            boundary = k + row + 4 * np.floor((times - source) / period).astype(int)
            inside = (boundary >= first) & (boundary < first + count)
            if np.unique(boundary[inside]).size != np.sum(inside):
                raise MeasureError(f"phase p{k} crosses vdd/2 twice for one slot boundary")
            crossings[row, boundary[inside] - first] = (times[inside] - timebase.T_START
                                                        - boundary[inside] * timebase.SLOT)
    if np.any(np.isnan(crossings)):
        missing = int(np.flatnonzero(np.isnan(crossings).any(axis=0))[0]) + first
        raise MeasureError(f"a phase edge is missing at slot boundary {missing}")
    error = crossings.mean(axis=0)
    boundaries = first + np.arange(count)
    for k in range(4):
        own = boundaries % 4 == k
        error[own] -= error[own].mean()
    return error


def fit_ar(x, order=ORDER):
    """Autoregressive coefficients and innovation deviation of a sequence; fails if unstable."""
    x = np.asarray(x, dtype=float) - np.mean(x)
    if x.size < 4 * order:
        raise MeasureError(f"{x.size} samples are too few for an order-{order} timing error")
    lagged = np.column_stack([x[order - k - 1:x.size - k - 1] for k in range(order)])
    ar, *_ = np.linalg.lstsq(lagged, x[order:], rcond=None)
    sigma = float(np.std(x[order:] - lagged @ ar))
    roots = np.roots(np.concatenate([[1.0], -ar]))
    if np.any(np.abs(roots) >= 1):
        raise MeasureError("the clock's timing error fits no stable sequence")
    return ar, sigma


def _design(rows, jitter, lag):
    """Columns: side and direction, classes, port offsets and sensitivities, with their priors."""
    port, rising, phase, ended, earlier, slot = (rows[:, k].astype(int) for k in range(6))
    side = port // TAPS
    lone = (ended == 1).astype(int)
    category = (((side * 2 + rising) * 4 + phase) * RUNS + ended - 1) * BEFORE + earlier - 1
    blocks = [
        (side * 2 + rising, 4, 0.0),
        (category, 2 * 2 * 4 * RUNS * BEFORE, CLASS_PRIOR),
        (port * 2 + rising, 2 * 2 * TAPS, PORT_PRIOR),
    ]
    columns = []
    prior = []
    for index, size, weight in blocks:
        block = np.zeros((rows.shape[0], size))
        block[np.arange(rows.shape[0]), index] = 1.0
        columns.append(block)
        prior += [weight] * size
    group = (rising * 4 + phase) * 2 + lone
    for boundary in (0, 1):
        block = np.zeros((rows.shape[0], 16))
        block[np.arange(rows.shape[0]), group] = jitter[slot - lag + boundary]
        columns.append(block)
        prior += [SWING_PRIOR] * 16
    return np.hstack(columns), np.array(prior)


def _solve(design, prior, after):
    return np.linalg.solve(design.T @ design + np.diag(prior), design.T @ after)


def fit(rows, after, jitter):
    """Edge timing from measured edges.

    rows holds one edge a row: port, rising, phase of its slot, the run that it ends clipped to
    RUNS, the run before that clipped to BEFORE, and its slot, counted from t_start. after is its
    time after the slot's start and jitter the clock's timing error at each slot boundary, both in
    s. Each class of edge is shrunk towards its side and direction, and each port's offset towards
    none, so a class that the burst shows rarely takes the common time.
    """
    rows = np.asarray(rows)
    after = np.asarray(after, dtype=float) * 1e12
    jitter = np.asarray(jitter, dtype=float) * 1e12
    if rows.ndim != 2 or rows.shape[1] != 6 or rows.shape[0] != after.size:
        raise MeasureError("edge rows and times differ in shape")
    if rows.shape[0] < 100:
        raise MeasureError(f"{rows.shape[0]} edges are too few to fit the edge timing")
    if np.min(rows[:, 5]) - max(LAGS) < 0 or np.max(rows[:, 5]) + 1 >= jitter.size:
        raise MeasureError("the timing error does not cover the edges' slots")

    # Take the lag from the slot boundary to the edge that leaves the least residual
    best = None
    for lag in LAGS:
        design, prior = _design(rows, jitter, lag)
        coefficients = _solve(design, prior, after)
        residual = float(np.std(after - design @ coefficients))
        if best is None or residual < best[0]:
            best = (residual, lag, coefficients)
    residual, lag, coefficients = best

    # Take each class's spread about its fit, shrunk towards its side and direction's
    design, prior = _design(rows, jitter, lag)
    left = (after - design @ coefficients) ** 2
    port, rising, phase, ended, earlier = (rows[:, k].astype(int) for k in range(5))
    side = port // TAPS
    category = (((side * 2 + rising) * 4 + phase) * RUNS + ended - 1) * BEFORE + earlier - 1
    pooled = np.array([np.mean(left[side * 2 + rising == g]) if np.any(side * 2 + rising == g) else 0.0
                       for g in range(4)])
    spread = np.zeros((2, 2, 4, RUNS, BEFORE))
    for g in range(spread.size):
        own = category == g
        weight = pooled[g // (4 * RUNS * BEFORE)] * SPREAD_PRIOR
        spread.flat[g] = np.sqrt((np.sum(left[own]) + weight) / (np.sum(own) + SPREAD_PRIOR))

    # Tabulate every class of every port
    grid = np.array([(port, rising, phase, ended, earlier, max(LAGS))
                     for port in range(2 * TAPS) for rising in (0, 1) for phase in range(4)
                     for ended in range(1, RUNS + 1) for earlier in range(1, BEFORE + 1)])
    design, _ = _design(grid, np.zeros(max(LAGS) + 2), lag)
    edges = (design @ coefficients).reshape(2 * TAPS, 2, 4, RUNS, BEFORE) * 1e-12 + LEAD
    sensitivity = coefficients[-32:].reshape(2, 16)
    swing = np.zeros((2 * TAPS, 2, 4, 2, 2))
    for rising in (0, 1):
        for phase in range(4):
            for lone in (0, 1):
                swing[:, rising, phase, lone, :] = sensitivity[:, (rising * 4 + phase) * 2 + lone]
    spread = np.concatenate([np.repeat(spread[side][None], TAPS, axis=0) for side in (0, 1)]) * 1e-12
    return edges, spread, swing, lag, residual * 1e-12


def write(path, capacitance, ports, edge_timing, names):
    """The model's port file: the timing error's line, then one line a port."""
    lines = [f"{edge_timing.sigma:.6e} {edge_timing.lag} {edge_timing.seed} {edge_timing.first_phase} "
             + " ".join(f"{a:.9g}" for a in edge_timing.ar)]
    for j, name in enumerate(names):
        delay, inverted, idle = ports[name]
        values = [f"{capacitance[j]:.6e}", str(int(delay)), str(int(inverted)), str(int(idle))]
        values += [f"{x:.6e}" for x in edge_timing.edges[j].ravel()]
        values += [f"{x:.6e}" for x in edge_timing.spread[j].ravel()]
        values += [f"{x:.6g}" for x in edge_timing.swing[j].ravel()]
        lines.append(" ".join(values))
    path.write_text("\n".join(lines) + "\n")


def read(path, names):
    """Capacitance, ports and edge timing from a model's port file."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    sizes = (2 * 4 * RUNS * BEFORE, 2 * 4 * RUNS * BEFORE, 2 * 4 * 2 * 2)
    if len(lines) != 1 + len(names) or len(lines[0]) != 4 + ORDER:
        raise MeasureError(f"{path}: not a port file of {len(names)} ports")
    try:
        sigma, lag, seed, first_phase = float(lines[0][0]), int(lines[0][1]), int(lines[0][2]), int(lines[0][3])
        ar = np.array([float(x) for x in lines[0][4:]])
        capacitance = np.zeros(len(names))
        ports = {}
        tables = [np.zeros((len(names), size)) for size in sizes]
        for j, (name, fields) in enumerate(zip(names, lines[1:])):
            if len(fields) != 4 + sum(sizes):
                raise ValueError(f"port {name} has {len(fields)} fields")
            capacitance[j] = float(fields[0])
            ports[name] = (int(fields[1]), int(fields[2]), bool(int(fields[3])))
            start = 4
            for table, size in zip(tables, sizes):
                table[j] = [float(x) for x in fields[start:start + size]]
                start += size
    except ValueError as error:
        raise MeasureError(f"{path}: garbled port file ({error})") from None
    shape = (len(names), 2, 4, RUNS, BEFORE)
    timing_read = EdgeTiming(edges=tables[0].reshape(shape), spread=tables[1].reshape(shape),
                             swing=tables[2].reshape(len(names), 2, 4, 2, 2), sigma=sigma, lag=lag, ar=ar,
                             first_phase=first_phase, seed=seed)
    return capacitance, ports, timing_read
