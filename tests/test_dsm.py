"""Delta-sigma modulator tests"""

import numpy as np
import pytest

from benchlib import dsm, timebase

N = 1 << 16


def spectrum(bits):
    window = np.hanning(N)
    return np.abs(np.fft.rfft(bits * window)) ** 2


def band_mean(power, f, low, high, f_tone):
    keep = (f >= low) & (f < high)
    for harmonic in range(1, 40):
        keep &= np.abs(f - harmonic * f_tone) > 6 / N
    return 10 * np.log10(np.mean(power[keep]))


def test_noise_shape_is_40_db_per_decade():
    # Take a tone off the bin grid so that the noise floor holds no limit cycle
    f_tone = 0.0071234
    bits = dsm.modulate(0.7 * np.cos(2 * np.pi * f_tone * np.arange(N)))
    power = spectrum(bits)
    f = np.arange(power.size) / N
    low = band_mean(power, f, 0.0015, 0.0045, f_tone)
    high = band_mean(power, f, 0.015, 0.045, f_tone)
    print(f"noise rises {high - low:.1f} dB per decade")
    assert 36 < high - low < 44


def test_in_band_sqnr():
    bin_tone = 467
    bits = dsm.modulate(0.7 * np.cos(2 * np.pi * bin_tone / N * np.arange(N)))
    power = spectrum(bits)
    f = np.arange(power.size) / N
    signal = power[bin_tone - 1:bin_tone + 2].sum()
    for osr, least in ((32, 50.0), (64, 65.0)):
        band = f < 0.5 / osr
        band[:2] = False
        band[bin_tone - 1:bin_tone + 2] = False
        sqnr = 10 * np.log10(signal / power[band].sum())
        print(f"SQNR at OSR {osr}: {sqnr:.1f} dB")
        assert sqnr > least


def test_stable_at_amplitude_0_7():
    i_in, q_in = dsm.tone_inputs(N)
    for stream in (i_in, q_in):
        bits, states = dsm.modulate(stream, return_states=True)
        runs = np.diff(np.flatnonzero(np.diff(bits) != 0))
        tone = 2 * abs(np.mean(bits * np.exp(-2j * np.pi * timebase.F_TONE * timebase.T_SAMPLE * np.arange(N))))
        print(f"largest states {np.abs(states).max(axis=0)}, longest run {runs.max()}, tone {tone:.4f}")
        assert np.abs(states).max() < 2.0
        assert runs.max() <= 16
        assert set(np.unique(bits)) == {-1, 1}
        assert tone == pytest.approx(0.7, abs=0.01)


def test_output_is_deterministic():
    first = dsm.tone_streams(300)
    second = dsm.tone_streams(300)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])


def test_tone_inputs_take_q_one_slot_after_i():
    i_in, q_in = dsm.tone_inputs(3, start=0)
    wb = 2 * np.pi * timebase.F_TONE
    assert i_in[0] == pytest.approx(0.7)
    assert q_in[0] == pytest.approx(0.7 * np.sin(2 * np.pi / 256))
    assert q_in[0] == pytest.approx(0.017178, abs=1e-6)
    assert i_in[2] == pytest.approx(0.7 * np.cos(wb * 2 * timebase.T_SAMPLE))
    assert q_in[2] == pytest.approx(0.7 * np.sin(wb * (2 * timebase.T_SAMPLE + timebase.SLOT)))


def test_rejects_input_beyond_full_scale():
    with pytest.raises(ValueError, match="within"):
        dsm.modulate(np.array([0.5, 1.2]))
    with pytest.raises(ValueError, match="finite"):
        dsm.modulate(np.array([0.5, np.nan]))


def test_taps_remove_band_noise_of_the_modulator():
    # Take a 65536-sample spectrum; the band is 250 to 450 MHz at 1.8 GS/s
    count = 1 << 16
    bits = dsm.modulate(0.7 * np.cos(2 * np.pi * 512 / count * np.arange(count)))
    power = np.abs(np.fft.rfft(bits * np.hanning(count))) ** 2
    f = np.fft.rfftfreq(count, 1 / timebase.F_STREAM)
    band = (f >= 250e6) & (f <= 450e6)
    taps = np.array([1, 3, 5, 7, 8, 7, 5, 3, 1]) / 40
    fir = np.abs(np.exp(-2j * np.pi * np.outer(f[band] / timebase.F_STREAM, np.arange(9))) @ taps) ** 2
    reduction = 10 * np.log10(power[band].sum() / (power[band] * fir).sum())
    print(f"Hann taps remove {reduction:.1f} dB of the modulator's band noise")
    assert 23.5 < reduction < 27.0
