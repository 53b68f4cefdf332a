"""Real-number model and its characterisation"""

import importlib.util
import shutil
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


@pytest.mark.parametrize("c_port, c_par", [((25e-15, 75e-15, 125e-15), 0.05e-12),
                                            ((125e-15, 75e-15, 25e-15), 0.2e-12)])
def test_port_capacitance_from_admittance_and_shares(c_port, c_par):
    total = sum(c_port) + c_par
    y = admittance(0.3e9, 4.0, sum(c_port), c_par)
    shares = [c / total for c in c_port]
    ports, par_fit = characterise.port_capacitance(0.3e9, y, shares)
    assert ports == pytest.approx(c_port, rel=2e-3)
    assert par_fit == pytest.approx(c_par, rel=2e-2)


@pytest.mark.parametrize("shares", [[0.5, 0.6], [0.2, -0.1], [0.0, 0.0]])
def test_port_capacitance_fails_on_shares_that_cannot_be(shares):
    with pytest.raises(MeasureError):
        characterise.port_capacitance(0.3e9, admittance(0.3e9, 4.0, 1e-12, 5e-14), shares)


def decode_candidates(seed=3, slots=60):
    rng = np.random.default_rng(seed)
    stream = rng.random(slots + 16) > 0.5
    return {(delay, inverted): stream[16 - delay:16 - delay + slots] ^ bool(inverted)
            for delay in range(16) for inverted in (0, 1)}


@pytest.mark.parametrize("key", [(2, 0), (7, 1)])
def test_decode_port_finds_delay_and_inversion(key):
    candidates = decode_candidates()
    levels = candidates[key].copy()
    levels[5] = not levels[5]
    (found, match) = characterise.decode_port(levels, candidates)
    assert found == key
    assert match == pytest.approx(59 / 60)


def test_decode_port_fails_on_a_port_that_fits_no_delay():
    candidates = decode_candidates()
    levels = np.random.default_rng(11).random(60) > 0.5
    with pytest.raises(MeasureError, match="no stream delay"):
        characterise.decode_port(levels, candidates)


def test_decode_port_fails_when_two_delays_fit():
    candidates = decode_candidates()
    candidates[(9, 0)] = candidates[(2, 0)].copy()
    with pytest.raises(MeasureError, match="two stream delays"):
        characterise.decode_port(candidates[(2, 0)], candidates)


def test_port_nets_reads_the_array_instance(tmp_path):
    path = tmp_path / "top.sp"
    ports = " ".join(characterise.PORTS)
    path.write_text(f"* top\nxpa {ports.replace('rfp3', 'rfn3', 1)}\n+ vdda vss outp outn pacore\n")
    nets = characterise.port_nets(path)
    assert nets[2] == "rfn3" and nets[0] == "rfp1" and len(nets) == 18
    path.write_text("* top\nxpa rfp1 rfp2 vdda vss outp outn pacore\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.port_nets(path)


def test_output_wires_adds_the_wires_on_each_output(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text("* top\nxwire_outp outp vss cparasitic c=24f\nxwire_outn outn vss cparasitic c=24f\n"
                    "xmore outp vss cparasitic c=6f\nxmoren outn vss cparasitic c=6f\n"
                    "xtap rfp1 vss cparasitic c=8f\n")
    assert characterise.output_wires(path) == pytest.approx(30e-15)


@pytest.mark.parametrize("text", ["xw outp vss cparasitic c=24f\nxw2 outn vss cparasitic c=12f\n",
                                  "xw outp vss cparasitic c=12f\nxw2 outn vss cparasitic c=24f\n",
                                  "xw outp vss cparasitic c=24f\nxw2 outn vss cparasitic c=2.4e-14\n"])
def test_output_wires_fails_on_unequal_or_garbled_wires(tmp_path, text):
    path = tmp_path / "top.sp"
    path.write_text("* top\n" + text)
    with pytest.raises(characterise.CharacteriseError):
        characterise.output_wires(path)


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
    return folder, characterise.build_model(folder, "icarus")


HANN = (1, 3, 5, 7, 8, 7, 5, 3, 1)
SLEEP = (0, 0, 1, 1, 1, 0, 0, 0, 0)


def hann_ports(folder, c_unit=25e-15):
    """The design's ports: tap k on rfp_k and, inverted, on rfn_k, each carrying sample k - 1."""
    capacitance = [c_unit * w for w in HANN] * 2
    ports = {port: (j % 9, j // 9, bool(SLEEP[j % 9]) ^ (j >= 9)) for j, port in enumerate(characterise.PORTS)}
    fir = folder / "ports_fir.txt"
    one = folder / "ports_one.txt"
    characterise.write_ports(fir, capacitance, ports)
    single_c, single = characterise.one_tap(ports, (sum(capacitance[:9]), sum(capacitance[9:])))
    characterise.write_ports(one, single_c, single)
    return fir, one


def run_model(model_build, name, i_bits, q_bits, tap_on, **changes):
    folder, build = model_build
    streams = folder / f"{name}.txt"
    characterise.write_streams(streams, i_bits, q_bits)
    parameters = {"vdd": 1.2, "r_branch": 1e-3, "c_par": 1e-18, **characterise.NETWORK, **changes}
    return characterise.model_run(folder, build, name, parameters, len(i_bits), tap_on, streams,
                                  *hann_ports(folder))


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
    lossy = run_model(model_build, "ron_high", np.ones(128), np.ones(128), 8, r_branch=10.0)
    t = ideal[:, 0]
    t1 = 128 * timebase.T_SAMPLE - timebase.PERIOD
    t0 = t1 - 32 * timebase.PERIOD
    a_ideal = abs(characterise.spectrum.amplitudes(t, ideal[:, 1], t0, t1, 32)[32])
    a_lossy = abs(characterise.spectrum.amplitudes(t, lossy[:, 1], t0, t1, 32)[32])
    assert 0.5 < a_lossy / a_ideal < 0.97


def test_model_sleep_pattern_drives_no_carrier(model_build):
    data = run_model(model_build, "sleep", np.ones(64), np.ones(64), 64)
    assert np.max(np.abs(data[:, 1])) < 1e-9


def test_model_puts_the_tone_above_the_carrier(model_build):
    """I = A cos and Q = A sin give the upper sideband, as the tone bench's record does."""
    i_bits, q_bits = characterise.dsm.tone_streams(1024 + 512)
    data = run_model(model_build, "tone", i_bits, q_bits, 0)
    t0 = 512 * timebase.T_SAMPLE
    t1 = t0 + 1024 * timebase.T_SAMPLE
    a = characterise.spectrum.amplitudes(data[:, 0], data[:, 1], t0, t1, 32)
    _, tone, image = characterise.spectrum.tone_bins(t0, t1)
    assert 20 * np.log10(abs(a[tone]) / abs(a[image])) > 30


def test_model_taps_remove_band_noise_of_one_tap(model_build):
    i_bits, q_bits = characterise.dsm.tone_streams(1024 + 4096)
    data = run_model(model_build, "noise", i_bits, q_bits, 0)
    t0 = 1024 * timebase.T_SAMPLE
    t1 = t0 + 4096 * timebase.T_SAMPLE
    nr = characterise.band_noise_reduction(data[:, 0], data[:, 1], data[:, 2], t0, t1)
    assert 18 < nr < 30


def test_model_runs_alike_in_verilator_and_icarus(model_build, tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    i_bits, q_bits = characterise.dsm.tone_streams(256)
    icarus = run_model(model_build, "alike", i_bits, q_bits, 16)
    verilator = run_model((tmp_path, characterise.build_model(tmp_path, "verilator")), "alike", i_bits, q_bits, 16)
    assert verilator.shape == icarus.shape
    assert np.max(np.abs(verilator - icarus)) < 1e-6
