"""Block bench check and stimulus tests"""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benchlib import timebase

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks"
SLOT = timebase.SLOT
EDGE = timebase.EDGE
PS = 1e-12
VDD = 1.2


def script(name):
    spec = importlib.util.spec_from_file_location(f"blocks_{name}", BLOCKS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


chaincheck = script("chaincheck")
sleepcheck = script("sleepcheck")
idlecheck = script("idlecheck")
blockstim = script("blockstim")
iqcheck = script("iqcheck")
mismatch = script("mismatch")


def run(module, args, capsys):
    capsys.readouterr()
    code = module.main([str(arg) for arg in args])
    out = capsys.readouterr().out
    print(out)
    return code, out


def logic(t, edges, start_high=False):
    """Level on the times t with 40 ps ramps centred on the given 50 % crossings, which alternate."""
    level = np.full(t.size, 1.0 if start_high else 0.0)
    sign = -1.0 if start_high else 1.0
    for edge in sorted(edges):
        level += sign * np.clip((t - edge + EDGE / 2) / EDGE, 0, 1)
        sign = -sign
    return VDD * level


def trapezoid(t, centre, depth, flat=30 * PS, ramp=20 * PS):
    return depth * np.clip((flat + ramp - np.abs(t - centre)) / ramp, 0, 1)


def write_table(path, t, columns):
    names = " ".join(["time", *columns])
    np.savetxt(path, np.column_stack([t, *columns.values()]), fmt="%.9e", header=names, comments=" ")
    return path


def figure(pattern, text):
    match = re.search(pattern, text, flags=re.M)
    assert match, f"no line matches {pattern!r}"
    return [float(value) for value in match.groups()]


def bad_tables(tmp_path, columns):
    """Empty, garbled, truncated, absent tables and one without the last column, each with the reader's message."""
    header = " time " + " ".join(columns)
    zeros = " ".join(["0"] * len(columns))
    garbled = " ".join(["0"] * (len(columns) - 1) + ["1.2x"])
    short = " time " + " ".join(columns[:-1])
    cases = {
        "empty": ("", "wave file is empty"),
        "garbled": (f"{header}\n 0 {zeros}\n 1e-9 {garbled}\n", "garbled.txt:3: not a number"),
        "truncated": (f"{header}\n 0 {zeros}\n 1e-9 0\n", f"truncated.txt:3: 2 fields, expected {len(columns) + 1}"),
        "missing": (f"{short}\n 0 {zeros[2:]}\n 1e-9 {zeros[2:]}\n", f"missing column.*{re.escape(columns[-1])}"),
    }
    paths = {}
    for name, (text, message) in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        paths[name] = (path, message)
    paths["absent"] = (tmp_path / "absent.txt", "wave file not found")
    return paths


# Chain bench: phases from 1 ns, p phases 250 ps later, flip-flop clocks 211 ps after ph1, ph3 (I) and
# ph0, ph2 (Q), clock to q 95 to 135 ps over the slices, NAND inputs 20 ps (I) and 30 ps (Q) after q,
# outputs 200 ps after each slot starts and rfn 0.3 ps per slice behind rfp
T0 = 1e-9
T_END = 17e-9
DP = 250 * PS
DS = 211 * PS
LATENCY = 200 * PS
BUFFER = {"i": 20 * PS, "q": 30 * PS}
RULE = (lambda i, q: i, lambda i, q: not q, lambda i, q: not i, lambda i, q: q)


def clock_to_q(k, order):
    return (90 + 5 * (k if order > 0 else 10 - k)) * PS


def skew(k, order):
    return 0.3 * (k if order > 0 else 10 - k) * PS


def value_at(edges, t, start_high=False):
    """Logic value of an edge list at time t."""
    return bool((np.searchsorted(edges, t) + start_high) % 2)


def stream_edges(changes, bits):
    previous = 0
    edges = []
    for time, bit in zip(changes, bits):
        if bit != previous:
            edges.append(time)
            previous = bit
    return edges


def chain_edges(order=1, late_slice=None):
    """Edge lists of the chain bench; late_slice moves that slice's I data 250 ps later, into a p2 pulse."""
    rng = np.random.default_rng(5)
    edges = {}
    rises = {}

    # Phases and flip-flop clocks
    for k in range(4):
        starts = T0 + k * SLOT + 4 * SLOT * np.arange(20)
        starts = starts[starts + SLOT + EDGE < T_END]
        rises[k] = starts
        edges[f"ph{k}"] = [t + d for t in starts for d in (0, SLOT)]
        edges[f"p{k}"] = [t + DP + d for t in starts for d in (0, SLOT)]
    clocks = {"i": np.sort(np.concatenate([rises[1], rises[3]])) + DS,
              "q": np.sort(np.concatenate([rises[0], rises[2]])) + DS}
    clocks = {line: c[c + SLOT + EDGE < T_END] for line, c in clocks.items()}
    edges["clk_i"] = [t + d for t in clocks["i"] for d in (0, SLOT)]
    edges["clk_q"] = [t + d for t in clocks["q"] for d in (0, SLOT)]

    # Streams and the flip-flop chain
    data = {}
    for line, first in (("i", 2), ("q", 1)):
        changes = T0 + first * SLOT + DS + 2 * SLOT * np.arange(60)
        changes = changes[changes + EDGE < T_END]
        bits = rng.integers(0, 2, changes.size)
        edges[f"din_{line}"] = stream_edges(changes, bits)
        sampled = [value_at(edges[f"din_{line}"], c) for c in clocks[line]]
        for k in range(1, 10):
            held = [sampled[m - k + 1] if m - k + 1 >= 0 else 0 for m in range(len(sampled))]
            q_edges = stream_edges(clocks[line] + clock_to_q(k, order), held)
            edges[f"q{line}{k}"] = q_edges
            buffer = BUFFER[line] + (250 * PS if line == "i" and k == late_slice else 0)
            data[line, k] = [t + buffer for t in q_edges]
            edges[f"xs{k}.{line}"] = data[line, k]
            edges[f"xs{k}.{line}b"] = data[line, k]

    # Outputs by the up-conversion rule, slot j starting at p{j % 4} rising
    for k in range(1, 10):
        slot_starts = T0 + DP + SLOT * np.arange(60)
        slot_starts = slot_starts[slot_starts + LATENCY + SLOT + EDGE < T_END]
        levels = [RULE[j % 4](value_at(data["i", k], t + SLOT / 2), value_at(data["q", k], t + SLOT / 2))
                  for j, t in enumerate(slot_starts)]
        rfp = stream_edges(slot_starts + LATENCY, levels)
        edges[f"rfp{k}"] = rfp
        edges[f"rfn{k}"] = [t + skew(k, order) for t in rfp]
    return edges


def starts_high(name):
    return bool(re.fullmatch(r"xs\d\.[iq]b|rfn\d", name))


def find_pulse(edges, shortest, longest, window=(8e-9, 16e-9)):
    """Index n of the first segment from edges[n] to edges[n + 1] with a length in the given range."""
    for n in range(len(edges) - 1):
        length = edges[n + 1] - edges[n]
        if window[0] < edges[n] < window[1] and shortest <= length <= longest:
            return n
    raise AssertionError("no such pulse in the synthetic chain")


def render_chain(path, edges, dips=(), bumps=(), power=5e-3):
    """Write the chain table; dips are (column, centre, depth) and bumps (column, centre, height)."""
    corners = [t + d for name, times in edges.items() if name.startswith("rf") for t in times
               for d in (-EDGE / 2, EDGE / 2)]
    corners += [c + d for _, c, _ in (*dips, *bumps) for d in (-50 * PS, -30 * PS, 0, 30 * PS, 50 * PS)]
    t = np.union1d(np.round(np.arange(0, T_END + 1 * PS, 10 * PS), 15), corners)
    columns = {name: logic(t, times, starts_high(name)) for name, times in edges.items()}
    for name, centre, depth in dips:
        columns[name] = columns[name] - trapezoid(t, centre, depth)
    for name, centre, height in bumps:
        columns[name] = columns[name] + trapezoid(t, centre, height)

    # Draw 5 mA inside the default window and ten times as much before it
    columns["vvdd#branch"] = np.where(t < 7e-9, -10 * power, -power)
    return write_table(path, t, columns)


@pytest.fixture(scope="module")
def chain():
    return {order: chain_edges(order) for order in (1, -1)}


def copy(edges):
    return {name: list(times) for name, times in edges.items()}


def shorten(edges, k, cut):
    """Move the end of a one-slot pulse of rfp{k} and rfn{k} earlier by cut."""
    n = find_pulse(edges[f"rfp{k}"], SLOT - 1 * PS, SLOT + 1 * PS)
    edges[f"rfp{k}"][n + 1] -= cut
    edges[f"rfn{k}"][n + 1] -= cut


def long_high(edges, k):
    """Middle of a high rfp{k} pulse of two slots or more."""
    rfp = edges[f"rfp{k}"]
    for n in range(0, len(rfp) - 1, 2):
        if 8e-9 < rfp[n] < 16e-9 and rfp[n + 1] - rfp[n] > 1.9 * SLOT:
            return (rfp[n] + rfp[n + 1]) / 2
    raise AssertionError("no long high pulse in the synthetic chain")


@pytest.mark.parametrize("order", [1, -1])
def test_chain_check_of_a_known_chain(tmp_path, capsys, chain, order):
    edges = copy(chain[order])
    first, last = (1, 9) if order > 0 else (9, 1)
    shorten(edges, first, 40 * PS)
    shorten(edges, last, 20 * PS)
    dips = [(f"rfp{first}", long_high(edges, first), 0.1), (f"rfp{last}", long_high(edges, last), 0.05)]
    code, out = run(chaincheck, [render_chain(tmp_path / "chain.txt", edges, dips), "--vdd", VDD], capsys)
    assert code == 0
    assert out.rstrip().endswith("chain: pass (0 failed checks)")

    # Check the clock buffer figures
    for clock in ("clk_i", "clk_q"):
        assert figure(rf"d_s {clock}: (\S+) ps", out) == pytest.approx([DS / PS], abs=0.1)
        assert figure(rf"{clock} high (\S+) ps of (\S+) ps", out) == pytest.approx([SLOT / PS, 2 * SLOT / PS], abs=0.1)
    for k in range(4):
        rise, fall, width = figure(rf"ph{k} to p{k}: rise (\S+) ps, fall (\S+) ps, width (\S+) ps", out)
        assert (rise, fall, width) == pytest.approx((DP / PS, DP / PS, SLOT / PS), abs=0.1)
        assert figure(rf"p{k}: first pulse (\S+) ps, narrowest (\S+) ps, highest level before it (\S+) mV", out) == \
            pytest.approx([SLOT / PS, SLOT / PS, 0], abs=0.1)

    # Check the shift, clock to q and margins of both lines
    for line in ("i", "q"):
        errors, samples = figure(rf"{line} line: (\d+) errors in (\d+) samples", out)
        assert (errors, samples) == (0, 144)
        low, high, setup, hold = figure(rf"{line} line: clock to q (\S+) to (\S+) ps, set-up margin (\S+) ps, "
                                        rf"hold margin (\S+) ps", out)
        buffer = BUFFER[line] / PS
        assert (low, high) == pytest.approx((95, 135), abs=0.1)
        assert setup == pytest.approx((SLOT + DP - DS) / PS - 135 - buffer, abs=0.1)
        assert hold == pytest.approx((DS - DP) / PS + 95 + buffer, abs=0.1)

    # Check the outputs
    assert figure(r"worst edge (\S+) ps at 20-80 %, (\S+) ps at 10-90 %", out) == pytest.approx([24, 32], abs=0.1)
    assert figure(r"worst rfp to rfn crossing (\S+) ps", out) == pytest.approx([0.3 * 9], abs=0.05)
    assert figure(r"deepest dip while high (\S+) mV, shortest pulse (\S+) ps", out) == \
        pytest.approx([100, SLOT / PS - 40], abs=0.1)
    errors, count, latency = figure(r"up-conversion: (\d+) errors in (\d+) slots, phase to output latency (\S+) ps", out)
    assert (errors, count) == (0, 5 * 4 * 9)
    assert latency == 5 * np.ceil((LATENCY - SLOT / 2) / (5 * PS))
    assert figure(r"supply power (\S+) mW", out) == pytest.approx([6.0], abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_chain_check_takes_the_widest_skew_in_either_order(tmp_path, capsys, chain, order):
    code, out = run(chaincheck, [render_chain(tmp_path / "chain.txt", chain[order]), "--vdd", VDD], capsys)
    assert code == 0
    assert figure(r"worst rfp to rfn crossing (\S+) ps", out) == pytest.approx([0.3 * 9], abs=0.05)
    assert figure(r"deepest dip while high (\S+) mV, shortest pulse (\S+) ps", out) == \
        pytest.approx([0, SLOT / PS], abs=0.1)


def test_chain_check_fails_on_data_inside_a_phase_pulse(tmp_path, capsys):
    # Slice 5 moves its I data 250 ps later, 68.2 ps into a p2 pulse and 209.6 ps before it ends
    edges = chain_edges(late_slice=5)
    code, out = run(chaincheck, [render_chain(tmp_path / "chain.txt", edges), "--vdd", VDD], capsys)
    assert code == 1
    change = DS + clock_to_q(5, 1) + BUFFER["i"] + 250 * PS
    _, _, setup, hold = figure(r"i line: clock to q (\S+) to (\S+) ps, set-up margin (\S+) ps, hold margin (\S+) ps", out)
    assert setup == pytest.approx((SLOT + DP - change) / PS, abs=0.1)
    assert hold == pytest.approx((change - 2 * SLOT - DP) / PS, abs=0.1)
    assert setup < 0 and hold < 0
    assert "chain: FAIL (1 failed checks)" in out


# A phase without pulses leaves its mean delays empty, which numpy warns about.
@pytest.mark.filterwarnings("ignore:Mean of empty slice:RuntimeWarning")
@pytest.mark.parametrize("fault, message", [
    ("narrow p2", r"p2: first pulse 277.8 ps, narrowest 236.1 ps"),
    ("runt on p0", r"p0: first pulse 277.8 ps, narrowest 277.8 ps, highest level before it 200 mV"),
    ("no p3", r"p3: 0 rising edges, too few"),
    ("shift error", r"i line: 1 errors in \d+ samples"),
    ("swapped rfp3", r"up-conversion: [1-9]\d* errors"),
    ("short pulse", r"shortest pulse 197.8 ps"),
    ("stuck rfn6", r"rfn6 never crosses 0.60 V"),
])
def test_chain_check_fails_on_a_faulty_chain(tmp_path, capsys, chain, fault, message):
    edges = copy(chain[1])
    bumps = []
    if fault == "narrow p2":
        edges["p2"][13] -= 0.15 * SLOT
    elif fault == "runt on p0":
        bumps.append(("p0", 0.5e-9, 0.2))
    elif fault == "no p3":
        edges["p3"] = []
    elif fault == "shift error":
        clock = edges["clk_i"][2 * 20]
        edges["qi5"] = sorted(edges["qi5"] + [clock + 150 * PS, clock + SLOT + 100 * PS])
    elif fault == "short pulse":
        shorten(edges, 4, 80 * PS)
    elif fault == "stuck rfn6":
        edges["rfn6"] = []
    path = render_chain(tmp_path / "chain.txt", edges, bumps=bumps)
    if fault == "swapped rfp3":
        write_swapped(path, "rfp3", "rfn3")
    code, out = run(chaincheck, [path, "--vdd", VDD], capsys)
    assert re.search(message, out)
    assert code == 1
    assert re.search(r"^chain: FAIL \([1-9]\d* failed checks\)$", out, flags=re.M)


def write_swapped(path, a, b):
    """Swap two columns' names in a table's header."""
    header, rest = path.read_text().split("\n", 1)
    names = header.split()
    first, second = names.index(a), names.index(b)
    names[first], names[second] = b, a
    path.write_text(" " + " ".join(names) + "\n" + rest)


def test_chain_check_fails_on_bad_tables(tmp_path, capsys):
    for name, (path, message) in bad_tables(tmp_path, list(chaincheck.COLUMNS)).items():
        code, out = run(chaincheck, [path, "--vdd", VDD], capsys)
        assert code == 1, name
        assert re.search(rf"^chain: FAIL, .*{message}", out, flags=re.M), name


def test_chain_check_fails_on_a_record_shorter_than_the_window(tmp_path, capsys, chain):
    path = render_chain(tmp_path / "chain.txt", chain[1])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if line.startswith(" time") or float(line.split()[0]) < 12e-9))
    code, out = run(chaincheck, [path, "--vdd", VDD], capsys)
    assert code == 1
    assert "does not cover the window from 7.0 to 16.5 ns" in out


def test_chain_check_runs_as_a_command_from_any_folder(tmp_path, chain):
    path = render_chain(tmp_path / "chain.txt", chain[1])
    result = subprocess.run(["python3", str(BLOCKS / "chaincheck.py"), path.name, "--vdd", str(VDD)],
                            capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.rstrip().endswith("chain: pass (0 failed checks)")
    result = subprocess.run(["python3", str(BLOCKS / "chaincheck.py"), "absent.txt", "--vdd", str(VDD)],
                            capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "chain: FAIL, absent.txt: wave file not found" in result.stdout


# Sleep bench: 2 us asleep, dynamic nodes from mid-rail to alternate rails with a 20 ns time constant,
# supply current 50 uA for the first microsecond, then 1 uA rising to 3 uA over the last 0.5 us
def sleep_table(path, finals=None, end=2e-6, changes=None):
    t = np.round(np.arange(0, end + 0.5e-9, 1e-9), 15)
    columns = {}
    for n, name in enumerate(sleepcheck.DYNAMIC):
        final = (finals or {}).get(name, VDD * (n % 2))
        columns[name] = final + (VDD / 2 - final) * np.exp(-t / 20e-9)
    for name in sleepcheck.CLOCKS:
        columns[name] = logic(t, [0.1e-6, 0.1e-6 + SLOT])
    columns["sleep"] = logic(t, [5e-9])
    for k in range(1, 10):
        high = k in (3, 4, 5)
        columns[f"rfp{k}"] = np.full(t.size, VDD * high)
        columns[f"rfn{k}"] = np.full(t.size, VDD * (not high))
    columns["vvdd#branch"] = -1e-6 - 2e-6 * np.clip((t - 1.5e-6) / 0.5e-6, 0, 1) - 50e-6 * (t < 1e-6)
    for name, value in (changes or {}).items():
        columns[name] = value(t) if callable(value) else np.full(t.size, value)
    return write_table(path, t, columns)


@pytest.mark.parametrize("finals, farthest", [
    ({"xs2.xffi.y": 0.03, "xs8.xffq.x": VDD - 0.05}, "xs8.xffq.x"),
    ({"xs2.xffi.y": VDD - 0.05, "xs8.xffq.x": 0.03}, "xs2.xffi.y"),
])
def test_sleep_of_a_known_bench(tmp_path, capsys, finals, farthest):
    path = sleep_table(tmp_path / "sleep.txt", finals)
    code, out = run(sleepcheck, [path, "--vdd", VDD], capsys)
    assert code == 0
    assert figure(r"vddd current (\S+) uA from 1.5 us to (\S+) us", out) == pytest.approx([2.0, 2.0], abs=0.005)
    assert f"farthest dynamic node from a rail 50.0 mV ({farthest})" in out
    assert out.rstrip().endswith("sleep: pass (0 failed checks)")

    # Average from 1.25 us: (1 uA for 0.25 us, 2 uA on average for 0.5 us) / 0.75 us
    code, out = run(sleepcheck, [path, "--vdd", VDD, "--settle", 1.25], capsys)
    assert code == 0
    assert figure(r"vddd current (\S+) uA", out) == pytest.approx([5 / 3], abs=0.005)


def pulses_after(start):
    return lambda t: logic(t, [start + n * 2 * SLOT + d for n in range(20) for d in (0, SLOT)])


@pytest.mark.parametrize("finals, changes, message", [
    ({"xs5.xffq.s": VDD / 2}, {}, r"farthest dynamic node from a rail 600.0 mV \(xs5.xffq.s\)"),
    ({"xs5.xffq.s": VDD + 0.3}, {}, r"farthest dynamic node from a rail 300.0 mV \(xs5.xffq.s\)"),
    ({"xs9.xffi.x": -0.3}, {}, r"farthest dynamic node from a rail 300.0 mV \(xs9.xffi.x\)"),
    ({}, {"p2": pulses_after(1.6e-6)}, "p2 is not low"),
    ({}, {"clk_q": pulses_after(1.9e-6)}, "clk_q is not low"),
    ({}, {"sleep": lambda t: logic(t, [5e-9, 1.9e-6])}, "sleep is not high"),
    ({}, {"rfp4": 0.0, "rfn4": VDD}, "tap 4 does not hold its idle level"),
    ({}, {"rfn1": 0.0}, "tap 1 does not hold its idle level"),
    ({}, {"rfp7": VDD}, "tap 7 does not hold its idle level"),
])
def test_sleep_fails_on_a_faulty_bench(tmp_path, capsys, finals, changes, message):
    code, out = run(sleepcheck, [sleep_table(tmp_path / "sleep.txt", finals, changes=changes), "--vdd", VDD], capsys)
    assert re.search(message, out)
    assert code == 1
    assert "sleep: FAIL (1 failed checks)" in out


def test_sleep_fails_on_bad_tables(tmp_path, capsys):
    for name, (path, message) in bad_tables(tmp_path, list(sleepcheck.COLUMNS)).items():
        code, out = run(sleepcheck, [path, "--vdd", VDD], capsys)
        assert code == 1, name
        assert re.search(rf"^sleep: FAIL, .*{message}", out, flags=re.M), name


def test_sleep_fails_without_dynamic_nodes(tmp_path, capsys):
    path = sleep_table(tmp_path / "sleep.txt")
    table = np.loadtxt(path, skiprows=1)
    names = path.read_text().split("\n", 1)[0].split()
    keep = [n for n, name in enumerate(names) if name not in sleepcheck.DYNAMIC]
    write_table(path, table[:, 0], {names[n]: table[:, n] for n in keep[1:]})
    code, out = run(sleepcheck, [path, "--vdd", VDD], capsys)
    assert code == 1
    assert "sleep: FAIL" in out and "missing column(s) xs1.xffi.s" in out


@pytest.mark.parametrize("end", [1.2e-6, 1.5e-6])
def test_sleep_fails_when_the_run_ends_before_the_average(tmp_path, capsys, end):
    code, out = run(sleepcheck, [sleep_table(tmp_path / "sleep.txt", end=end), "--vdd", VDD], capsys)
    assert code == 1
    assert "sleep: FAIL, the run ends before the average starts" in out


# Up-conversion bench: phases from 1.25 ns to 11.5 ns, tap_en high from 2 to 9 ns, taps toggling
# each slot from 2.1 to 9.2 ns and idle otherwise
TAP_ON, TAP_OFF = 2e-9, 9e-9


def idle_table(path, changes=None, tap_en=(TAP_ON, TAP_OFF), bumps=()):
    t = np.round(np.arange(0, 12e-9 + 1 * PS, 10 * PS), 15)
    columns = {"tap_en": logic(t, tap_en)}
    for k in range(4):
        starts = 1.25e-9 + k * SLOT + 4 * SLOT * np.arange(12)
        columns[f"p{k}"] = logic(t, [s + d for s in starts[starts + SLOT < 11.5e-9] for d in (0, SLOT)])
    toggles = 2.1e-9 + SLOT * np.arange(26)
    for k, high in idlecheck.IDLE_HIGH.items():
        columns[f"rfp{k}"] = logic(t, toggles, high)
        columns[f"rfn{k}"] = logic(t, toggles, not high)
    for name, value in (changes or {}).items():
        columns[name] = value(t) if callable(value) else np.full(t.size, value)
    for name, centre, height in bumps:
        columns[name] = columns[name] + trapezoid(t, centre, height)
    return write_table(path, t, columns)


def last_phase_high():
    starts = [1.25e-9 + k * SLOT + 4 * SLOT * n for k in range(4) for n in range(12)]
    return max(s + SLOT for s in starts if s + SLOT < 11.5e-9)


@pytest.mark.parametrize("early, late", [(-0.05, -0.10), (-0.10, -0.05)])
def test_idle_of_a_known_bench(tmp_path, capsys, early, late):
    bumps = [("rfp4", 1.5e-9, early), ("rfp4", 10.5e-9, late), ("rfn4", 1.6e-9, 0.08), ("rfn4", 10.6e-9, 0.05),
             ("rfp1", 10.7e-9, 0.07)]
    code, out = run(idlecheck, [idle_table(tmp_path / "upmux.txt", bumps=bumps), "--vdd", VDD], capsys)
    assert code == 0

    # Count the samples after the first one with a phase above half (1.26 ns) up to the last with tap_en
    # below 10 % (1.98 ns), and from 0.5 ns after the last with tap_en high (9.01 ns) up to the one before
    # the last with a phase above half, 10 ps before the last phase falls
    count, = figure(r"idle: (\d+) samples with tap_en low and the phases running", out)
    expected = (1.98e-9 - 1.27e-9) / (10 * PS) + 1 + (last_phase_high() - 20 * PS - 9.51e-9) / (10 * PS) + 1
    assert count == pytest.approx(expected, abs=1)
    assert figure(r"tap 4 rfp held high, worst rfp (\S+) V, worst rfn (\S+) V", out) == pytest.approx([1.1, 0.08])
    assert figure(r"tap 5 rfp held high, worst rfp (\S+) V, worst rfn (\S+) V", out) == pytest.approx([1.2, 0.0])
    assert figure(r"tap 1 rfp held low, worst rfp (\S+) V, worst rfn (\S+) V", out) == pytest.approx([0.07, 1.2])
    assert out.rstrip().endswith("idle: pass (0 failed checks)")


@pytest.mark.parametrize("glitch, passes", [(9.3e-9, True), (9.7e-9, False)])
def test_idle_ignores_only_the_settle_time(tmp_path, capsys, glitch, passes):
    path = idle_table(tmp_path / "upmux.txt", {"rfp5": lambda t: logic(t, [glitch, glitch + 100 * PS], True)})
    code, out = run(idlecheck, [path, "--vdd", VDD], capsys)
    assert code == (0 if passes else 1)
    worst, = figure(r"tap 5 rfp held high, worst rfp (\S+) V", out)
    assert worst == pytest.approx(VDD if passes else 0.0)


@pytest.mark.parametrize("changes, tap_en, message", [
    ({"rfp1": VDD, "rfn1": 0.0}, (TAP_ON, TAP_OFF), "tap 1 rfp held low, worst rfp 1.200 V, worst rfn 0.000 V"),
    ({"rfp4": 0.0}, (TAP_ON, TAP_OFF), "tap 4 rfp held high, worst rfp 0.000 V, worst rfn 0.000 V"),
    ({"rfn5": VDD}, (TAP_ON, TAP_OFF), "tap 5 rfp held high, worst rfp 1.200 V, worst rfn 1.200 V"),
    ({}, (0.5e-9,), "no span to check"),
    ({f"p{k}": 0.0 for k in range(4)}, (TAP_ON, TAP_OFF), "no span to check"),
])
def test_idle_fails_on_a_faulty_bench(tmp_path, capsys, changes, tap_en, message):
    code, out = run(idlecheck, [idle_table(tmp_path / "upmux.txt", changes, tap_en), "--vdd", VDD], capsys)
    assert message in out
    assert code == 1
    assert re.search(r"^idle: FAIL", out, flags=re.M)


def test_idle_fails_on_bad_tables(tmp_path, capsys):
    for name, (path, message) in bad_tables(tmp_path, list(idlecheck.COLUMNS)).items():
        code, out = run(idlecheck, [path, "--vdd", VDD], capsys)
        assert code == 1, name
        assert re.search(rf"^idle: FAIL, .*{message}", out, flags=re.M), name


# Stimulus
def read_include(path):
    """Sources of a stimulus include as (times, 0/1 levels), and the resistors as (source node, node, ohms)."""
    text = path.read_text().replace("\n+ ", " ")
    sources = {}
    for name, node, body in re.findall(r"^V(\S+) (\S+) 0 PWL\((.*)\)$", text, flags=re.M):
        values = body.split()
        times = np.array([float(value.rstrip("n")) * 1e-9 for value in values[0::2]])
        levels = np.array([{"0": 0, "{vdd}": 1}[value] for value in values[1::2]])
        assert node == f"{name}_src"
        sources[name] = (times, levels)
    resistors = {name: (a, b, float(ohms)) for name, a, b, ohms in re.findall(r"^r(\S+) (\S+) (\S+) (\S+)$", text, flags=re.M)}
    return sources, resistors


def edges_of(points, rising=None):
    """50 % crossings of a 0/1 PWL, and the width of each edge."""
    times, levels = points
    assert np.all(np.diff(times) >= 0) and times[0] == 0
    step = np.flatnonzero(np.diff(levels) != 0)
    if rising is not None:
        step = step[(levels[step + 1] > levels[step]) == rising]
    return (times[step] + times[step + 1]) / 2, times[step + 1] - times[step]


def write_stimulus(tmp_path, capsys, *args):
    path = tmp_path / "stim.inc"
    code, out = run(blockstim, ["--out", path, *args], capsys)
    assert code == 0
    assert out.startswith(f"stimulus: wrote {path}, start ")
    return read_include(path)


def test_stimulus_reports_what_it_wrote(tmp_path, capsys):
    path = tmp_path / "stim.inc"
    code, out = run(blockstim, ["--out", path, "--stop", 17, "--delay", 211, "--start", 0.2,
                                "--seed", 4], capsys)
    assert code == 0
    assert out == f"stimulus: wrote {path}, start 0.2 ns, stop 17.0 ns, seed 4\n"


@pytest.mark.parametrize("start", [1.0, 0.2])
def test_stimulus_phases_are_quarter_period_pulses(tmp_path, capsys, start):
    sources, resistors = write_stimulus(tmp_path, capsys, "--stop", 17, "--delay", 211, "--start", start)
    assert set(sources) == {"ph0", "ph1", "ph2", "ph3", "din_i", "din_q", "clk_en"}
    for name in sources:
        assert resistors[name] == (f"{name}_src", name, 100.0)
    for k in range(4):
        rises, widths = edges_of(sources[f"ph{k}"], rising=True)
        falls, _ = edges_of(sources[f"ph{k}"], rising=False)
        expected = start * 1e-9 + k * SLOT + 4 * SLOT * np.arange(rises.size)
        print(f"ph{k}: {rises.size} pulses from {rises[0] * 1e9:.4f} ns")
        assert rises.size == np.count_nonzero(expected[0] + 4 * SLOT * np.arange(30) + SLOT + EDGE < 17e-9)
        assert rises == pytest.approx(expected, abs=0.01 * PS)
        assert falls - rises == pytest.approx(np.full(rises.size, SLOT), abs=0.01 * PS)
        assert widths == pytest.approx(np.full(rises.size, EDGE), abs=0.01 * PS)


@pytest.mark.parametrize("delay", [111, 211])
def test_stimulus_streams_change_a_slot_after_their_sampling_edge(tmp_path, capsys, delay):
    sources, _ = write_stimulus(tmp_path, capsys, "--stop", 17, "--delay", delay, "--seed", 3)
    rng = blockstim.random.Random(3)
    for name, first in (("din_i", 2), ("din_q", 1)):
        changes = 1e-9 + (first + 2 * np.arange(40)) * SLOT + delay * PS
        changes = changes[changes + EDGE < 17e-9]
        bits = [rng.randint(0, 1) for _ in changes]
        times, levels = sources[name]
        edges, widths = edges_of(sources[name])
        print(f"{name}: {edges.size} edges from {edges[0] * 1e9:.4f} ns, bits {''.join(map(str, bits))}")
        assert levels[0] == 0
        assert np.interp(changes + EDGE, times, levels) == pytest.approx(bits)
        assert np.interp(changes - EDGE, times, levels) == pytest.approx([0, *bits[:-1]])
        assert np.all(np.min(np.abs(edges[:, None] - changes[None, :]), axis=1) < 0.01 * PS)
        assert widths == pytest.approx(np.full(edges.size, EDGE), abs=0.01 * PS)


@pytest.mark.parametrize("args, high", [
    (("--enable", 0.5), [(0.47e-9, 0), (0.53e-9, 1), (17e-9, 1)]),
    (("--asleep",), [(0, 0), (17e-9, 0)]),
    ((), [(0, 1), (17e-9, 1)]),
])
def test_stimulus_clock_enable(tmp_path, capsys, args, high):
    sources, _ = write_stimulus(tmp_path, capsys, "--stop", 17, "--delay", 211, *args)
    times, levels = sources["clk_en"]
    for t, level in high:
        assert np.interp(t, times, levels) == level
    rises, _ = edges_of(sources["clk_en"], rising=True)
    assert rises == pytest.approx([0.5e-9] if "--enable" in args else [], abs=0.01 * PS)


@pytest.mark.parametrize("hold", [0, 1])
def test_stimulus_held_streams_and_stopped_phases(tmp_path, capsys, hold):
    sources, _ = write_stimulus(tmp_path, capsys, "--stop", 2000, "--delay", 211, "--asleep", "--phase-stop", 0,
                                "--hold-data", hold)
    for name in ("din_i", "din_q"):
        times, levels = sources[name]
        assert levels[-1] == hold and edges_of(sources[name])[0].size == hold
    for k in range(4):
        assert set(sources[f"ph{k}"][1]) == {0}


def test_stimulus_phases_stop_with_whole_pulses(tmp_path, capsys):
    sources, _ = write_stimulus(tmp_path, capsys, "--stop", 12, "--delay", 211, "--phase-stop", 5)
    for k in range(4):
        falls, _ = edges_of(sources[f"ph{k}"], rising=False)
        rises, _ = edges_of(sources[f"ph{k}"], rising=True)
        print(f"ph{k}: last pulse ends at {falls[-1] * 1e9:.4f} ns")
        assert rises.size == falls.size
        assert 5e-9 - 4 * SLOT < falls[-1] < 5e-9 - EDGE


@pytest.mark.parametrize("args, message", [
    (["--stop", 17], "--delay"),
    (["--stop", 17, "--delay", 211, "--hold-data", 2], "--hold-data"),
    (["--stop", 17, "--delay", 300], "--delay must be within one slot"),
    (["--stop", 17, "--delay", -5], "--delay must be within one slot"),
    (["--stop", 0.5, "--delay", 211], "--stop must be after --start"),
    (["--stop", 17, "--delay", 211, "--start", 0.01], "--start must be at least"),
    (["--stop", 17, "--delay", 211, "--enable", 20], "--enable must be"),
    (["--stop", 17, "--delay", 211, "--phase-stop", -1], "--phase-stop must not be negative"),
    (["--stop", "x", "--delay", 211], "--stop"),
])
def test_stimulus_refuses_bad_arguments(tmp_path, capsys, args, message):
    with pytest.raises(SystemExit) as stop:
        blockstim.main([str(arg) for arg in ["--out", tmp_path / "stim.inc", *args]])
    error = capsys.readouterr().err
    print(error)
    assert stop.value.code == 2
    assert message in error
    assert not (tmp_path / "stim.inc").exists()


def test_stimulus_fails_on_an_unwritable_path(tmp_path, capsys):
    code = blockstim.main(["--out", str(tmp_path / "absent" / "stim.inc"), "--stop", "17", "--delay", "211"])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "stimulus: FAIL, cannot write" in error


# I/Q check: the chain bench with the edges that start Q slots, or those of the Q phases, moved
def q_slot_start(time):
    slot = int(round((time - T0 - DP - LATENCY) / SLOT))
    return slot % 2 == 1


def moved(edges, outputs=0.0, phases=0.0):
    edges = copy(edges)
    for k in range(1, 10):
        for side in ("rfp", "rfn"):
            edges[f"{side}{k}"] = [t + outputs if q_slot_start(t) else t for t in edges[f"{side}{k}"]]
    for k in (1, 3):
        edges[f"p{k}"] = [t + phases for t in edges[f"p{k}"]]
    return edges


def image_of_narrow_slots(shift):
    """Image of Q slots that start late by shift and end on time, so they narrow and the I slots widen."""
    half_turn = np.pi * 900e6 * shift
    ratio = np.sin(np.pi / 4 - half_turn) / np.sin(np.pi / 4 + half_turn)
    return ratio, 20 * np.log10(abs(1 + ratio) / abs(1 - ratio))


def test_iqcheck_of_a_balanced_chain(tmp_path, capsys, chain):
    code, out = run(iqcheck, [render_chain(tmp_path / "chain.txt", chain[1]), "--vdd", VDD], capsys)
    assert code == 0
    for k in range(4):
        rise, width = figure(rf"p{k}: rise (\S+) ps after its grid point, width (\S+) ps", out)
        assert (rise, width) == pytest.approx((DP / PS, SLOT / PS), abs=0.1)
    assert figure(r"Q phases against I phases: (\S+) ps", out) == pytest.approx([0], abs=0.05)
    assert figure(r"Q slot starts against I slot starts: (\S+) ps", out) == pytest.approx([0], abs=0.05)

    # A 40 ps ramp puts a quarter of each change in the 20 ps at either end of the slot
    for line in ("I", "Q"):
        own, before, after, both = figure(rf"{line} slots: own (\S+), before (\S+), after (\S+), "
                                          rf"both neighbours (\S+)", out)
        assert (own, before, after, both) == pytest.approx((1 - 40 / 277.8 / 4, 0.018, 0.018, 0), abs=0.003)
    ratio, angle = figure(r"Q over I at the carrier (\S+), (\S+) deg", out)
    assert (ratio, angle) == pytest.approx((1, 0), abs=0.002)
    assert figure(r"image of this I/Q error (\S+) dBc", out)[0] > 60
    assert out.rstrip().endswith("iqcheck: pass")


@pytest.mark.parametrize("shift", [5 * PS, -5 * PS, 10 * PS])
def test_iqcheck_measures_a_known_skew_in_either_direction(tmp_path, capsys, chain, shift):
    edges = moved(chain[1], outputs=shift, phases=shift / 2)
    code, out = run(iqcheck, [render_chain(tmp_path / "chain.txt", edges), "--vdd", VDD], capsys)
    assert code == 0
    assert figure(r"Q phases against I phases: (\S+) ps", out) == pytest.approx([shift / 2 / PS], abs=0.05)
    assert figure(r"Q slot starts against I slot starts: (\S+) ps", out) == pytest.approx([shift / PS], abs=0.1)
    ratio, image = image_of_narrow_slots(shift)
    measured, angle = figure(r"Q over I at the carrier (\S+), (\S+) deg", out)
    assert measured == pytest.approx(ratio, abs=0.002)
    assert angle == pytest.approx(0, abs=0.05)
    assert figure(r"image of this I/Q error (\S+) dBc", out) == pytest.approx([image], abs=0.5)

    # The late start moves a share of the slot before into each Q slot
    _, i_before, _ = figure(r"I slots: own (\S+), before (\S+), after (\S+), both", out)
    _, q_before, _ = figure(r"Q slots: own (\S+), before (\S+), after (\S+), both", out)
    assert q_before - i_before == pytest.approx(shift / SLOT / 2, abs=0.002)


def test_iqcheck_fails_on_swapped_outputs(tmp_path, capsys, chain):
    path = render_chain(tmp_path / "chain.txt", chain[1])
    write_swapped(path, "rfp4", "rfn4")
    code, out = run(iqcheck, [path, "--vdd", VDD], capsys)
    assert code == 1
    assert re.search(r"latency \d+ ps, [1-9]\d* slots in error", out)
    assert "iqcheck: FAIL, the outputs do not follow the up-conversion rule" in out


def test_iqcheck_fails_on_bad_tables(tmp_path, capsys):
    for name, (path, message) in bad_tables(tmp_path, list(iqcheck.COLUMNS)).items():
        code, out = run(iqcheck, [path, "--vdd", VDD], capsys)
        assert code == 1, name
        assert re.search(rf"^iqcheck: FAIL, .*{message}", out, flags=re.M), name


def test_iqcheck_fails_on_a_record_shorter_than_the_window(tmp_path, capsys, chain):
    path = render_chain(tmp_path / "chain.txt", chain[1])
    code, out = run(iqcheck, [path, "--vdd", VDD, "--window", 7, 18], capsys)
    assert code == 1
    assert "does not cover the window from 7.0 to 18.0 ns" in out


# Mismatch table: sample folders as signoff sim leaves them, with the measures' post.log
def sample_runs(tmp_path, carrier, tone, broken=None):
    """Carrier and tone sim folders; carrier and tone map a sample to its figures, or to a post.log text."""
    folders = {}
    for bench, samples in (("carrier", carrier), ("tone", tone)):
        out = tmp_path / bench
        (out / "spec" / bench / "tt").mkdir(parents=True)
        for sample, figures in samples.items():
            folder = out / "spec" / bench / f"tt_sample_{sample}"
            folder.mkdir()
            if isinstance(figures, str):
                (folder / "post.log").write_text(figures)
            elif figures is not None:
                (folder / "post.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))
        folders[bench] = out
        log = tmp_path / f"{bench}.log"
        log.write_text(f"{bench} tt: pout_dbm=5.0\nNot a sign-off. Schematic of clkbuf, tspc_ff, upmux; runs in "
                       f"{out}/spec\n")
        folders[f"{bench}_log"] = log
    return folders


def table_args(runs, samples, document, *commands):
    commands = commands or ("make mismatch",)
    return [runs["carrier"], runs["tone"], "--samples", samples, "--logs", runs["carrier_log"], runs["tone_log"],
            *(part for command in commands for part in ("--command", command)), "--out", document]


def tone_figures(image, noise=22.5):
    return {"pout_dbm": -1.6, "image_dbc": image, "nr_db": noise}


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and (fields[0].isdigit() or fields[0] in ("Worst", "Median", "Best")):
            rows[fields[0]] = fields[1:]
    return rows


@pytest.mark.parametrize("images", [(31.2, 38.4, 43.0), (43.0, 38.4, 31.2)])
def test_mismatch_table_of_known_samples(tmp_path, capsys, images):
    runs = sample_runs(tmp_path, {n: {"pout_dbm": 5.0 + n / 100} for n in (1, 2, 3)},
                       {n: tone_figures(images[n - 1], 21.0 + n) for n in (1, 2, 3)})
    document = tmp_path / "mismatch.rst"
    document.write_text("Mismatch\n========\n\nDesign notes stay.\n\nWhole-circuit samples\n"
                        "---------------------\n\nan old table\n")
    code, out = run(mismatch, table_args(runs, 3, document, "make stim cosim", "signoff sim nokit.toml tone"), capsys)
    assert code == 0
    assert out.rstrip().endswith("mismatch: pass")
    text = document.read_text()
    assert text.startswith("Mismatch\n========\n\nDesign notes stay.\n\nWhole-circuit samples\n")
    assert "an old table" not in text
    assert "::\n\n    make stim cosim\n    signoff sim nokit.toml tone\n\n" in text
    assert 'reported "Schematic of clkbuf, tspc_ff, upmux", and' in " ".join(text.split())

    # Check each sample's row and the statistics, whichever sample is worst
    rows = table_rows(text)
    for n in (1, 2, 3):
        assert rows[str(n)][:3] == [f"{5.0 + n / 100:.2f}", f"{images[n - 1]:.2f}", f"{21.0 + n:.2f}"]
    assert all(rows[str(n)][3:] == ["complete"] for n in (1, 2, 3))
    assert "  sample 1: complete" in out
    assert rows["Worst"] == ["5.01", "31.20", "22.00"]
    assert rows["Median"] == ["5.02", "38.40", "23.00"]
    assert rows["Best"] == ["5.03", "43.00", "24.00"]


@pytest.mark.parametrize("tone, noise, message", [
    ({1: tone_figures(38.0)}, "none", "failed: tone did not run"),
    ({1: tone_figures(38.0), 2: None}, "none", "failed: tone: no post.log"),
    ({1: tone_figures(38.0), 2: "benchlib.measure tone: record not covered\n"}, "none",
     "failed: tone: post.log holds no figures"),
    ({1: tone_figures(38.0), 2: "pout_dbm = -1.6\nnr_db = 22.0\n"}, "22.00", "failed: tone: no image_dbc"),
])
def test_mismatch_table_lists_a_failed_sample_and_fails(tmp_path, capsys, tone, noise, message):
    runs = sample_runs(tmp_path, {1: {"pout_dbm": 5.0}, 2: {"pout_dbm": 5.1}}, tone)
    document = tmp_path / "mismatch.rst"
    code, out = run(mismatch, table_args(runs, 2, document), capsys)
    assert code == 1
    assert "mismatch: FAIL, figures missing from sample(s) 2" in out
    rows = table_rows(document.read_text())
    assert rows["1"][:3] == ["5.00", "38.00", "22.50"]
    assert rows["2"][:3] == ["5.10", "none", noise]
    assert " ".join(rows["2"][3:]) == message
    assert rows["Worst"] == ["5.00", "38.00", "22.50" if noise == "none" else "22.00"]


@pytest.mark.parametrize("tone, message", [
    ({1: "pout_dbm = -1.6\nimage_dbc = 3x.5\nnr_db = 22.0\n"}, r"post.log:2: image_dbc is not a number: '3x.5'"),
    ({1: "image_dbc = nan\n"}, r"post.log:1: image_dbc is not finite"),
    (None, r"no runs of the tone bench"),
    ("no log", r"tone.log: signoff sim log not found"),
    ("garbled log", r"tone.log: no line says which netlists were simulated"),
])
def test_mismatch_table_fails_on_garbled_or_absent_runs(tmp_path, capsys, tone, message):
    runs = sample_runs(tmp_path, {1: {"pout_dbm": 5.0}}, tone if isinstance(tone, dict) else {1: tone_figures(38)})
    if tone is None:
        shutil.rmtree(runs["tone"] / "spec")
    elif tone == "no log":
        runs["tone_log"].unlink()
    elif tone == "garbled log":
        runs["tone_log"].write_text("Not a sign-off, Schematic of clkbuf\n")
    document = tmp_path / "mismatch.rst"
    code, out = run(mismatch, table_args(runs, 1, document), capsys)
    assert code == 1
    assert re.search(rf"^mismatch: FAIL, .*{message}", out, flags=re.M)
    assert not document.exists()
