"""Spectrum measure tests"""

import numpy as np
import pytest

from benchlib import dsm, network, slots, spectrum, timebase
from benchlib.wave import MeasureError

FC = timebase.F_CARRIER
TONE = timebase.tone_window()
CARRIER = timebase.carrier_window()
RECORD = TONE.t_rec1 - TONE.t_rec0


def uneven_time(t0, t1, seed=1):
    """Time points with random steps of 2 to 8 ps, as a simulator writes them."""
    steps = np.random.default_rng(seed).uniform(2e-12, 8e-12, int((t1 - t0) / 2e-12) + 10)
    t = t0 + np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t1 + 8e-12]


def bin_wave(t, components):
    """Sum of cosines, one per (bin of the tone record, amplitude, phase)."""
    return sum(a * np.cos(2 * np.pi * k / RECORD * (t - TONE.t_rec0) + p) for k, a, p in components)


def analog_streams(i_values, q_values):
    m = np.arange(i_values.size)
    return {"i": i_values, "q": q_values, "t_i": timebase.i_send(m), "t_q": timebase.q_send(m),
            "t_start": timebase.T_START}


def test_pout_of_a_known_carrier():
    t = uneven_time(0, CARRIER.t_rec1 + 1e-9)
    for amplitude, expected in ((1.0, 10.0), (0.5, 3.9794)):
        v = amplitude * np.cos(2 * np.pi * FC * t + 0.7) + 0.3 + 0.2 * np.cos(6 * np.pi * FC * t)
        pout = spectrum.pout_dbm(t, v, CARRIER.t_rec0, CARRIER.t_rec1)
        print(f"{amplitude} V peak: {pout:.4f} dBm")
        assert pout == pytest.approx(expected, abs=0.01)


def test_pout_needs_whole_periods_and_a_covered_record():
    t = uneven_time(0, 20e-9)
    v = np.cos(2 * np.pi * FC * t)
    with pytest.raises(MeasureError, match="whole number"):
        spectrum.pout_dbm(t, v, 2e-9, 2e-9 + 10.5 * timebase.PERIOD)
    with pytest.raises(MeasureError, match="not covered"):
        spectrum.pout_dbm(t, v, 12e-9, 12e-9 + 10 * timebase.PERIOD)


def test_tone_sits_below_the_full_scale_carrier():
    net = network.matched()
    count = 200
    full = analog_streams(np.ones(count), np.ones(count))
    t, v = slots.load_waveform(full, net, slots.HANN_TAPS)
    carrier = spectrum.pout_dbm(t, v, TONE.t_rec0, TONE.t_rec1)

    # Analog tone, then the modulated one
    i_in, q_in = dsm.tone_inputs(count)
    t, v = slots.load_waveform(analog_streams(i_in, q_in), net, slots.HANN_TAPS)
    analog = spectrum.tone_pout_dbm(t, v, TONE.t_rec0, TONE.t_rec1)
    i_bits, q_bits = dsm.tone_streams(count)
    t, v = slots.load_waveform(analog_streams(i_bits, q_bits), net, slots.HANN_TAPS)
    modulated = spectrum.tone_pout_dbm(t, v, TONE.t_rec0, TONE.t_rec1)

    expected = 20 * np.log10(0.7 / np.sqrt(2))
    print(f"carrier {carrier:.3f} dBm, tone {analog - carrier:.3f} dB (analog), "
          f"{modulated - carrier:.3f} dB (modulated), expected {expected:.3f} dB")
    assert expected == pytest.approx(-6.11, abs=0.01)
    assert analog - carrier == pytest.approx(expected, abs=0.15)
    assert modulated - carrier == pytest.approx(expected, abs=0.3)


def test_image_of_known_level_on_either_side():
    t = uneven_time(TONE.t_rec0 - 1e-9, TONE.t_rec1 + 1e-9)
    wanted = bin_wave(t, [(65, 1.0, 0.3), (63, 0.01, 1.1), (64, 0.05, 0.0), (40, 0.02, 0.5)])
    swapped = bin_wave(t, [(63, 1.0, 0.3), (65, 0.01, 1.1), (64, 0.05, 0.0)])
    image = spectrum.image_dbc(t, wanted, TONE.t_rec0, TONE.t_rec1)
    mirrored = spectrum.image_dbc(t, swapped, TONE.t_rec0, TONE.t_rec1)
    print(f"image {image:.3f} dB, tone on bin 63 {mirrored:.3f} dB")
    assert image == pytest.approx(40.0, abs=0.02)
    assert mirrored == pytest.approx(-40.0, abs=0.02)


def test_slot_sequence_puts_the_tone_on_the_upper_sideband():
    net = network.matched()
    i_in, q_in = dsm.tone_inputs(200)
    upper = slots.load_waveform(analog_streams(i_in, q_in), net)
    lower = slots.load_waveform(analog_streams(i_in, -q_in), net)
    image_upper = spectrum.image_dbc(*upper, TONE.t_rec0, TONE.t_rec1)
    image_lower = spectrum.image_dbc(*lower, TONE.t_rec0, TONE.t_rec1)
    print(f"I, Q gives {image_upper:.1f} dB, I, -Q gives {image_lower:.1f} dB")
    assert image_upper > 50
    assert image_lower < -50


def test_noise_to_tone_of_known_lines():
    # Bins 64 +- 18..32 are in the band, 64 +- 17 and 64 +- 33 are not
    t = uneven_time(TONE.t_rec0 - 1e-9, TONE.t_rec1 + 1e-9)
    inside = [(46, 0.01, 0.0), (82, 0.02, 1.0), (32, 0.01, 2.0), (96, 0.01, 0.4)]
    outside = [(47, 0.5, 0.0), (81, 0.5, 0.0), (31, 0.5, 0.0), (97, 0.5, 0.0), (64, 0.5, 0.0)]
    v = bin_wave(t, [(65, 0.5, 0.2)] + inside + outside)
    ratio = spectrum.noise_to_tone(t, v, TONE.t_rec0, TONE.t_rec1)
    expected = (0.01**2 * 3 + 0.02**2) / 0.5**2
    print(f"band over tone {10 * np.log10(ratio):.3f} dB, expected {10 * np.log10(expected):.3f} dB")
    assert ratio == pytest.approx(expected, rel=1e-3)


def split_streams(count):
    """Bit streams, their tone fitted by least squares, and the rest."""
    i_bits, q_bits = dsm.tone_streams(count)
    m = np.arange(count)
    parts = []
    for bits, times in ((i_bits, timebase.i_send(m)), (q_bits, timebase.q_send(m))):
        phase = 2 * np.pi * timebase.F_TONE * times
        basis = np.column_stack([np.cos(phase), np.sin(phase)])
        fit = basis @ np.linalg.lstsq(basis, bits.astype(float), rcond=None)[0]
        parts.append((bits, fit, bits - fit))
    return parts


@pytest.mark.parametrize("gain, expected", [(0.1, 20.0), (0.3, 10.458), (2.0, -6.021)])
def test_nr_of_a_known_noise_gain(gain, expected):
    net = network.matched()
    count = 160
    (i_bits, i_fit, i_rest), (q_bits, q_fit, q_rest) = split_streams(count)
    streams = analog_streams(i_bits, q_bits)
    scaled = analog_streams(i_fit + gain * i_rest, q_fit + gain * q_rest)
    t, v = slots.load_waveform(scaled, net)
    nr = spectrum.nr_db(t, v, TONE.t_rec0, TONE.t_rec1, streams, net)
    print(f"noise gain {gain}: nr {nr:.3f} dB, expected {expected:.3f} dB")
    assert nr == pytest.approx(expected, abs=0.2)


def test_nr_of_the_hann_taps():
    net = network.matched()
    i_bits, q_bits = dsm.tone_streams(160)
    streams = analog_streams(i_bits, q_bits)
    t, v = slots.load_waveform(streams, net, slots.HANN_TAPS)
    nr = spectrum.nr_db(t, v, TONE.t_rec0, TONE.t_rec1, streams, net)
    print(f"Hann taps through the default network: nr {nr:.2f} dB")
    assert 18 < nr < 30


def test_hann_taps_reach_27_db_on_an_ideal_noise_shape():
    f = np.linspace(250e6, 450e6, 2001) / timebase.F_STREAM
    ntf = (2 * np.sin(np.pi * f)) ** 4
    taps = np.array(slots.HANN_TAPS) / 40
    fir = np.abs(np.exp(-2j * np.pi * np.outer(f, np.arange(9))) @ taps) ** 2
    reduction = 10 * np.log10(np.sum(ntf) / np.sum(ntf * fir))
    print(f"ideal (1 - 1/z)^2 shape: {reduction:.2f} dB")
    assert reduction == pytest.approx(27.0, abs=0.1)


def test_slot_signs_follow_the_phases():
    ones = analog_streams(np.ones(4), np.ones(4))
    values = slots.slot_values(ones["i"], ones["q"], ones["t_i"], ones["t_q"])
    # Slot 2 is p2 (/I), 3 is p3 (Q), 4 is p0 (I), 5 is p1 (/Q)
    assert list(values[2:10]) == [-1, 1, 1, -1, -1, 1, 1, -1]
    fir = slots.slot_values(ones["i"], ones["q"], ones["t_i"], ones["t_q"], taps=(1, 3))
    assert list(fir[2:6]) == [-0.25, 0.25, 1.0, -1.0]


def test_slot_values_reject_misplaced_send_times():
    good = analog_streams(np.ones(4), np.ones(4))
    with pytest.raises(MeasureError, match="p0 or p2"):
        slots.slot_values(good["i"], good["q"], good["t_q"], good["t_i"])
    with pytest.raises(MeasureError, match="slot boundaries"):
        slots.slot_values(good["i"], good["q"], good["t_i"] + 30e-12, good["t_q"])
    with pytest.raises(MeasureError, match="length"):
        slots.slot_values(good["i"][:3], good["q"], good["t_i"], good["t_q"])
