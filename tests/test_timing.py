"""Slot margin and wake-up tests"""

import numpy as np
import pytest

from benchlib import timebase, timing
from benchlib.wave import MeasureError

VDD = 1.2
EDGE = 40e-12
PS = 1e-12


def logic(edges, start_high=False, t_end=20e-9):
    """PWL time and value arrays with 40 ps edges centred on the given 50 % crossings."""
    t = [0.0]
    v = [VDD if start_high else 0.0]
    high = start_high
    for edge in sorted(edges):
        t += [edge - EDGE / 2, edge + EDGE / 2]
        v += [v[-1], 0.0 if high else VDD]
        high = not high
    t.append(t_end)
    v.append(v[-1])
    return np.array(t), np.array(v)


def on_grid(grid, wave):
    return np.interp(grid, *wave)


def pulse_edges(starts, width):
    return [edge for start in starts for edge in (start, start + width)]


def margins(data_edges, a_starts, b_starts, width=250 * PS):
    grid = np.arange(0, 20e-9, 5 * PS)
    phase_a = on_grid(grid, logic(pulse_edges(a_starts, width)))
    phase_b = on_grid(grid, logic(pulse_edges(b_starts, width)))
    data = on_grid(grid, logic(data_edges))
    return timing.slot_margins(grid, data, phase_a, phase_b)


def test_margins_of_known_edges():
    # Phase a at 2, 4 ns; b at 3, 5 ns, each 250 ps wide: gaps from 2.25 to 3 ns and so on
    a = [2e-9, 4e-9]
    b = [3e-9, 5e-9]
    setup, hold = margins([2.40e-9, 3.70e-9], a, b)
    print(f"setup {setup / PS:.2f} ps, hold {hold / PS:.2f} ps")
    assert setup == pytest.approx(300 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(150 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("order", ["first smaller", "second smaller"])
def test_margins_pick_the_smallest_in_either_order(order):
    a = [2e-9, 4e-9, 6e-9]
    b = [3e-9, 5e-9, 7e-9]
    # Crossings 100 ps after a fall (set-up 650 ps) and 150 ps before a rise (hold 600 ps)
    x, y = 2.35e-9, 4.85e-9
    if order == "second smaller":
        x, y = 2.85e-9, 4.35e-9
    setup, hold = margins([x, y], a, b)
    print(f"{order}: setup {setup / PS:.2f} ps, hold {hold / PS:.2f} ps")
    assert setup == pytest.approx(150 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(100 * PS, abs=0.5 * PS)


def test_data_inside_a_phase_gives_negative_margins():
    # Data moves 100 ps after phase b rises at 3 ns and 150 ps before it falls
    setup, hold = margins([2.6e-9, 3.1e-9], [2e-9, 4e-9], [3e-9, 5e-9])
    print(f"inside a phase: setup {setup / PS:.2f} ps, hold {hold / PS:.2f} ps")
    assert setup == pytest.approx(-100 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(-150 * PS, abs=0.5 * PS)


def test_margins_fail_without_data_edges():
    with pytest.raises(MeasureError, match="data never crosses"):
        margins([], [2e-9], [3e-9])
    with pytest.raises(MeasureError, match="between two phase pulses"):
        margins([1e-9], [2e-9], [3e-9])


def wake_wave(t_en=5e-9, delay=6e-9, tau=2e-9, t_end=60e-9, bump=0.0, t_bump=30e-9):
    t = np.arange(0, t_end, 3 * PS)
    x = np.clip(t - t_en - delay, 0, None)
    envelope = (1 - np.exp(-x / tau)) * (1 + bump * np.exp(-(((t - t_bump) / 1e-9) ** 2)))
    vload = 0.8 * envelope * np.sin(2 * np.pi * timebase.F_CARRIER * t)
    en = np.interp(t, [0, t_en - EDGE / 2, t_en + EDGE / 2, t_end], [0, 0, VDD, VDD])
    return t, vload, en


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_wake_of_a_known_envelope(tau):
    t, vload, en = wake_wave(tau=tau)
    # Within 1 dB once 1 - exp(-x/tau) reaches 10^(-1/20); a window reads its mid-point
    expected = 6e-9 + tau * np.log(1 / (1 - 10 ** (-1 / 20))) + timebase.PERIOD / 2
    result = timing.t_wake(t, vload, en, 2e-9, t[-1])
    print(f"tau {tau * 1e9:.0f} ns: t_wake {result * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert result == pytest.approx(expected, abs=0.15e-9)


def test_wake_counts_a_late_excursion():
    # A bump of 30 % at 30 ns stays above +1 dB until exp(-s^2) falls to 0.122 / 0.3
    t, vload, en = wake_wave(tau=1e-9, bump=0.3)
    result = timing.t_wake(t, vload, en, 2e-9, t[-1])
    expected = 30e-9 + np.sqrt(np.log(0.3 / (10 ** (1 / 20) - 1))) * 1e-9 + timebase.PERIOD / 2 - 5e-9
    print(f"with a late bump: t_wake {result * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert result == pytest.approx(expected, abs=0.15e-9)


@pytest.mark.parametrize("tau, delay", [(30e-9, 6e-9), (2e-9, 44e-9)])
def test_wake_fails_when_the_record_ends_unsettled(tau, delay):
    t, vload, en = wake_wave(tau=tau, delay=delay)
    with pytest.raises(MeasureError, match="does not settle"):
        timing.t_wake(t, vload, en, 2e-9, t[-1])


def test_wake_fails_without_an_en_rise_or_a_wake_up():
    t, vload, en = wake_wave()
    with pytest.raises(MeasureError, match="en must rise"):
        timing.t_wake(t, vload, np.zeros_like(en), 2e-9, t[-1])
    with pytest.raises(MeasureError, match="holds no wake-up"):
        timing.t_wake(t, vload, en, 30e-9, t[-1])
    with pytest.raises(MeasureError, match="shorter than twelve"):
        timing.t_wake(t, vload, en, 50e-9, t[-1])
