"""Tap slice slot bench measure"""

import numpy as np
import pytest

from benchlib import tile
from benchlib.wave import MeasureError, read_wave

STEP = 2e-12
RAMP = 30e-12
GRID0 = tile.T_FIRST + 20e-12


def record(delay=lambda slot, level: 0.0, latency=2.3 * tile.SLOT, swap=False, drop=None):
    """rfp, rfn and p0 of an ideal tile, each edge of rfp - rfn moved by delay(slot, new level)."""
    i_bits, q_bits = tile.streams()
    t_end = tile.T_FIRST + (i_bits.size + 4) * tile.BIT
    t = np.arange(0.0, t_end, STEP)
    count = int((t_end - GRID0) / tile.SLOT) + 2
    levels = tile.slot_levels(i_bits, q_bits, count)
    if drop is not None:
        levels[drop] = levels[drop - 1]

    v = np.full_like(t, 1.0 if levels[0] else -1.0)
    for m in range(1, count):
        if levels[m] != levels[m - 1]:
            edge = GRID0 + m * tile.SLOT + latency + delay(m, levels[m])
            new = 1.0 if levels[m] else -1.0
            ramp = np.clip((t - edge) / RAMP + 0.5, 0.0, 1.0)
            v = np.where(t >= edge - RAMP / 2, v * (1 - ramp) + new * ramp, v)
    rfp, rfn = 0.6 + 0.5 * v, 0.6 - 0.5 * v
    if swap:
        rfp, rfn = rfn, rfp
    phase = (t - GRID0) % (4 * tile.SLOT)
    p0 = np.where((t >= GRID0) & (phase < tile.SLOT), 1.2, 0.0)
    return {"time": t, "rfp": rfp, "rfn": rfn, "p0": p0}


def test_slot_levels_of_constant_streams_are_the_carrier():
    levels = tile.slot_levels([1] * 8, [1] * 8, 24)
    assert list(levels[8:16]) == [1, 0, 0, 1, 1, 0, 0, 1]


def test_slot_levels_take_each_bit_in_its_own_slots():
    # one I bit high at k = 2 shows in slot 8 (I) and inverted in slot 2 * 4 + 2 = 10 of bit 3
    levels = tile.slot_levels([0, 0, 1, 0, 0, 0], [0] * 6, 20)
    assert list(levels[8:12]) == [1, 1, 1, 0]
    assert list(levels[12:16]) == [0, 1, 1, 0]


def test_slot_levels_fail_on_streams_that_are_not_bits():
    with pytest.raises(MeasureError):
        tile.slot_levels([0, 2], [0, 1], 8)
    with pytest.raises(MeasureError):
        tile.slot_levels([0, 1, 1], [0, 1], 8)


def test_streams_hold_the_busiest_patterns():
    i_bits, q_bits = tile.streams()
    levels = tile.slot_levels(i_bits, q_bits, 4 * i_bits.size)
    runs = np.diff(np.flatnonzero(np.diff(levels) != 0))
    assert np.count_nonzero(runs == 1) > 40


def test_pwl_text_changes_at_each_new_bit():
    text = tile.pwl_text("vdi", "di_s", [0, 1, 1, 0], "t_di")
    assert "{t_di+1*bit} {0*vdd} {t_di+1*bit+edge} {1*vdd}" in text
    assert "{t_di+3*bit} {1*vdd} {t_di+3*bit+edge} {0*vdd}" in text
    assert text.count("*bit+edge") == 2


def test_ideal_tile_has_no_width_error():
    figures = tile.measure(record())
    assert figures["pulse_error_ps"] < 0.5
    assert abs(figures["pulse_iq_ps"]) < 0.5
    assert figures["lost_edges"] == 0


@pytest.mark.parametrize("late", [10e-12, -10e-12, 25e-12])
def test_late_rise_shows_as_its_width_error(late):
    figures = tile.measure(record(delay=lambda slot, level: late if level else 0.0))
    assert figures["pulse_error_ps"] == pytest.approx(abs(late) * 1e12, abs=0.5)
    # both lines share the error
    assert abs(figures["pulse_iq_ps"]) < 0.5


def test_error_on_one_line_shows_with_its_sign_in_both_orders():
    # Late edges at the start of the Q slots narrow a lone Q pulse and widen a lone I pulse, whose
    # end they are
    late = 8e-12
    on_q = tile.measure(record(delay=lambda slot, level: late if slot % 2 else 0.0))
    on_i = tile.measure(record(delay=lambda slot, level: 0.0 if slot % 2 else late))
    assert on_q["pulse_iq_ps"] == pytest.approx(2 * late * 1e12, abs=1.0)
    assert on_i["pulse_iq_ps"] == pytest.approx(-2 * late * 1e12, abs=1.0)


def test_swapped_outputs_lose_every_edge():
    figures = tile.measure(record(swap=True))
    assert figures["lost_edges"] > 50
    assert figures["pulse_error_ps"] == pytest.approx(tile.SLOT * 1e12)


def test_a_lost_pulse_is_a_whole_slot_of_error():
    figures = tile.measure(record(drop=101))
    assert figures["lost_edges"] > 0
    assert figures["pulse_error_ps"] == pytest.approx(tile.SLOT * 1e12)


def test_record_without_enough_lone_pulses_fails():
    wave = record()
    keep = wave["time"] < tile.T_ENABLE + 5e-9
    with pytest.raises(MeasureError):
        tile.measure({name: values[keep] for name, values in wave.items()})


def test_flat_outputs_fail():
    wave = record()
    wave["rfp"] = np.full_like(wave["time"], 1.2)
    with pytest.raises(MeasureError):
        tile.measure(wave)


def test_wave_without_rfn_fails(tmp_path):
    path = tmp_path / "slot.wave"
    path.write_text("time rfp p0\n0 0 0\n1e-12 1 1\n2e-12 0 0\n")
    with pytest.raises(MeasureError):
        read_wave(path, ["rfp", "rfn", "p0"])


def test_main_fails_on_a_missing_record(tmp_path, capsys):
    assert tile.main(["measure", "--dir", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
