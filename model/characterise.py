"""Real-number model characterisation and run"""

import argparse
import json
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "model"))

from benchlib import dsm, measure, slots, spectrum, stimulus, timebase, timing  # noqa: E402
from benchlib.wave import MeasureError, print_figures, read_wave  # noqa: E402
import edge_timing  # noqa: E402

TAPS = 9
PORTS = [f"rfp{k}" for k in range(1, TAPS + 1)] + [f"rfn{k}" for k in range(1, TAPS + 1)]
PHASES = ["p0", "p1", "p2", "p3"]
AC_FREQUENCIES = (0.3e9, 0.9e9)
STEP_FIRST = (1.0e-9, 6.0e-9)
STEP_APART = 0.5e-9
STEP_STOP = 11.0e-9
NETWORK = {"l_series": 30.3e-9, "c_shunt": 1.53e-12, "l_load": 7.66e-9, "q_inductor": 15.0,
           "r_load": timebase.R_LOAD}
NR_SAMPLES = 1 << 15
NR_SETTLE = 1024
CARRIER_SAMPLES = 256
CARRIER_TAP_ON = 16
CARRIER_PERIODS = 64
POINTS_PER_PERIOD = 32
MATCH_NEEDED = 0.97
RIVAL_WINS = 8
RIVAL_LOSSES = 1
MAX_DELAY = 15

# Whole-circuit run: the full-scale carrier from tap enable, random streams for the decode, and the
# full-scale carrier again for the fundamental. burst.inc raises tap enable 2.2 ns after the
# precharge release, over 50 ps.
TAP_ON = timebase.T_RELEASE + 2.225e-9
RANDOM_SENT = (12.0e-9, 36.0e-9)
DECODE_END = 41.0e-9
RECORD_START = 44.0e-9
RECORD_PERIODS = 8
RANDOM_SEED = 20261220

SOURCES = ["jinfirpa_rnm.sv", "match_network.sv", "tb_rnm.sv"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class CharacteriseError(RuntimeError):
    pass


# Fits

def branch_fit(frequency, admittance, c_array, c_par):
    """Series resistance of the array branch from the admittance at outp, once Cp is known."""
    omega = 2 * np.pi * frequency
    branch = 1.0 / (admittance - 1j * omega * c_par)
    resistance = float(np.real(branch))
    if not np.isfinite(resistance) or resistance <= 0:
        raise MeasureError(f"array branch resistance {resistance} ohm is not positive")
    return resistance


def port_capacitance(frequency, admittance, shares):
    """Each port's capacitance and the top plate's parasitic from the admittance and the charge shares.

    The imaginary part of the admittance at a low frequency is the whole top-plate capacitance, and
    a step on one port moves the floating top plate by that port's share of it.
    """
    shares = np.asarray(shares, dtype=float)
    if np.any(shares < 0) or not 0 < np.sum(shares) < 1:
        raise MeasureError(f"charge shares {np.round(shares, 4)} must be positive and sum to under 1")
    total = float(np.imag(admittance)) / (2 * np.pi * frequency)
    if not np.isfinite(total) or total <= 0:
        raise MeasureError(f"top-plate capacitance {total} F is not positive")
    return shares * total, (1 - np.sum(shares)) * total


def dropped_pulses(levels, expected):
    """Slots where the expected levels hold a lone pulse and the port keeps its neighbours' level."""
    lone = np.zeros(expected.size, dtype=bool)
    lone[1:-1] = (expected[1:-1] != expected[:-2]) & (expected[1:-1] != expected[2:])
    return lone & (levels != expected)


def decode_port(levels, candidates):
    """The candidate that one port carries, from its slot levels.

    candidates maps a key to the expected levels of the same slots. A lone pulse that the port
    drops counts for the candidate, because the slow corners drop some. The best candidate must
    match at least MATCH_NEEDED of the slots, and over the other slots where it and a rival differ
    it must win at least RIVAL_WINS and lose at most RIVAL_LOSSES, so that a rival that the burst
    cannot tell apart stops the decode.
    """
    levels = np.asarray(levels, dtype=bool)
    expected = {key: np.asarray(value, dtype=bool) for key, value in candidates.items()}
    if any(value.shape != levels.shape for value in expected.values()):
        raise MeasureError("candidates and slot levels differ in length")
    dropped = {key: dropped_pulses(levels, value) for key, value in expected.items()}
    scores = {key: int(np.sum((levels == value) | dropped[key])) for key, value in expected.items()}
    best = max(scores, key=scores.get)
    if scores[best] < MATCH_NEEDED * levels.size:
        raise MeasureError(f"no stream delay fits the port: best {best} matches {scores[best]} of "
                           f"{levels.size} slots")

    # Count each rival over the slots where it and the best differ
    for rival, value in expected.items():
        if rival == best:
            continue
        differ = (value != expected[best]) & ~dropped[best]
        wins = int(np.sum(levels[differ] == expected[best][differ]))
        losses = int(np.sum(differ)) - wins
        if wins < RIVAL_WINS or losses > RIVAL_LOSSES:
            raise MeasureError(f"two stream delays fit the port: {best} and {rival}, which differ in "
                               f"{int(np.sum(differ))} slots, of which the best wins {wins}")
    return best, scores[best] / levels.size


def charge_share(t, v, t_step, vdd, settle=0.2e-9):
    """Top-plate step over the bottom-plate step, from the floating outp before and after the edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before = (t > t_step - settle) & (t < t_step)
    after = (t > t_step + settle) & (t < t_step + 2 * settle)
    if not np.any(before) or not np.any(after):
        raise MeasureError("share record does not cover the step")
    return float((np.mean(v[after]) - np.mean(v[before])) / vdd)


def rise_time(t, v, t_on, fraction=1 - np.exp(-1), final_periods=8):
    """Time from t_on until the carrier's amplitude first reaches the fraction of its final value.

    The amplitude is taken over one carrier period centred on each point of a grid an eighth of a
    period apart, and the final value over the last final_periods periods of the record.
    """
    period = timebase.PERIOD
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise MeasureError("envelope needs matching time and value arrays")
    end = t[-1] - period / 2
    if end - t_on < (final_periods + 2) * period or t[0] > t_on - period / 2:
        raise MeasureError("record is too short around tap enable")

    def amplitude(centre):
        return abs(spectrum.amplitudes(t, v, centre - period / 2, centre + period / 2)[1])

    final = np.median([amplitude(end - k * period) for k in range(final_periods)])
    if final <= 0:
        raise MeasureError("no carrier at the end of the record")
    centres = t_on + np.arange(0, (end - t_on) / (period / 8)) * (period / 8)
    levels = np.array([amplitude(c) for c in centres]) / final
    above = np.flatnonzero(levels >= fraction)
    if above.size == 0:
        raise MeasureError("the carrier never reaches the fraction of its final value")
    k = above[0]
    if k == 0:
        return 0.0
    crossing = centres[k - 1] + (fraction - levels[k - 1]) / (levels[k] - levels[k - 1]) * (period / 8)
    return float(crossing - t_on)


# Simulations

def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    print(f"characterise: ngspice {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise CharacteriseError(f"ngspice {name} failed, see {folder / (name + '.log')}")


def pacore_lines(header, netlist, sources):
    """The extracted pacore with one source behind 100 ohm on each port."""
    lines = [f".include {header}", f".include {netlist}", "vdda vdda 0 {vdd}", "vss vss 0 0"]
    for port in PORTS:
        lines += [f"v{port} {port}_s 0 {sources[port]}", f"r{port} {port}_s {port} 100"]
    lines.append(f"xpa {' '.join(PORTS)} vdda vss outp outn pacore")
    return "\n".join(lines) + "\n"


def admittance_run(folder, header, netlist, level, label):
    # One ac run for each frequency, each written as its own line
    lines = []
    for f in AC_FREQUENCIES:
        lines.append(f"ac lin 1 {f:.6g} {f:.6g}\n"
                     f"let yr = real(-i(vp))\nlet yi = imag(-i(vp))\n"
                     f"echo \"{f:.6g} $&yr $&yi\" >> adm_{label}.txt\ndestroy all\n")
    text = (f"pacore admittance at outp, ports at {label}\n"
            + pacore_lines(header, netlist, {port: level for port in PORTS})
            + "vp outp 0 dc {vdd/2} ac 1\nvn outn 0 {vdd/2}\n"
            ".control\nset num_threads=1\n"
            f"echo \"frequency yr yi\" > adm_{label}.txt\n" + "".join(lines) + "quit\n.endc\n.end\n")
    ngspice(folder, f"adm_{label}", text)
    return read_admittance(folder / f"adm_{label}.txt")


def read_admittance(path):
    if not path.is_file():
        raise MeasureError(f"{path}: admittance table not found")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != ["frequency", "yr", "yi"]:
        raise MeasureError(f"{path}: admittance table has no header")
    try:
        table = {float(f): complex(float(yr), float(yi)) for f, yr, yi in rows[1:]}
    except ValueError:
        raise MeasureError(f"{path}: garbled admittance row") from None
    missing = [f for f in AC_FREQUENCIES if not any(abs(f - g) < 1 for g in table)]
    if missing:
        raise MeasureError(f"{path}: no admittance at {missing}")
    return {f: table[min(table, key=lambda g: abs(g - f))] for f in AC_FREQUENCIES}


def step_times():
    """Each port's step: the p side's one after another, then the n side's."""
    return {port: STEP_FIRST[j // TAPS] + (j % TAPS) * STEP_APART for j, port in enumerate(PORTS)}


def share_run(folder, header, netlist):
    sources = {port: f"pwl(0 0 {t - 20e-12:.5g} 0 {t + 20e-12:.5g} {{vdd}})" for port, t in step_times().items()}
    text = ("pacore charge shares, one port after another with both outputs floating\n"
            + pacore_lines(header, netlist, sources)
            + "rp outp mid 1e12\nrn outn mid 1e12\nvmid mid 0 {vdd/2}\n"
            f".ic v(outp)={{vdd/2}} v(outn)={{vdd/2}}\n.tran 5p {STEP_STOP:.4g}\n"
            ".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n"
            "let top_p = v(outp)\nlet top_n = v(outn)\nwrdata share.wave top_p top_n\nquit\n.endc\n.end\n")
    ngspice(folder, "share", text)
    return read_wave(folder / "share.wave", ["top_p", "top_n"])


def port_nets(path):
    """Nets on pacore's ports in the top level, in the order of PORTS."""
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "xpa":
            if len(fields) < 2 + len(PORTS) or fields[-1] != "pacore":
                raise CharacteriseError(f"{path}: pacore's instance has {len(fields) - 2} nets")
            return fields[1:1 + len(PORTS)]
    raise CharacteriseError(f"{path}: no pacore instance xpa")


def output_wires(path):
    """Wire capacitance that the top level puts on each output, which pacore's extraction lacks."""
    text = Path(path).read_text().replace("\n+", " ")
    found = {"outp": 0.0, "outn": 0.0}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 5 or not fields[0].lower().startswith("x") or fields[3].lower() != "cparasitic":
            continue
        if fields[1] not in found or fields[2] != "vss":
            continue
        match = re.fullmatch(r"c=([0-9.]+)f", fields[4])
        if not match:
            raise CharacteriseError(f"{path}: cannot read the wire on {fields[1]}: {fields[4]}")
        found[fields[1]] += float(match.group(1)) * 1e-15
    if abs(found["outp"] - found["outn"]) > 0.01 * max(found.values()):
        raise CharacteriseError(f"{path}: the outputs carry unequal wires, {found['outp'] * 1e15:.1f} and "
                                f"{found['outn'] * 1e15:.1f} fF, which the half-circuit model cannot hold")
    return found["outp"]


def decode_streams():
    """Random streams for the samples sent in the decode window, full scale before and after."""
    count = int(np.ceil((RECORD_START + RECORD_PERIODS * timebase.PERIOD) / timebase.T_SAMPLE)) + 4
    m = np.arange(count)
    rng = np.random.default_rng(RANDOM_SEED)
    random = (timebase.i_send(m) >= RANDOM_SENT[0]) & (timebase.i_send(m) < RANDOM_SENT[1])
    i_bits = np.where(random, rng.choice([-1, 1], count), 1)
    q_bits = np.where(random, rng.choice([-1, 1], count), 1)
    return {"i": i_bits, "q": q_bits, "t_i": timebase.i_send(m), "t_q": timebase.q_send(m),
            "t_start": timebase.T_START, "random": random}


def decode_run(folder, header, netlist, streams):
    t_stop = RECORD_START + RECORD_PERIODS * timebase.PERIOD
    t_end = t_stop + timebase.PERIOD
    sources = {f"ph{k}_s": stimulus.phase_points(k, t_end) for k in range(4)}
    sources["clk450_s"] = stimulus.clk450_points(t_end)
    m = np.arange(streams["i"].size)
    sources["din_i_s"] = stimulus.stream_points(streams["i"], timebase.i_change(m), t_end)
    sources["din_q_s"] = stimulus.stream_points(streams["q"], timebase.q_change(m), t_end)
    (folder / "decode.inc").write_text(stimulus.include_text("decode", sources))

    nets = port_nets(ROOT / "cells/jinfirpa.sp")
    names = [*PORTS, *PHASES]
    probes = "\n".join(f"let {name} = v(xdut.{net})" for name, net in zip(names, [*nets, *PHASES]))
    text = (f"jinfirpa tap decode and full-scale carrier\n.include {header}\n.include {netlist}\n"
            f".param t_release={timebase.T_RELEASE:.6e}\n"
            f".include decode.inc\n.include {ROOT}/cells/tapslice.sp\n.include {ROOT}/cells/jinfirpa.sp\n"
            f".include {ROOT}/benches/harness.inc\n.include {ROOT}/benches/burst.inc\n"
            f".save v(lp) v(ln) {' '.join(f'v(xdut.{net})' for net in [*nets, *PHASES])}\n"
            f".tran 10p {t_stop:.6e} 0 20p\n"
            ".control\nset num_threads=1\nrun\nlet vload = v(lp) - v(ln)\n" + probes + "\n"
            "set wr_singlescale\nset wr_vecnames\n"
            f"wrdata decode.wave vload {' '.join(names)}\nquit\n.endc\n.end\n")
    ngspice(folder, "decode", text)
    return read_wave(folder / "decode.wave", ["vload", *names])


def slot_levels(t, v, vdd, first, count, offset):
    """Each slot's level, taken offset into the slot."""
    times = timebase.T_START + (first + np.arange(count)) * timebase.SLOT + offset
    return np.interp(times, t, v) > vdd / 2


def stream_slots(streams, delay):
    """Sign of each slot, counted from t_start, of the streams through one tap delayed by whole
    samples (two slots each)."""
    taps = np.zeros(delay + 1)
    taps[delay] = 1
    return np.sign(slots.slot_values(streams["i"], streams["q"], streams["t_i"], streams["t_q"], taps,
                                     float(streams["t_start"])))


def random_window(streams, delays=range(MAX_DELAY + 1)):
    """First slot and count of the slots in which every candidate delay carries a random sample."""
    flag = np.asarray(streams["random"], dtype=float)
    marked = {**streams, "i": flag, "q": flag}
    covered = [stream_slots(marked, delay) != 0 for delay in delays]
    size = min(c.size for c in covered)
    every = np.flatnonzero(np.logical_and.reduce([c[:size] for c in covered]))
    if every.size == 0 or np.any(np.diff(every) != 1):
        raise MeasureError("the random burst gives no single run of slots that every delay sees")
    return int(every[0]), int(every.size)


def candidate_levels(streams, key, first, count):
    """Expected levels of slots first .. first + count - 1 of the port that a candidate describes.

    A candidate is keyed (delay, inverted), one stream delayed by whole samples, straight or
    inverted. Other kinds of port, such as a parked one or the AND of two delayed streams, come
    in as further keys here and as further candidates in stream_candidates.
    """
    delay, inverted = key
    values = stream_slots(streams, delay)[first:first + count]
    if values.size != count or np.any(values == 0):
        raise MeasureError(f"the streams do not cover slots {first} to {first + count - 1} at delay {delay}")
    return values < 0 if inverted else values > 0


def stream_candidates(streams, first, count, delays=range(MAX_DELAY + 1)):
    """Expected levels of each delayed stream, straight and inverted, keyed (delay, inverted)."""
    return {(delay, inverted): candidate_levels(streams, (delay, inverted), first, count)
            for delay in delays for inverted in (0, 1)}


def port_edges(t, v, vdd, expected, first, offset):
    """Rising and falling crossings of vdd/2 at each change of the expected slot levels.

    Slot first + k is read offset into it, so the change into it must cross once between the
    readings of the slot before and its own, and a slot that keeps its level must not cross at all.
    A lone pulse may also cross twice in one of its two windows, when it is late or narrow, or not
    at all, when the port drops it. A dropped pulse gets both edges at its extreme, a pulse of no
    width.
    Returns the slot of each change, whether it rises, and its time after the slot's start.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    expected = np.asarray(expected, dtype=bool)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("port record needs matching, finite time and value arrays")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("port record's time is not increasing")
    starts = timebase.T_START + (first + np.arange(expected.size)) * timebase.SLOT
    if t[0] > starts[0] + offset or t[-1] < starts[-1] + offset:
        raise MeasureError("port record does not cover the decode slots")
    rises = timing.crossings(t, v, vdd / 2, +1)
    falls = timing.crossings(t, v, vdd / 2, -1)
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times)
    times, rising = times[order], rising[order]

    def window(k):
        inside = np.flatnonzero((times > starts[k - 1] + offset) & (times <= starts[k] + offset))
        return times[inside], rising[inside]

    found = []
    k = 1
    while k < expected.size - 1:
        crossed, direction = window(k)
        if expected[k] == expected[k - 1]:
            if crossed.size:
                raise MeasureError(f"the port crosses vdd/2 in slot {first + k}, which keeps its level")
            k += 1
            continue
        if crossed.size == 1 and direction[0] == expected[k]:
            found.append((first + k, bool(expected[k]), crossed[0] - starts[k]))
            k += 1
            continue

        # Take a narrow or dropped lone pulse with the change out of it
        lone = expected[k + 1] == expected[k - 1]
        late, late_direction = window(k + 1)
        both = np.concatenate([crossed, late])
        both_direction = np.concatenate([direction, late_direction])
        if lone and both.size == 2 and both_direction[0] == expected[k] and both_direction[1] != expected[k]:
            pair = both
        elif lone and both.size == 0:
            span = (t > starts[k - 1] + offset) & (t <= starts[k + 1] + offset)
            extreme = np.argmax(v[span]) if expected[k] else np.argmin(v[span])
            pair = (t[span][extreme], t[span][extreme])
        elif crossed.size == 0:
            raise MeasureError(f"the port has no edge into slot {first + k}")
        else:
            raise MeasureError(f"the port crosses vdd/2 {crossed.size} times into slot {first + k}, "
                               f"or the wrong way")
        found.append((first + k, bool(expected[k]), pair[0] - starts[k]))
        found.append((first + k + 1, not expected[k], pair[1] - starts[k + 1]))
        k += 2
    if not found:
        raise MeasureError("the port has no edge in the decode slots")
    slot, rises, after = zip(*found)
    return np.array(slot), np.array(rises), np.array(after)


def decode(wave, streams, vdd):
    """Delay, inversion and sleep level of every port, its edges, and the tap enable's latency."""
    first, count = random_window(streams)
    candidates = stream_candidates(streams, first, count)

    # Take every port at the middle of the offsets into the slot where the ports match best
    scored = []
    for offset in np.arange(0.05, 1.0, 0.05) * timebase.SLOT:
        try:
            found = {port: decode_port(slot_levels(wave["time"], wave[port], vdd, first, count, offset),
                                       candidates) for port in PORTS}
        except MeasureError:
            continue
        scored.append((sum(match for _, match in found.values()), offset, found))
    if not scored:
        raise MeasureError("no slot offset decodes every port")
    top = max(score for score, _, _ in scored)
    best = [(offset, found) for score, offset, found in scored if score >= top - 1e-9]
    offset, found = best[len(best) // 2]

    # Read each port's edges against the slot grid
    edges = {}
    for port in PORTS:
        levels = candidate_levels(streams, found[port][0], first, count + 1)
        try:
            edges[port] = port_edges(wave["time"], wave[port], vdd, levels, first, offset)
        except MeasureError as error:
            raise MeasureError(f"{port}: {error}") from None

    # Sleep levels before tap enable, and the first port to leave its sleep level
    t = wave["time"]
    asleep = (t > TAP_ON - 1.0e-9) & (t < TAP_ON)
    idle = {port: bool(np.mean(wave[port][asleep]) > vdd / 2) for port in PORTS}
    leave = []
    for port in PORTS:
        moved = np.flatnonzero((t > TAP_ON) & ((wave[port] > vdd / 2) != idle[port]))
        if moved.size:
            leave.append(t[moved[0]])
    if not leave:
        raise MeasureError("no port leaves its sleep level after tap enable")

    # Count delays from the earliest port, because the slots are read a fixed time after the phases
    earliest = min(found[port][0][0] for port in PORTS)
    ports = {port: (found[port][0][0] - earliest, found[port][0][1], idle[port]) for port in PORTS}
    return ports, min(leave) - TAP_ON, edges, earliest


def edge_rows(edges, ports, streams, earliest):
    """One row an edge for the edge timing's fit, and its time after its slot's start."""
    rows = []
    after = []
    for j, port in enumerate(PORTS):
        delay, inverted, _ = ports[port]
        first = int(np.min(edges[port][0])) - 2 * (edge_timing.RUNS + edge_timing.BEFORE)
        levels = candidate_levels(streams, (delay + earliest, inverted), first,
                                  int(np.max(edges[port][0])) + 1 - first)
        for slot, rising, time in zip(*edges[port]):
            ended, earlier = edge_timing.run_lengths(levels, slot - first)
            rows.append((j, int(rising), slot % 4, min(ended, edge_timing.RUNS),
                         min(earlier, edge_timing.BEFORE), slot))
            after.append(time)
    return np.array(rows), np.array(after)


def measure_timing(wave, streams, vdd, edges, ports, earliest):
    """Edge timing of the ports, with the clock's timing error, from the decode run."""
    rows, after = edge_rows(edges, ports, streams, earliest)
    first = int(np.min(rows[:, 5])) - max(edge_timing.LAGS) - 1
    count = int(np.max(rows[:, 5])) + 2 - first
    error = edge_timing.boundary_jitter(wave["time"], [wave[phase] for phase in PHASES], vdd, first, count)
    jitter = np.zeros(first + count)
    jitter[first:] = error
    table, spread, swing, lag, residual = edge_timing.fit(rows, after, jitter)
    ar, sigma = edge_timing.fit_ar(error)
    timing_fit = edge_timing.EdgeTiming(edges=table, spread=spread, swing=swing, sigma=sigma, lag=lag,
                                        ar=ar, first_phase=(2 * earliest + 2) % 4)
    pair = (np.diff(rows[:, 0]) == 0) & (np.diff(rows[:, 5]) == 1)
    dropped = int(np.sum(pair & np.isclose(np.diff(after), -timebase.SLOT, rtol=0, atol=1e-15)))
    return timing_fit, {"edges": after.size, "residual": residual, "error": float(np.std(error)),
                        "dropped": dropped}


def write_streams(path, i_bits, q_bits):
    path.write_text("".join(f"{int(i > 0)} {int(q > 0)}\n" for i, q in zip(i_bits, q_bits)))


def model_run(folder, build, name, parameters, samples, tap_on, streams, ports_fir, ports_one, every=4):
    out = folder / f"{name}.out"
    args = [f"+{key}={value:.9g}" for key, value in parameters.items()]
    args += [f"+samples={samples}", f"+tap_on={tap_on}", f"+streams={streams}", f"+out={out}",
             f"+ports_fir={ports_fir}", f"+ports_one={ports_one}", f"+every={every}"]
    print(f"characterise: model {name}, {samples} samples", flush=True)
    result = subprocess.run([*build, *args], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "tb_rnm: done" not in result.stdout:
        raise CharacteriseError(f"model run {name} failed, see {folder / (name + '.log')}")
    return read_model(out)


def read_model(path):
    if not path.is_file():
        raise MeasureError(f"{path}: model output not found")
    with path.open() as handle:
        header = handle.readline().split()
        if header != ["time", "vload_fir", "vload_one"]:
            raise MeasureError(f"{path}: model output has no header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError:
            raise MeasureError(f"{path}: garbled model output") from None
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: model output is short or not finite")
    return data


def build_model(folder, simulator="verilator"):
    """Command that runs the model's bench, built in Verilator (for the long runs) or Icarus."""
    sources = [str(ROOT / "model" / name) for name in SOURCES]
    if simulator == "verilator":
        objects = folder / "tb_rnm_obj"
        command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "tb_rnm",
                   "-Mdir", str(objects), *sources]
        run = [str(objects / "Vtb_rnm")]
    else:
        build = folder / "tb_rnm.vvp"
        command = ["iverilog", "-g2012", "-o", str(build), *sources]
        run = ["vvp", "-n", str(build)]
    print(f"characterise: building the model in {simulator}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"build_{simulator}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not Path(run[-1]).is_file():
        raise CharacteriseError(f"{simulator} failed, see {folder / f'build_{simulator}.log'}")
    return run


# Figures

def band_noise_reduction(t, v_taps, v_one, t0, t1):
    """Band noise of one tap over that of the taps, each over its own tone, in dB."""
    taps = spectrum.noise_to_tone(t, v_taps, t0, t1, points_per_period=POINTS_PER_PERIOD)
    one = spectrum.noise_to_tone(t, v_one, t0, t1, points_per_period=POINTS_PER_PERIOD)
    return 10 * np.log10(one / taps)


def one_tap(ports, total):
    """The first port of each side as one tap of the side's whole capacitance, with ideal edges."""
    capacitance = np.zeros(len(PORTS))
    capacitance[0] = total[0]
    capacitance[TAPS] = total[1]
    single = {port: (0, ports[port][1], ports[port][2]) for port in PORTS}
    return capacitance, single


def tone_network(config=ROOT / "signoff/jinfirpa.toml"):
    """The matching network that the tone bench's measure refers its noise through."""
    try:
        benches = tomllib.loads(Path(config).read_text())["bench"]
        post = next(bench["post"] for bench in benches if bench.get("name") == "tone")
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{config}: no tone bench with a measure ({error})") from None

    # Read the post line with the measure's own parser, so that no option is left at its default
    words = shlex.split(post)
    command = ["python3", "-m", "benchlib.measure"]
    if words[:len(command)] != command:
        raise CharacteriseError(f"{config}: the tone bench's post is not {' '.join(command)}: {post!r}")
    try:
        args = measure.argument_parser().parse_args(words[len(command):])
    except SystemExit:
        raise CharacteriseError(f"{config}: the tone bench's network does not read: {post!r}") from None
    return measure.network_of(args)


def model_shift(earliest):
    """Time from the model's output to the whole circuit's, from the slots and the edges' lead."""
    return timebase.T_START + (2 * earliest + 2) * timebase.SLOT - edge_timing.LEAD


def model_tap_on(earliest, latency):
    """Model sample at which the first port leaves sleep as the whole circuit's does."""
    return int(round((TAP_ON + latency - model_shift(earliest) - edge_timing.LEAD) / timebase.T_SAMPLE))


def align(t_model, v_model, t, v, t0, t1, shift, span=2 * timebase.SLOT):
    """Shift that lays the model's output on the transistors' over t0 .. t1, and the error left.

    The shift starts from the slots' own and moves by up to span, on the model's steps, to the
    least error after the best gain; the error is its power over the transistors', in dB.
    """
    grid = np.arange(t0, t1, timebase.SLOT / 32)
    reference = np.interp(grid, t, v)
    best = None
    for move in np.arange(-span, span, timebase.SLOT / 32):
        trial = np.interp(grid - shift - move, t_model, v_model)
        gain = np.dot(trial, reference) / np.dot(trial, trial)
        error = float(np.sum((gain * trial - reference) ** 2))
        if best is None or error < best[0]:
            best = (error, move)
    error, move = best
    if abs(move) >= span - timebase.SLOT / 32:
        raise MeasureError(f"the model's output finds no match within {span * 1e12:.0f} ps of its slots")
    return shift + move, 10 * np.log10(error / float(np.sum(reference ** 2)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/characterise.py")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist", "vdd"):
        if getattr(args, name) in (None, ""):
            parser.error(f"--{name} is needed (or its SIGNOFF_ variable)")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(args.vdd)

    try:
        # Characterise the extracted pacore
        spiceinit(folder)
        low = admittance_run(folder, args.header, args.netlist, 0, "low")
        high = admittance_run(folder, args.header, args.netlist, "{vdd}", "high")
        share = share_run(folder, args.header, args.netlist)
        shares = [charge_share(share["time"], share["top_p" if j < TAPS else "top_n"], t, vdd)
                  for j, t in enumerate(step_times().values())]
        f_low, f_carrier = AC_FREQUENCIES
        y_low = 0.5 * (low[f_low] + high[f_low])
        c_p, c_par = port_capacitance(f_low, y_low, shares[:TAPS])
        c_n, _ = port_capacitance(f_low, y_low, shares[TAPS:])
        capacitance = np.concatenate([c_p, c_n])
        c_array = float(np.sum(c_p))
        r_branch = 0.5 * (branch_fit(f_carrier, low[f_carrier], c_array, c_par)
                          + branch_fit(f_carrier, high[f_carrier], c_array, c_par))
        c_wire = output_wires(ROOT / "cells" / "jinfirpa.sp")
        c_par += c_wire
        print("characterise: port capacitance (fF) "
              + " ".join(f"{c * 1e15:.1f}" for c in capacitance)
              + f", top plate {c_par * 1e15:.1f} fF with {c_wire * 1e15:.1f} fF of the top level's"
              f" output wires, branch {r_branch:.3f} ohm", flush=True)

        # Decode the taps and their edges and take the full-scale carrier on the whole circuit
        streams = decode_streams()
        wave = decode_run(folder, args.header, args.netlist, streams)
        ports, latency, edges, earliest = decode(wave, streams, vdd)
        print("characterise: port delay, inverted, sleep level "
              + " ".join(f"{port}={d}/{i}/{int(s)}" for port, (d, i, s) in ports.items())
              + f", tap enable latency {latency * 1e12:.0f} ps", flush=True)
        fitted, report = measure_timing(wave, streams, vdd, edges, ports, earliest)
        print(f"characterise: {report['edges']} edges, {report['dropped']} lone pulses dropped, "
              f"edge times within {report['residual'] * 1e12:.1f} ps rms of their classes, clock timing "
              f"error {report['error'] * 1e12:.2f} ps rms, {fitted.lag} slots before the edge", flush=True)
        r1 = RECORD_START + RECORD_PERIODS * timebase.PERIOD
        pout_transistors = spectrum.pout_dbm(wave["time"], wave["vload"], RECORD_START, r1)
        rise_transistors = rise_time(wave["time"], wave["vload"], TAP_ON, final_periods=RECORD_PERIODS)

        # Build the model and load its ports
        build = build_model(folder)
        edge_timing.write(folder / "ports_fir.txt", capacitance, ports, fitted, PORTS)
        single_c, single = one_tap(ports, (c_array, float(np.sum(c_n))))
        edge_timing.write(folder / "ports_one.txt", single_c, single,
                          edge_timing.ideal(first_phase=fitted.first_phase), PORTS)
        parameters = {"vdd": vdd, "r_branch": r_branch, "c_par": c_par, **NETWORK}
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        port_files = (folder / "ports_fir.txt", folder / "ports_one.txt")

        # Full-scale carrier on the model
        write_streams(folder / "carrier.txt", np.ones(CARRIER_SAMPLES), np.ones(CARRIER_SAMPLES))
        data = model_run(folder, build, "model_carrier", parameters, CARRIER_SAMPLES, CARRIER_TAP_ON,
                         folder / "carrier.txt", *port_files)
        m1 = CARRIER_SAMPLES * timebase.T_SAMPLE - timebase.PERIOD
        pout_model = spectrum.pout_dbm(data[:, 0], data[:, 1], m1 - CARRIER_PERIODS * timebase.PERIOD, m1)
        rise_model = latency + rise_time(data[:, 0], data[:, 1],
                                         CARRIER_TAP_ON * timebase.T_SAMPLE + edge_timing.LEAD)

        # Lay the model's output on the transistors' over the decode burst
        tap_on = model_tap_on(earliest, latency)
        write_streams(folder / "decode.txt", streams["i"], streams["q"])
        data = model_run(folder, build, "model_decode", parameters, streams["i"].size, tap_on,
                         folder / "decode.txt", *port_files, every=1)
        first, count = random_window(streams)
        shift, wave_error = align(data[:, 0], data[:, 1], wave["time"], wave["vload"],
                                  timebase.T_START + first * timebase.SLOT,
                                  timebase.T_START + (first + count) * timebase.SLOT, model_shift(earliest))
        print(f"characterise: the model runs {shift * 1e12:.0f} ps ahead of the transistors, with "
              f"{wave_error:.1f} dB of error over the decode burst", flush=True)

        # Tone bench's streams and record on the model
        t0, t1 = measure.load_times(ROOT / "build/stim", "tone")
        tone = measure.load_streams(ROOT / "build/stim")
        write_streams(folder / "tone_bench.txt", tone["i"], tone["q"])
        data = model_run(folder, build, "model_tone_bench", parameters, tone["i"].size, tap_on,
                         folder / "tone_bench.txt", *port_files, every=1)
        nr_tone = spectrum.nr_db(data[:, 0] + shift, data[:, 1], t0, t1, tone, tone_network())

        # Long modulator spectrum on the model
        i_bits, q_bits = dsm.tone_streams(NR_SETTLE + NR_SAMPLES)
        write_streams(folder / "tone.txt", i_bits, q_bits)
        data = model_run(folder, build, "model_tone", parameters, NR_SETTLE + NR_SAMPLES, 0,
                         folder / "tone.txt", *port_files)
        r0 = NR_SETTLE * timebase.T_SAMPLE
        r1 = (NR_SETTLE + NR_SAMPLES) * timebase.T_SAMPLE
        nr = band_noise_reduction(data[:, 0], data[:, 1], data[:, 2], r0, r1)
    except (MeasureError, CharacteriseError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    figures = {
        "r_branch_ohm": r_branch,
        "c_array_ff": c_array * 1e15,
        "c_par_ff": c_par * 1e15,
        "tap_latency_ns": latency * 1e9,
        "pout_transistors_dbm": pout_transistors,
        "pout_model_dbm": pout_model,
        "rise_transistors_ns": rise_transistors * 1e9,
        "rise_model_ns": rise_model * 1e9,
        "nr_db": nr,
        "nr_tone_db": nr_tone,
        "dfund_db": pout_model - pout_transistors,
    }
    return print_figures(figures, "characterise")


if __name__ == "__main__":
    sys.exit(main())
