"""Real-number model's edges: decode, edge times, clock timing error and their fit"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benchlib import timebase
from benchlib.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("characterise", ROOT / "model/characterise.py")
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)
edge_timing = characterise.edge_timing
sweep_spec = importlib.util.spec_from_file_location("edge_sweep", ROOT / "model/edge_sweep.py")
edge_sweep = importlib.util.module_from_spec(sweep_spec)
sweep_spec.loader.exec_module(edge_sweep)

SLOT = timebase.SLOT
VDD = 1.2
RAMP = 30e-12


def port_wave(levels, after, t_stop=None, idle=None, leave=0.0):
    """A port's waveform: slot n of levels, from t_start, changes after[n] past its start with a
    linear ramp; before leave it holds idle."""
    levels = np.asarray(levels, dtype=bool)
    if idle is not None:
        starts = timebase.T_START + np.arange(levels.size) * SLOT
        levels = np.where(starts + after < leave, idle, levels)
    times = [0.0]
    values = [float(levels[0])]
    for n in range(1, levels.size):
        if levels[n] != levels[n - 1]:
            at = timebase.T_START + n * SLOT + (after[n] if np.ndim(after) else after)
            times += [at - RAMP / 2, at + RAMP / 2]
            values += [float(levels[n - 1]), float(levels[n])]
    t_stop = t_stop or timebase.T_START + (levels.size + 1) * SLOT
    times.append(t_stop)
    values.append(values[-1])
    t = np.arange(0.0, t_stop, 2e-12)
    return t, VDD * np.interp(t, times, values)


def pattern(seed=1, slots=60):
    return np.random.default_rng(seed).random(slots) > 0.5


# Edge times

@pytest.mark.parametrize("after", [60e-12, 150e-12])
def test_port_edges_recovers_known_edges(after):
    levels = pattern()
    t, v = port_wave(levels, after)
    slot, rising, found = characterise.port_edges(t, v, VDD, levels[10:50], 10, 0.8 * SLOT)
    changes = 10 + np.flatnonzero(levels[11:49] != levels[10:48]) + 1
    assert np.array_equal(slot, changes)
    assert np.array_equal(rising, levels[changes])
    assert found == pytest.approx(np.full(changes.size, after), abs=0.1e-12)


def test_port_edges_gives_a_late_narrow_lone_pulse_its_own_edges():
    levels = np.array([0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0], dtype=bool)
    after = np.full(levels.size, 100e-12)
    after[6] = 210e-12
    after[7] = 40e-12
    t, v = port_wave(levels, after)
    slot, rising, found = characterise.port_edges(t, v, VDD, levels[1:13], 1, 0.5 * SLOT)
    k = list(slot).index(6)
    assert rising[k] and not rising[k + 1]
    assert found[k] == pytest.approx(210e-12, abs=0.2e-12)
    assert found[k + 1] == pytest.approx(40e-12, abs=0.2e-12)


def test_port_edges_gives_a_dropped_lone_pulse_no_width():
    levels = np.array([1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1], dtype=bool)
    t, v = port_wave(levels, 100e-12)
    kept = levels.copy()
    kept[6] = True
    t, v = port_wave(kept, 100e-12)
    dip = (t > timebase.T_START + 6.3 * SLOT) & (t < timebase.T_START + 6.6 * SLOT)
    v[dip] = 0.8 * VDD
    slot, rising, found = characterise.port_edges(t, v, VDD, levels[1:13], 1, 0.5 * SLOT)
    k = list(slot).index(6)
    start = timebase.T_START + 6 * SLOT + found[k]
    end = timebase.T_START + 7 * SLOT + found[k + 1]
    assert not rising[k] and rising[k + 1]
    assert start == pytest.approx(end, abs=1e-15)
    assert timebase.T_START + 6.3 * SLOT < start < timebase.T_START + 6.6 * SLOT


def test_port_edges_fails_on_a_missing_edge():
    levels = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0], dtype=bool)
    kept = levels.copy()
    kept[5:8] = True
    t, v = port_wave(kept, 100e-12)
    with pytest.raises(MeasureError, match="no edge into slot 5"):
        characterise.port_edges(t, v, VDD, levels, 0, 0.6 * SLOT)


def test_port_edges_fails_on_an_edge_outside_its_slot():
    levels = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0], dtype=bool)
    after = np.full(levels.size, 100e-12)
    after[5] = 100e-12 + SLOT
    t, v = port_wave(levels, after)
    with pytest.raises(MeasureError, match="slot [56]"):
        characterise.port_edges(t, v, VDD, levels, 0, 0.6 * SLOT)


def test_port_edges_fails_on_an_extra_crossing():
    levels = np.array([0, 0, 1, 1, 1, 1, 0, 0, 1, 1, 0, 0], dtype=bool)
    t, v = port_wave(levels, 100e-12)
    glitch = (t > timebase.T_START + 4.2 * SLOT) & (t < timebase.T_START + 4.4 * SLOT)
    v[glitch] = 0.1 * VDD
    with pytest.raises(MeasureError, match="keeps its level"):
        characterise.port_edges(t, v, VDD, levels, 0, 0.6 * SLOT)


def test_port_edges_fails_on_time_that_is_not_increasing():
    levels = pattern()
    t, v = port_wave(levels, 100e-12)
    t[500], t[501] = t[501], t[500]
    with pytest.raises(MeasureError, match="not increasing"):
        characterise.port_edges(t, v, VDD, levels[10:50], 10, 0.8 * SLOT)


def test_port_edges_fails_on_a_record_that_misses_the_slots():
    levels = pattern()
    t, v = port_wave(levels[:30], 100e-12)
    with pytest.raises(MeasureError, match="does not cover"):
        characterise.port_edges(t, v, VDD, levels[10:50], 10, 0.8 * SLOT)


# Decode on its own streams

def test_decode_finds_known_delays_inversions_and_edges():
    streams = characterise.decode_streams()
    earliest = 2
    delays = [earliest + k for k in range(9)] * 2
    inverted = [0] * 9 + [1] * 9
    sleep = [0, 0, 1, 1, 1, 0, 0, 0, 0]
    idle = [bool(s) for s in sleep] + [not s for s in sleep]
    latency = 300e-12
    leave = characterise.TAP_ON + latency
    wave = {}
    for j, port in enumerate(characterise.PORTS):
        values = characterise.stream_slots(streams, delays[j])
        levels = values < 0 if inverted[j] else values > 0
        after = 120e-12 + 3e-12 * j + np.zeros(levels.size)
        wave["time"], wave[port] = port_wave(levels, after, t_stop=characterise.DECODE_END + SLOT,
                                             idle=idle[j], leave=leave)
    ports, found_latency, edges, found_earliest = characterise.decode(wave, streams, VDD)
    assert found_earliest == earliest
    for j, port in enumerate(characterise.PORTS):
        assert ports[port] == (delays[j] - earliest, inverted[j], idle[j])
        assert edges[port][2] == pytest.approx(120e-12 + 3e-12 * j, abs=0.2e-12)
    assert found_latency == pytest.approx(latency, abs=SLOT)


def test_random_window_leaves_only_slots_that_every_delay_sees_random():
    streams = characterise.decode_streams()
    first, count = characterise.random_window(streams)
    random_slots = np.round((timebase.i_send(np.flatnonzero(streams["random"])) - timebase.T_START) / SLOT)
    assert first == random_slots.min() + 2 * characterise.MAX_DELAY
    assert first + count - 1 == random_slots.max() + 1
    assert count >= 50


# Clock timing error

def phase_waves(error, first, count, delay=400e-12):
    """Four phases whose edges at boundaries first .. first + count - 1 move by error."""
    t_stop = timebase.T_START + (first + count + 8) * SLOT
    t = np.arange(0.0, t_stop, 2e-12)
    waves = []
    for k in range(4):
        times, values = [0.0], [0.0]
        for n in range(first - 8, first + count + 4):
            if n % 4 == k:
                move = error[n - first] if first <= n < first + count else 0.0
                at = timebase.T_START + n * SLOT + delay + move
                times += [at - 10e-12, at + 10e-12]
                values += [0.0, 1.0]
                nxt = n + 1
                move = error[nxt - first] if first <= nxt < first + count else 0.0
                at = timebase.T_START + nxt * SLOT + delay + move
                times += [at - 10e-12, at + 10e-12]
                values += [1.0, 0.0]
        times.append(t_stop)
        values.append(0.0)
        waves.append(VDD * np.interp(t, times, values))
    return t, waves


def test_boundary_jitter_returns_a_known_error():
    first, count = 40, 64
    error = np.random.default_rng(2).normal(0, 3e-12, count)
    for k in range(4):
        error[np.arange(count) % 4 == (k - first) % 4] -= error[np.arange(count) % 4 == (k - first) % 4].mean()
    t, waves = phase_waves(error, first, count)
    assert edge_timing.boundary_jitter(t, waves, VDD, first, count) == pytest.approx(error, abs=0.05e-12)


def test_boundary_jitter_fails_on_a_missing_phase_edge():
    first, count = 40, 32
    t, waves = phase_waves(np.zeros(count), first, count)
    gap = (t > timebase.T_START + (first + 11) * SLOT) & (t < timebase.T_START + (first + 13) * SLOT)
    waves[(first + 10) % 4][gap] = 0.0
    with pytest.raises(MeasureError, match="missing"):
        edge_timing.boundary_jitter(t, waves, VDD, first, count)


def test_fit_ar_recovers_a_known_sequence():
    rng = np.random.default_rng(4)
    x = np.zeros(20000)
    for n in range(2, x.size):
        x[n] = 1.2 * x[n - 1] - 0.6 * x[n - 2] + rng.normal()
    ar, sigma = edge_timing.fit_ar(x, order=2)
    assert ar == pytest.approx([1.2, -0.6], abs=0.02)
    assert sigma == pytest.approx(1.0, rel=0.02)


def test_fit_ar_fails_on_too_short_a_sequence():
    with pytest.raises(MeasureError, match="too few"):
        edge_timing.fit_ar(np.random.default_rng(1).normal(size=20))


# Edge timing's fit

def synthetic_rows(jitter, lag, seed=6, count=900):
    rng = np.random.default_rng(seed)
    rows = []
    after = []
    for _ in range(count):
        port = int(rng.integers(0, 18))
        rising = int(rng.integers(0, 2))
        slot = int(rng.integers(20, jitter.size - 2))
        ended = int(rng.integers(1, 4))
        earlier = int(rng.integers(1, 3))
        lone = ended == 1
        time = 100e-12 + 20e-12 * rising - (30e-12 if lone and earlier == 2 else 0.0) + 2e-12 * (port % 3)
        time += (3.0 if lone else 1.0) * jitter[slot - lag]
        rows.append((port, rising, slot % 4, ended, earlier, slot))
        after.append(time)
    return np.array(rows), np.array(after)


def test_fit_recovers_classes_sensitivity_and_lag():
    jitter = np.random.default_rng(7).normal(0, 4e-12, 1000)
    rows, after = synthetic_rows(jitter, lag=3, count=3000)
    edges, spread, swing, lag, residual = edge_timing.fit(rows, after, jitter)
    assert lag == 3
    assert residual < 1.5e-12
    lead = edge_timing.LEAD
    assert edges[0, 0, 2, 1, 0] - lead == pytest.approx(100e-12, abs=2.5e-12)
    assert edges[0, 1, 2, 1, 0] - lead == pytest.approx(120e-12, abs=2.5e-12)
    assert edges[4, 1, 1, 0, 1] - lead == pytest.approx(122e-12 - 30e-12, abs=2.5e-12)
    assert swing[5, 1, 3, 1, 0] == pytest.approx(3.0, abs=0.1)
    assert swing[5, 0, 0, 0, 0] == pytest.approx(1.0, abs=0.1)
    assert swing[5, 0, 0, 0, 1] == pytest.approx(0.0, abs=0.1)


def test_fit_fails_on_too_few_edges():
    jitter = np.zeros(100)
    rows, after = synthetic_rows(jitter, lag=2, count=50)
    with pytest.raises(MeasureError, match="too few"):
        edge_timing.fit(rows, after, jitter)


def test_run_lengths_of_a_known_pattern():
    levels = np.array([1, 1, 1, 0, 0, 1, 0, 0, 0], dtype=bool)
    assert edge_timing.run_lengths(levels, 5) == (2, 3)
    assert edge_timing.run_lengths(levels, 6) == (1, 2)
    assert edge_timing.run_lengths(levels, 3) == (3, 1)


def test_lone_error_moves_only_the_lone_closing_edges_of_its_taps():
    base = edge_timing.ideal()
    moved = edge_timing.with_lone_error(base, 20e-12, taps=[3])
    change = moved.edges - base.edges
    assert change[2, :, :, 0, :] == pytest.approx(20e-12)
    assert change[11, :, :, 0, :] == pytest.approx(20e-12)
    change[[2, 11], :, :, 0, :] = 0
    assert not np.any(change)


def test_port_file_round_trip_and_garbled_file(tmp_path):
    rng = np.random.default_rng(8)
    base = edge_timing.ideal(first_phase=2)
    fitted = edge_timing.EdgeTiming(edges=base.edges + rng.uniform(0, 50e-12, base.edges.shape),
                                    spread=rng.uniform(0, 9e-12, base.spread.shape),
                                    swing=rng.uniform(-3, 3, base.swing.shape), sigma=1.5e-12, lag=4,
                                    ar=rng.uniform(-0.3, 0.3, edge_timing.ORDER), first_phase=2)
    ports = {port: (j % 9, j // 9, bool(j % 2)) for j, port in enumerate(characterise.PORTS)}
    capacitance = np.linspace(25e-15, 200e-15, 18)
    path = tmp_path / "ports.txt"
    edge_timing.write(path, capacitance, ports, fitted, characterise.PORTS)
    read_c, read_ports, read_timing = edge_timing.read(path, characterise.PORTS)
    assert read_c == pytest.approx(capacitance, rel=1e-6)
    assert read_ports == ports
    assert read_timing.edges == pytest.approx(fitted.edges, rel=1e-6)
    assert read_timing.swing == pytest.approx(fitted.swing, rel=1e-5)
    assert (read_timing.lag, read_timing.first_phase) == (4, 2)
    path.write_text(path.read_text().replace("\n", " x\n", 3))
    with pytest.raises(MeasureError, match="garbled|not a port file"):
        edge_timing.read(path, characterise.PORTS)


# Tone bench's record on the model

def test_tone_network_is_the_tone_measures_own():
    matching = characterise.tone_network()
    assert matching.ca == pytest.approx(0.986e-12)
    assert matching.l1 == pytest.approx(30.3e-9)
    assert matching.cp == pytest.approx(1.53e-12)
    assert matching.l2 == pytest.approx(7.66e-9)


@pytest.mark.parametrize("post", ["python3 -m benchlib.measure tone --ca 1p --l3 2n",
                                  "python3 -m benchlib.measure tone --cp one",
                                  "python3 benches/fft.py --ca 0.986e-12"])
def test_tone_network_fails_on_a_measure_line_it_cannot_read(tmp_path, post):
    path = tmp_path / "config.toml"
    path.write_text(f'[[bench]]\nname = "tone"\npost = "{post}"\n')
    with pytest.raises(characterise.CharacteriseError, match="tone bench"):
        characterise.tone_network(path)


def test_tone_network_fails_without_a_tone_bench(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[bench]]\nname = "carrier"\npost = "python3 -m benchlib.measure carrier"\n')
    with pytest.raises(characterise.CharacteriseError, match="no tone bench"):
        characterise.tone_network(path)


@pytest.mark.parametrize("move", [-140e-12, 95e-12])
def test_align_finds_a_known_shift(move):
    t_model = np.arange(0, 30e-9, SLOT / 32)
    rng = np.random.default_rng(9)
    v_model = np.convolve(rng.normal(size=t_model.size), np.ones(40) / 40, mode="same")
    shift = 1.5e-9
    t = t_model + shift + move
    v = 0.7 * v_model
    found, error = characterise.align(t_model, v_model, t, v, 5e-9, 25e-9, shift)
    assert found == pytest.approx(shift + move, abs=SLOT / 32)
    assert error < -20


def test_align_fails_when_nothing_matches_near_the_slots():
    t_model = np.arange(0, 30e-9, SLOT / 32)
    v_model = np.sin(2 * np.pi * 0.2e9 * t_model) * np.exp(-((t_model - 15e-9) / 1e-9) ** 2)
    with pytest.raises(MeasureError, match="no match"):
        characterise.align(t_model, v_model, t_model + 3e-9, v_model, 10e-9, 20e-9, 0.0)


# Sweep

@pytest.mark.parametrize("widths, loss, expected", [((10, 20, 40), (0.2, 0.6, 1.4), 30.0),
                                                    ((-10, -20, -40), (0.5, 1.5, 3.0), -15.0)])
def test_first_crossing_interpolates_from_no_error(widths, loss, expected):
    assert edge_sweep.first_crossing(widths, loss, 1.0) == pytest.approx(expected)


def test_first_crossing_is_not_finite_when_the_loss_stays_small():
    assert np.isnan(edge_sweep.first_crossing((10, 20), (0.1, 0.2), 1.0))
