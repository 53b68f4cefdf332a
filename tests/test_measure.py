"""Wave reader and measure command tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benchlib import network, slots, stimulus, timebase
from benchlib.wave import MeasureError, read_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SLOT = timebase.SLOT
VDD = 1.2


def run_measure(*args, env=None):
    result = subprocess.run(["python3", "-m", "benchlib.measure", *args], capture_output=True,
                            text=True, cwd=ROOT, env=env)
    print(result.stdout + result.stderr)
    return result


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.M)}


def write_wave(path, time, columns):
    names = " ".join(["time", *columns])
    np.savetxt(path, np.column_stack([time, *columns.values()]), fmt="%.8e", header=names, comments=" ")


@pytest.fixture(scope="module")
def stim(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stim")
    stimulus.write(folder, report=print)
    return folder


@pytest.mark.parametrize("case, message", [
    ("empty.wave", "empty"),
    ("garbled.wave", r"garbled.wave:3: not a number"),
    ("truncated.wave", r"truncated.wave:4: 2 fields, expected 3"),
    ("no_vload.wave", "missing column.*vload"),
    ("no_header.wave", "first line must name the time column"),
    ("backwards.wave", "time goes backwards"),
    ("absent.wave", "not found"),
])
def test_bad_wave_files_raise(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wave(CASES / case, ["vload", "en"])


def test_reader_keeps_the_last_of_repeated_times(tmp_path):
    path = tmp_path / "repeat.wave"
    path.write_text(" time vload\n 0 0\n 1e-12 1\n 1e-12 2\n 2e-12 3\n")
    wave = read_wave(path, ["vload"])
    assert list(wave["time"]) == [0, 1e-12, 2e-12]
    assert list(wave["vload"]) == [0, 2, 3]


@pytest.mark.parametrize("case", ["empty.wave", "garbled.wave", "no_vload.wave", "absent.wave"])
def test_command_fails_on_a_bad_wave(tmp_path, stim, case):
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "carrier.wave")
    result = run_measure("carrier", "--dir", str(tmp_path), "--stim", str(stim))
    assert result.returncode == 1
    assert result.stderr.startswith("benchlib.measure carrier:")
    assert "pout_dbm" not in result.stdout


def carrier_wave(path, t, vload, gp=0.6, gn=0.6):
    """Carrier bench output with the precharge's gate side at the given levels or waves."""
    write_wave(path, t, {"vload": vload, "gp": np.broadcast_to(gp, t.shape), "gn": np.broadcast_to(gn, t.shape)})


def test_command_fails_on_a_short_record(tmp_path, stim):
    t = np.arange(0, 20e-9, 5e-12)
    carrier_wave(tmp_path / "carrier.wave", t, np.cos(2 * np.pi * timebase.F_CARRIER * t))
    result = run_measure("carrier", "--dir", str(tmp_path), "--stim", str(stim), "--vdd", "1.2")
    assert result.returncode == 1
    assert "not covered" in result.stderr


def test_command_needs_a_folder_and_the_stimulus(tmp_path, stim):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert run_measure("carrier", env=env).returncode != 0
    result = run_measure("carrier", "--stim", str(tmp_path / "none"), env={**env, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "bench times not found" in result.stderr


def test_carrier_from_signoff_dir(tmp_path, stim):
    t = np.arange(0, 31e-9, 4e-12)
    carrier_wave(tmp_path / "carrier.wave", t, 0.5 * np.sin(2 * np.pi * timebase.F_CARRIER * t), 0.55, 0.7)
    result = run_measure("carrier", "--stim", str(stim),
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    print(result.stdout)
    assert result.returncode == 0
    assert figures(result.stdout)["pout_dbm"] == pytest.approx(3.979, abs=0.01)
    assert figures(result.stdout)["gate_margin_v"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("gp, gn", [(0.25, 0.6), (0.6, 0.25), (0.6, 0.95), (0.95, 0.6)])
def test_carrier_fails_when_a_gate_node_nears_a_rail(tmp_path, stim, gp, gn):
    t = np.arange(0, 31e-9, 4e-12)
    carrier_wave(tmp_path / "carrier.wave", t, 0.5 * np.sin(2 * np.pi * timebase.F_CARRIER * t), gp, gn)
    result = run_measure("carrier", "--dir", str(tmp_path), "--stim", str(stim), "--vdd", "1.2")
    print(result.stderr)
    assert result.returncode == 1
    assert "0.250 V of a rail" in result.stderr


def test_gate_margin_ignores_the_start_before_the_record(tmp_path, stim):
    t = np.arange(0, 31e-9, 4e-12)
    gp = np.where(t < 5e-9, 0.05, 0.6)
    carrier_wave(tmp_path / "carrier.wave", t, 0.5 * np.sin(2 * np.pi * timebase.F_CARRIER * t), gp)
    result = run_measure("carrier", "--dir", str(tmp_path), "--stim", str(stim), "--vdd", "1.2")
    assert result.returncode == 0
    assert figures(result.stdout)["gate_margin_v"] == pytest.approx(0.6, abs=1e-4)


@pytest.mark.parametrize("environment, message", [({}, "no supply voltage"), ({"SIGNOFF_VDD": "tt"}, "not a number"),
                                                   ({"SIGNOFF_VDD": "12"}, "out of range")])
def test_carrier_needs_a_valid_supply(tmp_path, stim, environment, message):
    t = np.arange(0, 31e-9, 4e-12)
    carrier_wave(tmp_path / "carrier.wave", t, 0.5 * np.sin(2 * np.pi * timebase.F_CARRIER * t))
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = run_measure("carrier", "--dir", str(tmp_path), "--stim", str(stim), env={**env, **environment})
    assert result.returncode == 1
    assert message in result.stderr


def shifted(points, delay):
    return [(t + delay, level) for t, level in points]


def toggles(times, t_end):
    """A data line toggling at each given 50 % crossing."""
    levels = np.arange(len(times)) % 2
    points = [(0.0, 1)]
    for t, level in zip(times, levels):
        points += [(t - timebase.EDGE / 2, 1 - level), (t + timebase.EDGE / 2, level)]
    return points + [(t_end, points[-1][1])]


def test_tone_command_on_a_known_bench(tmp_path, stim):
    window = timebase.tone_window()
    t = np.arange(0, window.t_stop + 0.5e-9, 5e-12)
    streams = dict(np.load(stim / "tone_streams.npz"))
    t_load, v_load = slots.load_waveform(streams, network.matched(), slots.HANN_TAPS)

    # Gate the data: I moves 100 ps after p0 or p2 falls, Q 60 ps after p1 or p3 falls
    delay = timebase.SAMPLE_DELAY
    phases = {f"p{k}": shifted(stimulus.phase_points(k, window.t_stop), delay) for k in range(4)}
    slots_count = int(window.t_stop / SLOT)
    i_moves = [timebase.T_START + (2 * n + 1) * SLOT + delay + 100e-12 for n in range(slots_count // 2)]
    q_moves = [timebase.T_START + (2 * n + 2) * SLOT + delay + 60e-12 for n in range(slots_count // 2)]
    columns = {"vload": np.interp(t, t_load, 1.2 * v_load)}
    columns["i_data"] = np.interp(t, *zip(*toggles(i_moves, window.t_stop + 1e-9))) * VDD
    columns["q_data"] = np.interp(t, *zip(*toggles(q_moves, window.t_stop + 1e-9))) * VDD
    for name, points in phases.items():
        columns[name] = np.interp(t, *zip(*points)) * VDD
    write_wave(tmp_path / "tone.wave", t, columns)

    result = run_measure("tone", "--dir", str(tmp_path), "--stim", str(stim))
    assert result.returncode == 0
    values = figures(result.stdout)
    assert set(values) == {"pout_dbm", "image_dbc", "nr_db", "setup_i_ps", "hold_i_ps",
                           "setup_q_ps", "hold_q_ps"}
    assert values["hold_i_ps"] == pytest.approx(100, abs=0.5)
    assert values["setup_i_ps"] == pytest.approx(SLOT * 1e12 - 100, abs=0.5)
    assert values["hold_q_ps"] == pytest.approx(60, abs=0.5)
    assert values["setup_q_ps"] == pytest.approx(SLOT * 1e12 - 60, abs=0.5)
    assert values["image_dbc"] > 35
    assert 18 < values["nr_db"] < 30

    # Compare the tone with the fundamental of a slot pair +1, -1 in four, sin(pi/4) 4/pi
    taps = np.array(slots.HANN_TAPS) / 40
    fir = abs(np.sum(taps * np.exp(-2j * np.pi * timebase.F_TONE * timebase.T_SAMPLE * np.arange(9))))
    h = abs(network.matched().transfer(timebase.F_CARRIER + timebase.F_TONE))
    amplitude = 1.2 * 0.7 * np.sin(np.pi / 4) * 4 / np.pi * fir * h
    expected = 10 * np.log10(amplitude**2 / 100 / 1e-3)
    print(f"tone power {values['pout_dbm']:.3f} dBm, expected {expected:.3f} dBm")
    assert values["pout_dbm"] == pytest.approx(expected, abs=0.15)


def test_wake_command_on_a_known_envelope(tmp_path, stim):
    window = timebase.wake_window()
    t = np.arange(window.t_rec0 - 1e-9, window.t_stop + 0.2e-9, 4e-12)
    x = np.clip(t - timebase.WAKE_EN - 10e-9, 0, None)
    vload = 0.6 * (1 - np.exp(-x / 2e-9)) * np.cos(2 * np.pi * timebase.F_CARRIER * t)
    en = np.interp(t, [t[0], timebase.WAKE_EN - 20e-12, timebase.WAKE_EN + 20e-12, t[-1]], [0, 0, VDD, VDD])
    write_wave(tmp_path / "wake.wave", t, {"vload": vload, "en": en})
    result = run_measure("wake", "--dir", str(tmp_path), "--stim", str(stim))
    assert result.returncode == 0
    expected = 10 + 2 * np.log(1 / (1 - 10 ** (-1 / 20))) + timebase.PERIOD * 1e9 / 2
    assert figures(result.stdout)["t_wake_ns"] == pytest.approx(expected, abs=0.15)


def test_print_figures_prints_none_when_one_is_not_finite(capsys):
    from benchlib.wave import print_figures
    assert print_figures({"a_db": 1.23456, "b_db": -2.0}, "check") == 0
    assert capsys.readouterr().out == "a_db = 1.2346\nb_db = -2.0000\n"
    assert print_figures({"a_db": 1.0, "b_db": float("nan")}, "check") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "check: b_db is not finite" in captured.err
