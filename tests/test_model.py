"""Real-number model and its characterisation"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benchlib import network, timebase
from benchlib.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("characterise", ROOT / "model/characterise.py")
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)


def admittance(f, r, c, c_par):
    s = 2j * np.pi * f
    return s * c_par + 1 / (r + 1 / (s * c))


# Fits

@pytest.mark.parametrize("r", [4.0, 8.0])
def test_branch_fit_returns_the_series_resistance(r):
    y = admittance(0.9e9, r, 1.0e-12, 0.05e-12)
    assert characterise.branch_fit(0.9e9, y, 1.0e-12, 0.05e-12) == pytest.approx(r, rel=1e-6)


def test_branch_fit_fails_on_a_negative_resistance():
    y = admittance(0.9e9, -4.0, 1.0e-12, 0.05e-12)
    with pytest.raises(MeasureError):
        characterise.branch_fit(0.9e9, y, 1.0e-12, 0.05e-12)


@pytest.mark.parametrize("c, c_par", [(1.0e-12, 0.05e-12), (0.5e-12, 0.2e-12)])
def test_split_capacitance_from_admittance_and_share(c, c_par):
    y = admittance(0.3e9, 4.0, c, c_par)
    share = c / (c + c_par)
    c_fit, par_fit = characterise.split_capacitance(0.3e9, y, share)
    assert c_fit == pytest.approx(c, rel=2e-3)
    assert par_fit == pytest.approx(c_par, rel=2e-2)


@pytest.mark.parametrize("share", [0.0, 1.2, -0.5])
def test_split_capacitance_fails_outside_a_share_of_zero_to_one(share):
    with pytest.raises(MeasureError):
        characterise.split_capacitance(0.3e9, admittance(0.3e9, 4.0, 1e-12, 5e-14), share)


@pytest.mark.parametrize("share", [0.95, 0.5])
def test_charge_share_of_a_known_step(share):
    t = np.linspace(0, 2e-9, 2001)
    v = 0.6 + share * 1.2 * (t > 1.02e-9)
    assert characterise.charge_share(t, v, 1.02e-9, 1.2) == pytest.approx(share, rel=1e-9)


def test_charge_share_keeps_the_sign_of_a_falling_top_plate():
    t = np.linspace(0, 2e-9, 2001)
    v = 0.6 - 0.5 * (t > 1.02e-9)
    assert characterise.charge_share(t, v, 1.02e-9, 1.2) < 0


def test_charge_share_fails_on_a_record_that_misses_the_step():
    t = np.linspace(0, 0.9e-9, 901)
    with pytest.raises(MeasureError):
        characterise.charge_share(t, np.zeros_like(t), 1.02e-9, 1.2)


def carrier_envelope(tau, t_on=5e-9, stop=40e-9):
    t = np.arange(0, stop, timebase.PERIOD / 64)
    envelope = np.where(t >= t_on, 1 - np.exp(-(t - t_on) / tau), 0.0)
    return t, 0.8 * envelope * np.sin(2 * np.pi * timebase.F_CARRIER * t)


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_rise_time_of_a_known_envelope(tau):
    t, v = carrier_envelope(tau)
    assert characterise.rise_time(t, v, 5e-9) == pytest.approx(tau, rel=0.03)


def test_rise_time_fails_on_a_record_too_short():
    t, v = carrier_envelope(2e-9, stop=12e-9)
    with pytest.raises(MeasureError):
        characterise.rise_time(t, v, 5e-9)


def noisy_tone(noise, seed):
    """A 0.5 V tone at carrier plus one tone period and noise bins 300 MHz either side of the carrier."""
    t0, t1 = 0.0, timebase.TONE_PERIOD * 4
    t = np.arange(0, t1 + 1e-12, timebase.PERIOD / 32)
    rng = np.random.default_rng(seed)
    record = t1 - t0
    v = 0.5 * np.cos(2 * np.pi * (timebase.F_CARRIER + timebase.F_TONE) * t)
    for offset in (-300e6, 300e6, -400e6, 400e6):
        f = round((timebase.F_CARRIER + offset) * record) / record
        v = v + noise * np.cos(2 * np.pi * f * t + rng.uniform(0, 2 * np.pi))
    return t, v, t0, t1


def test_band_noise_reduction_of_known_noise_in_both_orders():
    t, taps, t0, t1 = noisy_tone(0.001, 1)
    _, one, _, _ = noisy_tone(0.01, 2)
    assert characterise.band_noise_reduction(t, taps, one, t0, t1) == pytest.approx(20.0, abs=0.05)
    assert characterise.band_noise_reduction(t, one, taps, t0, t1) == pytest.approx(-20.0, abs=0.05)


# Files

def test_read_admittance_fails_on_garbled_and_missing_tables(tmp_path):
    path = tmp_path / "adm.txt"
    with pytest.raises(MeasureError):
        characterise.read_admittance(path)
    path.write_text("frequency yr yi\n3e+08 1e-5 oops\n")
    with pytest.raises(MeasureError):
        characterise.read_admittance(path)
    path.write_text("frequency yr yi\n3e+08 1e-5 2e-3\n")
    with pytest.raises(MeasureError, match="no admittance"):
        characterise.read_admittance(path)


def test_read_model_fails_on_garbled_output(tmp_path):
    path = tmp_path / "model.out"
    path.write_text("time vload_fir vload_one\n1e-12 0.1 0.2\n2e-12 nan 0.2\n")
    with pytest.raises(MeasureError):
        characterise.read_model(path)
    path.write_text("1e-12 0.1 0.2\n2e-12 0.1 0.2\n")
    with pytest.raises(MeasureError):
        characterise.read_model(path)


# The model in Icarus

@pytest.fixture(scope="module")
def model_build(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    folder = tmp_path_factory.mktemp("rnm")
    build = folder / "tb_rnm.vvp"
    sources = [str(ROOT / "model" / name) for name in characterise.SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(build), *sources], check=True)
    return folder, build


def run_model(model_build, name, i_bits, q_bits, tap_on, **changes):
    folder, build = model_build
    streams = folder / f"{name}.txt"
    characterise.write_streams(streams, i_bits, q_bits)
    parameters = {"vdd": 1.2, "ron_unit": 1e-3, "c_unit": 25e-15, "c_par": 1e-18,
                  **characterise.NETWORK, **changes}
    return characterise.model_run(folder, build, name, parameters, len(i_bits), tap_on, streams)


def test_model_carrier_matches_the_network_transfer(model_build):
    """With no driver resistance and no parasitic, the load carries the square wave through the network."""
    data = run_model(model_build, "ideal", np.ones(192), np.ones(192), 8)
    t = data[:, 0]
    t1 = 192 * timebase.T_SAMPLE - timebase.PERIOD
    t0 = t1 - 64 * timebase.PERIOD
    taps = characterise.spectrum.amplitudes(t, data[:, 1], t0, t1, 32)[64]
    one = characterise.spectrum.amplitudes(t, data[:, 2], t0, t1, 32)[64]
    model_network = network.Network(ca=1e-12, l1=30.3e-9, cp=1.53e-12, l2=7.66e-9)
    expected = abs(model_network.transfer(timebase.F_CARRIER)) * 4 / np.pi * 1.2
    assert abs(taps) == pytest.approx(expected, rel=0.003)
    assert abs(one) == pytest.approx(expected, rel=0.003)


def test_model_loses_power_to_driver_resistance(model_build):
    ideal = run_model(model_build, "ron_low", np.ones(128), np.ones(128), 8)
    lossy = run_model(model_build, "ron_high", np.ones(128), np.ones(128), 8, ron_unit=400.0)
    t = ideal[:, 0]
    t1 = 128 * timebase.T_SAMPLE - timebase.PERIOD
    t0 = t1 - 32 * timebase.PERIOD
    a_ideal = abs(characterise.spectrum.amplitudes(t, ideal[:, 1], t0, t1, 32)[32])
    a_lossy = abs(characterise.spectrum.amplitudes(t, lossy[:, 1], t0, t1, 32)[32])
    assert 0.5 < a_lossy / a_ideal < 0.97


def test_model_sleep_pattern_drives_no_carrier(model_build):
    data = run_model(model_build, "sleep", np.ones(64), np.ones(64), 64)
    assert np.max(np.abs(data[:, 1])) < 1e-9
