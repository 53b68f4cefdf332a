"""Stimulus tests"""

import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benchlib import dsm, measure, stimulus, timebase

SLOT = timebase.SLOT
PERIOD = timebase.PERIOD
T0 = timebase.T_START
ROOT = Path(__file__).resolve().parents[1]


def level(points, t):
    times, levels = zip(*points)
    return np.interp(t, times, levels)


def crossing_times(points, rising):
    """50 % crossings of a PWL made of 0/1 points."""
    result = []
    for (ta, la), (tb, lb) in zip(points, points[1:]):
        if la != lb and (lb > la) == rising:
            result.append((ta + tb) / 2)
    return np.array(result)


def edge_widths(points):
    return np.array([tb - ta for (ta, la), (tb, lb) in zip(points, points[1:]) if la != lb])


def test_phases_are_quarter_period_pulses():
    t_stop = 12e-9
    for k in range(4):
        points = stimulus.phase_points(k, t_stop)
        rises = crossing_times(points, True)
        falls = crossing_times(points, False)
        expected = T0 + k * SLOT + np.arange(rises.size) * PERIOD
        print(f"ph{k}: {rises.size} pulses, first rise {rises[0] * 1e9:.4f} ns")
        assert rises.size >= 9
        assert np.allclose(rises, expected, atol=1e-15)
        assert np.allclose(falls - rises, SLOT, atol=1e-15)
        assert np.allclose(edge_widths(points), timebase.EDGE, atol=1e-15)
        assert level(points, expected[2] + SLOT / 2) == 1
        assert level(points, expected[2] - SLOT / 2) == 0
        assert level(points, expected[2] + 1.5 * SLOT) == 0
        assert level(points, T0 - 0.1e-9) == 0


def test_only_one_phase_is_high_at_a_time():
    t = np.linspace(0, 12e-9, 20001)
    total = sum(level(stimulus.phase_points(k, 12.5e-9), t) for k in range(4))
    assert total.max() == pytest.approx(1.0)


def test_clk450_rises_with_ph0():
    points = stimulus.clk450_points(12e-9)
    rises = crossing_times(points, True)
    falls = crossing_times(points, False)
    assert np.allclose(rises, T0 + 2 * PERIOD * np.arange(rises.size), atol=1e-15)
    assert np.allclose(falls - rises[:falls.size], PERIOD, atol=1e-15)
    ph0_rises = crossing_times(stimulus.phase_points(0, 12e-9), True)
    assert np.all(np.min(np.abs(rises[:, None] - ph0_rises[None, :]), axis=1) < 1e-15)


@pytest.mark.parametrize("sample_delay", [150e-12, 220e-12])
def test_streams_change_a_slot_from_their_sampling_edge(sample_delay):
    bits = np.array([1, -1, -1, 1, -1, 1, 1, 1, -1])
    m = np.arange(bits.size)
    i_points = stimulus.stream_points(bits, timebase.i_change(m, sample_delay), 10e-9)
    q_points = stimulus.stream_points(bits, timebase.q_change(m, sample_delay), 10e-9)
    changes = np.flatnonzero(np.diff(bits) != 0) + 1
    for name, points, offset in (("din_i", i_points, 0), ("din_q", q_points, 1)):
        edges = np.sort(np.concatenate([crossing_times(points, True), crossing_times(points, False)]))
        expected = T0 + (2 * changes + offset) * SLOT + sample_delay
        print(f"{name}: first change {edges[0] * 1e9:.4f} ns with sample delay {sample_delay * 1e12:.0f} ps")
        assert np.allclose(edges, expected, atol=1e-15)
        assert np.allclose(edge_widths(points), timebase.EDGE, atol=1e-15)

        # Check each sample at its own sampling edge
        sampling = T0 + (2 * m + 1 + offset) * SLOT + sample_delay
        assert np.array_equal(level(points, sampling), (bits > 0).astype(float))


def test_q_is_sent_one_slot_after_i():
    count = 128 * 8
    m = np.arange(count)
    assert np.allclose(timebase.q_send(m) - timebase.i_send(m), SLOT, atol=1e-18)
    assert np.allclose(np.diff(timebase.i_send(m)), timebase.T_SAMPLE, atol=1e-18)

    # Compare the tone phasors of the bit streams at their send times
    def phase_error(i_bits, q_bits):
        wb = 2 * np.pi * timebase.F_TONE
        x_i = np.sum(i_bits * np.exp(-1j * wb * timebase.i_send(m)))
        x_q = np.sum(q_bits * np.exp(-1j * wb * timebase.q_send(m)))
        return np.degrees(np.angle(x_q / x_i / -1j))

    i_bits, q_bits = dsm.tone_streams(count)
    error = phase_error(i_bits, q_bits)
    print(f"Q against I at their send times: {error:.3f} degrees from quadrature")
    assert abs(error) < 0.3

    # Streams taken at one instant must fail the same check
    i_in, _ = dsm.tone_inputs(count + dsm.PREROLL, start=-dsm.PREROLL)
    q_same = dsm.modulate(0.7 * np.sin(2 * np.pi * timebase.F_TONE * timebase.T_SAMPLE
                                       * np.arange(-dsm.PREROLL, count)))[dsm.PREROLL:]
    assert abs(phase_error(i_bits, q_same)) > 1.0


def test_written_files(tmp_path):
    lines = []
    windows = stimulus.write(tmp_path, report=lines.append)
    print("\n".join(lines))
    assert len(lines) == len(stimulus.KINDS) + 2

    # Check the includes
    for kind in stimulus.KINDS:
        text = (tmp_path / f"{kind}.inc").read_text()
        nodes = re.findall(r"^V(\S+) (\S+) 0 PWL\(", text, flags=re.M)
        expected = set(stimulus.NODES) | ({"rst_n_s", "en_s"} if kind in ("wake", "sleep") else set())
        assert {node for _, node in nodes} == expected
        values = re.findall(r"n (\S+?)(?=[ )\n])", text)
        assert set(values) == {"0", "{vdd}"}
        assert text.count("(") == text.count(")") == len(expected)

    # Check the times
    params = dict(re.findall(r"^\.param (\w+)=(\S+)$", (tmp_path / "times.inc").read_text(), flags=re.M))
    names = {"t_start", "t_release", "t_en_wake"} | {f"{time}_{kind}" for kind in stimulus.KINDS
                                         for time in ("t_stop", "t_rec0", "t_rec1")}
    assert set(params) == names
    assert float(params["t_rec1_tone"]) - float(params["t_rec0_tone"]) == pytest.approx(
        64 * PERIOD, abs=1e-18)
    assert float(params["t_stop_carrier"]) == pytest.approx(30.5e-9, abs=1e-18)
    assert float(params["t_rec0_tone"]) == pytest.approx(T0 + 11 * PERIOD, abs=1e-18)
    assert measure.load_times(tmp_path, "tone") == pytest.approx(
        (windows["tone"].t_rec0, windows["tone"].t_rec1), abs=1e-18)
    json.loads((tmp_path / "bench_times.json").read_text())

    # Check the streams
    streams = measure.load_streams(tmp_path)
    assert set(np.unique(streams["i"])) == {-1, 1}
    assert streams["t_i"][-1] > windows["tone"].t_stop


def test_ngspice_reads_the_includes(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the includes"
    stimulus.write(tmp_path / "stim", report=print)

    # Take p0 minus p2 as the load: fundamental 1.2 V * 4 sin(pi/4) / pi * sinc(40 ps / T)
    deck = tmp_path / "carrier.cir"
    deck.write_text(f"""* include check
.param vdd=1.2
.include {tmp_path}/stim/times.inc
.include {tmp_path}/stim/carrier.inc
.tran 5p {{t_stop_carrier}}
.control
set wr_singlescale
set wr_vecnames
run
let vload = v(ph0_s) - v(ph2_s)
let gp = 0.6 + 0 * v(ph0_s)
let gn = 0.6 + 0 * v(ph0_s)
wrdata {tmp_path}/carrier.wave vload gp gn
.endc
.end
""")
    subprocess.run([ngspice, "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    amplitude = 1.2 * 4 * np.sin(np.pi / 4) / np.pi * np.sinc(timebase.EDGE / PERIOD)
    expected = 10 * np.log10(amplitude**2 / 100 / 1e-3)
    result = subprocess.run(["python3", "-m", "benchlib.measure", "carrier", "--dir", str(tmp_path),
                             "--stim", str(tmp_path / "stim"), "--vdd", "1.2"],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figure = float(re.search(r"^pout_dbm = (\S+)$", result.stdout, flags=re.M).group(1))
    assert figure == pytest.approx(expected, abs=0.02)


def test_sleep_clocks_freeze_at_the_sixth_edge_after_en_falls():
    window = timebase.sleep_window()
    sources = stimulus.bench_points("sleep", window, timebase.SAMPLE_DELAY)
    en_fall = crossing_times(sources["en_s"], rising=False)
    assert en_fall == pytest.approx([timebase.sleep_en_off()])
    clk_rises = np.array(crossing_times(sources["clk450_s"], rising=True))
    before = clk_rises[clk_rises < en_fall[0]]
    after = clk_rises[clk_rises > en_fall[0]]
    print(f"en falls {(en_fall[0] - before[-1]) * 1e12:.1f} ps after an edge; "
          f"{after.size} edges follow before the clocks freeze")
    assert en_fall[0] - before[-1] == pytest.approx(timebase.EN_AFTER_EDGE, abs=1e-15)
    assert after.size == timebase.SLEEP_STOP_EDGES

    # Frozen with ph0 and clk450 high, every other phase low
    t_freeze = timebase.sleep_freeze()
    assert t_freeze - after[-1] == pytest.approx(timebase.SLEEP_FREEZE_AFTER, abs=1e-15)
    for node, high in (("ph0_s", 1), ("ph1_s", 0), ("ph2_s", 0), ("ph3_s", 0), ("clk450_s", 1)):
        points = sources[node]
        assert points[-1][1] == high
        assert all(t <= t_freeze + 1e-15 for t, _ in points[:-1])
        assert level(points, t_freeze + 1e-9) == high


def test_a_clock_never_freezes_mid_edge():
    points = stimulus.clk450_points(10e-9)
    rise = crossing_times(points, rising=True)[1]
    with pytest.raises(ValueError, match="mid-edge"):
        stimulus.frozen(points, rise, 10e-9)
    assert stimulus.frozen(points, rise + 0.1e-9, 10e-9)[-1] == (10e-9, 1)
    assert stimulus.frozen(points, rise - 0.1e-9, 10e-9)[-1] == (10e-9, 0)


def test_wake_phases_start_before_en():
    window = timebase.wake_window()
    sources = stimulus.bench_points("wake", window, timebase.SAMPLE_DELAY)
    first = crossing_times(sources["ph0_s"], rising=True)[0]
    en_rise = crossing_times(sources["en_s"], rising=True)[0]
    print(f"phases start {(en_rise - first) * 1e9:.3f} ns before en")
    assert 3 * timebase.PERIOD <= en_rise - first < 4 * timebase.PERIOD
    clk_rises = np.array(crossing_times(sources["clk450_s"], rising=True))
    assert en_rise - clk_rises[clk_rises < en_rise][-1] == pytest.approx(timebase.EN_AFTER_EDGE, abs=1e-15)
    assert crossing_times(sources["rst_n_s"], rising=True)[0] == pytest.approx(timebase.WAKE_RESET_RELEASE)


def test_clk450_sleeps_between_the_hold_and_the_burst():
    window = timebase.wake_window()
    sources = stimulus.bench_points("wake", window, timebase.SAMPLE_DELAY)
    rises = np.array(crossing_times(sources["clk450_s"], rising=True))
    gap = np.diff(rises).max()
    hold_end = timebase.WAKE_RESET_RELEASE + (timebase.BENCH_RESET_HOLD_CYCLES + 4) * 2 * timebase.PERIOD
    print(f"clk450 stops {rises[rises < timebase.WAKE_EN].max() * 1e9:.1f} ns, longest gap {gap * 1e9:.1f} ns")
    asleep = timebase.clock_sleep(timebase.WAKE_RESET_RELEASE)
    assert rises[0] < hold_end < asleep
    assert (rises < asleep).sum() >= timebase.BENCH_RESET_HOLD_CYCLES + 4
    assert gap > 1e-6
    assert timebase.clock_on(timebase.WAKE_EN) <= rises[rises > asleep][0] < timebase.WAKE_EN
