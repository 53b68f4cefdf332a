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
edge_timing = characterise.edge_timing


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


def lone(levels):
    inside = np.zeros(levels.size, dtype=bool)
    inside[1:-1] = (levels[1:-1] != levels[:-2]) & (levels[1:-1] != levels[2:])
    return inside


@pytest.mark.parametrize("key", [(2, 0), (7, 1)])
def test_decode_port_finds_delay_and_inversion(key):
    candidates = decode_candidates()
    levels = candidates[key].copy()
    flip = np.flatnonzero(~lone(levels))[5]
    levels[flip] = not levels[flip]
    (found, match) = characterise.decode_port(levels, candidates)
    assert found == key
    assert match == pytest.approx(59 / 60)


def test_decode_port_counts_a_dropped_lone_pulse_for_its_candidate():
    candidates = decode_candidates()
    levels = candidates[(4, 0)].copy()
    dropped = np.flatnonzero(lone(levels))[:2]
    levels[dropped] = ~levels[dropped]
    assert characterise.decode_port(levels, candidates) == ((4, 0), 1.0)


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


def rival_pair(pairs, singles=0, seed=5, slots=80):
    """Two candidates in runs of four slots; the second flips two slots of the first pairs runs and
    one of the next singles runs."""
    rng = np.random.default_rng(seed)
    first = np.repeat(rng.random(slots // 4) > 0.5, 4)
    second = first.copy()
    for run in range(pairs):
        second[4 * run + 1:4 * run + 3] = ~second[4 * run + 1:4 * run + 3]
    for run in range(pairs, pairs + singles):
        second[4 * run + 1] = ~second[4 * run + 1]
    return {"first": first, "second": second}


def rival_case(order, candidates, losses):
    truth = candidates[order]
    rival = candidates["second" if order == "first" else "first"]
    levels = truth.copy()
    differ = np.flatnonzero(truth != rival)
    levels[differ[:losses]] = rival[differ[:losses]]
    return levels


@pytest.mark.parametrize("order", ["first", "second"])
def test_rival_rule_passes_nine_wins_and_one_loss_in_both_orders(order):
    candidates = rival_pair(5)
    assert np.sum(candidates["first"] != candidates["second"]) == 10
    assert characterise.decode_port(rival_case(order, candidates, 1), candidates)[0] == order


@pytest.mark.parametrize("order", ["first", "second"])
def test_rival_rule_fails_on_two_losses_in_both_orders(order):
    candidates = rival_pair(6)
    with pytest.raises(MeasureError, match="two stream delays"):
        characterise.decode_port(rival_case(order, candidates, 2), candidates)


@pytest.mark.parametrize("order", ["first", "second"])
def test_rival_rule_fails_on_seven_wins_in_both_orders(order):
    candidates = rival_pair(3, singles=1)
    assert np.sum(candidates["first"] != candidates["second"]) == 7
    with pytest.raises(MeasureError, match="two stream delays"):
        characterise.decode_port(rival_case(order, candidates, 0), candidates)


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


def hann_ports(folder, c_unit=25e-15, fir_timing=None, name="ports"):
    """The design's ports: tap k on rfp_k and, inverted, on rfn_k, each carrying sample k - 1."""
    capacitance = [c_unit * w for w in HANN] * 2
    ports = {port: (j % 9, j // 9, bool(SLEEP[j % 9]) ^ (j >= 9)) for j, port in enumerate(characterise.PORTS)}
    fir = folder / f"{name}_fir.txt"
    one = folder / f"{name}_one.txt"
    edge_timing.write(fir, capacitance, ports, fir_timing or edge_timing.ideal(), characterise.PORTS)
    single_c, single = characterise.one_tap(ports, (sum(capacitance[:9]), sum(capacitance[9:])))
    edge_timing.write(one, single_c, single, edge_timing.ideal(), characterise.PORTS)
    return fir, one


def run_model(model_build, name, i_bits, q_bits, tap_on, fir_timing=None, **changes):
    folder, build = model_build
    streams = folder / f"{name}.txt"
    characterise.write_streams(streams, i_bits, q_bits)
    parameters = {"vdd": 1.2, "r_branch": 1e-3, "c_par": 1e-18, **characterise.NETWORK, **changes}
    return characterise.model_run(folder, build, name, parameters, len(i_bits), tap_on, streams,
                                  *hann_ports(folder, fir_timing=fir_timing, name=name))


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


def carrier_phasor(data, samples=192, periods=64):
    t1 = samples * timebase.T_SAMPLE - timebase.PERIOD
    t0 = t1 - periods * timebase.PERIOD
    return characterise.spectrum.amplitudes(data[:, 0], data[:, 1], t0, t1, 32)[periods]


@pytest.mark.parametrize("late", [150e-12, -150e-12])
def test_model_duty_error_of_one_port_moves_the_fundamental_as_computed(model_build, late):
    """rfp5's rises come late (or early), so its high pulses lose (or gain) that much of the two
    slots they last. Its share w of the p side then changes the source's fundamental by
    1 - w (1 - exp(-j w0 late)) / 4, in magnitude and phase."""
    base = edge_timing.ideal()
    edges = base.edges.copy()
    edges[4, 1] += late
    skewed = edge_timing.EdgeTiming(edges=edges, spread=base.spread, swing=base.swing, sigma=0.0,
                                    lag=1, ar=base.ar)
    name = f"duty{late * 1e12:+.0f}"
    ideal = carrier_phasor(run_model(model_build, "duty_ideal", np.ones(192), np.ones(192), 8))
    moved = carrier_phasor(run_model(model_build, name, np.ones(192), np.ones(192), 8, skewed))
    share = HANN[4] / sum(HANN)
    expected = 1 - share * (1 - np.exp(-2j * np.pi * timebase.F_CARRIER * late)) / 4
    print(f"late {late * 1e12:+.0f} ps: model {moved / ideal:.5f}, computed {expected:.5f}")
    assert abs(moved / ideal - expected) < 1e-3
    assert abs(expected - 1) > 0.03


@pytest.mark.parametrize("narrower, expected", [(0.5, np.sin(np.pi / 8) / np.sin(np.pi / 4)), (1.5, 0.0)])
def test_model_narrows_and_drops_lone_pulses(model_build, narrower, expected):
    """An I stream of alternate signs and a constant Q give every port one lone slot a period. Its
    pulse, narrowed from a slot to half a slot, keeps sin(pi/8) / sin(pi/4) of its fundamental, and
    narrowed past its start it is dropped, which leaves no carrier."""
    i_bits = np.where(np.arange(192) % 2 == 0, 1, -1)
    q_bits = np.ones(192)
    ideal = carrier_phasor(run_model(model_build, "lone_ideal", i_bits, q_bits, 8))
    timing = edge_timing.with_lone_error(edge_timing.ideal(2 * timebase.SLOT), -narrower * timebase.SLOT)
    moved = carrier_phasor(run_model(model_build, f"lone_{narrower}", i_bits, q_bits, 8, timing))
    print(f"lone pulses {narrower} slot narrower: fundamental {abs(moved / ideal):.4f} of the ideal's")
    assert abs(ideal) > 0.1
    assert abs(moved / ideal) == pytest.approx(expected, abs=2e-3)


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


def spread_timing(seed=3):
    """Unequal edges, spreads and sensitivities and a timing error, as a slow corner gives."""
    rng = np.random.default_rng(seed)
    base = edge_timing.ideal()
    return edge_timing.EdgeTiming(edges=base.edges + rng.uniform(-40e-12, 40e-12, base.edges.shape),
                                  spread=rng.uniform(0, 20e-12, base.spread.shape),
                                  swing=rng.uniform(-2, 2, base.swing.shape), sigma=2e-12, lag=3,
                                  ar=np.array([0.6, -0.2, 0, 0, 0, 0, 0, 0]), first_phase=2)


def test_model_runs_alike_in_verilator_and_icarus(model_build, tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    i_bits, q_bits = characterise.dsm.tone_streams(256)
    timing = spread_timing()
    icarus = run_model(model_build, "alike", i_bits, q_bits, 16, timing)
    verilator = run_model((tmp_path, characterise.build_model(tmp_path, "verilator")), "alike", i_bits,
                          q_bits, 16, timing)
    assert verilator.shape == icarus.shape
    assert np.max(np.abs(verilator - icarus)) < 1e-6
