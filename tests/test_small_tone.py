"""Small-tone table, runner and stimulus tests"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benchlib import timebase

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks"
CASES = ROOT / "tests" / "cases"


def script(name):
    spec = importlib.util.spec_from_file_location(f"blocks_{name}", BLOCKS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


small_tone = script("small_tone")
tonerun = script("tonerun")


def run(args, capsys):
    capsys.readouterr()
    code = small_tone.main([str(arg) for arg in args])
    out = capsys.readouterr().out
    print(out)
    return code, out


def corner_runs(tmp_path, corners):
    """Run folders as tonerun.py leaves them; corners map a name to figures, a post.log text or None."""
    runs = tmp_path / "runs"
    for corner, figures in corners.items():
        folder = runs / corner
        folder.mkdir(parents=True)
        if isinstance(figures, str):
            (folder / "post.log").write_text(figures)
        elif figures is not None:
            (folder / "post.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))
    return runs


def tone(pout, image, noise=22.4, setup_i=140.0, setup_q=142.5):
    return {"pout_dbm": pout, "image_dbc": image, "nr_db": noise, "setup_i_ps": setup_i, "hold_i_ps": 60.0,
            "setup_q_ps": setup_q, "hold_q_ps": 61.0}


def table_args(runs, corners, document):
    return [runs, "--corners", *corners, "--amplitude", "0.1", "--revision", "commit 1234567",
            "--command", "make small-tone", "--out", document]


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("tt", "ss_cold", "ss_hot", "ff_hot"):
            rows[fields[0]] = fields[1:]
    return rows


# Table
def test_table_of_known_corners(tmp_path, capsys):
    runs = corner_runs(tmp_path, {"tt": tone(-18.01, 27.6), "ss_hot": tone(-22.82, 27.6, 17.5, 66.0, 68.5),
                                  "ff_hot": tone(-17.2, 31.0)})
    document = tmp_path / "small_tone.rst"
    document.write_text("Small tone\n==========\n\nDesign notes stay.\n\nFigures\n-------\n\nan old table\n")
    code, out = run(table_args(runs, ["tt", "ss_hot", "ff_hot"], document), capsys)
    assert code == 0
    assert out.rstrip().endswith("small_tone: complete, image goal missed at tt")
    text = document.read_text()
    assert text.startswith("Small tone\n==========\n\nDesign notes stay.\n\nFigures\n-------\n")
    assert "an old table" not in text
    assert "::\n\n    make small-tone\n\n" in text
    assert "amplitude 0.1 at tt, ss_hot and ff_hot" in " ".join(text.split())

    # Check each row, the image in dBm and the goal of each corner
    rows = table_rows(text)
    assert rows["tt"] == ["-18.01", "27.60", "-45.61", "30", "missed", "22.40", "140.0", "142.5", "complete"]
    assert rows["ss_hot"] == ["-22.82", "27.60", "-50.42", "25", "met", "17.50", "66.0", "68.5", "complete"]
    assert rows["ff_hot"][:5] == ["-17.20", "31.00", "-48.20", "25", "met"]


def test_table_goal_at_typical_is_met_at_thirty(tmp_path, capsys):
    runs = corner_runs(tmp_path, {"tt": tone(-18.0, 30.0), "ss_cold": tone(-22.0, 24.99)})
    code, out = run(table_args(runs, ["ss_cold", "tt"], tmp_path / "doc.rst"), capsys)
    assert code == 0
    rows = table_rows((tmp_path / "doc.rst").read_text())
    assert rows["tt"][3:5] == ["30", "met"]
    assert rows["ss_cold"][3:5] == ["25", "missed"]
    assert "small_tone: complete, image goal missed at ss_cold" in out


@pytest.mark.parametrize("post, message", [
    (None, "failed: did not run"),
    ("", "failed: no figures"),
    ("tonerun: simulation stopped: Error: The operating point could not be simulated successfully.\n",
     "failed: no figures (tonerun: simulation stopped: Error: The operating point could not be simulated "
     "successfully.)"),
    ("pout_dbm = -22.8\nimage_dbc = 5.5\nnr_db = 17.0\nsetup_i_ps = 60.0\n", "failed: no setup_q_ps"),
])
def test_table_lists_a_failed_corner_and_fails(tmp_path, capsys, post, message):
    corners = {"tt": tone(-18.0, 28.0)}
    if post is not None:
        corners["ss_hot"] = post
    runs = corner_runs(tmp_path, corners)
    document = tmp_path / "doc.rst"
    code, out = run(table_args(runs, ["tt", "ss_hot"], document), capsys)
    assert code == 1
    assert "small_tone: FAIL, figures missing at ss_hot" in out
    text = document.read_text()
    rows = table_rows(text)
    assert rows["tt"][-1] == "complete"
    assert " ".join(rows["ss_hot"][5:]).endswith(message)
    assert rows["ss_hot"][3:5] == ["25", "none" if "image" not in (post or "") else "missed"]


def test_table_without_post_log_fails(tmp_path, capsys):
    runs = corner_runs(tmp_path, {"tt": tone(-18.0, 28.0), "ff_hot": None})
    code, out = run(table_args(runs, ["tt", "ff_hot"], tmp_path / "doc.rst"), capsys)
    assert code == 1
    assert table_rows((tmp_path / "doc.rst").read_text())["ff_hot"][-3:] == ["failed:", "no", "post.log"]


@pytest.mark.parametrize("post, message", [
    ("pout_dbm = -18.0\nimage_dbc = 2x7.6\n", r"post.log:2: image_dbc is not a number: '2x7.6'"),
    ("pout_dbm = nan\nimage_dbc = 27.6\n", r"post.log:1: pout_dbm is not finite"),
])
def test_table_fails_on_a_garbled_figure(tmp_path, capsys, post, message):
    runs = corner_runs(tmp_path, {"tt": post})
    document = tmp_path / "doc.rst"
    code, out = run(table_args(runs, ["tt"], document), capsys)
    assert code == 1
    assert re.search(rf"^small_tone: FAIL, .*{message}", out, flags=re.M)
    assert not document.exists()


# Runner
def test_stopped_runs_are_recognised():
    lines = (CASES / "stopped_op.log").read_text().splitlines()
    stopped = [line for line in lines if tonerun.STOPPED.search(line)]
    print("\n".join(stopped))
    assert any("Timestep too small" in line for line in stopped)
    assert any(line.startswith("Error: The operating point") for line in stopped)
    assert not any("singular matrix" in line or "gmin stepping" in line for line in stopped)


def test_run_deck_takes_its_own_stimulus_and_the_extracted_leaves(tmp_path):
    config = tonerun.load_config()
    corner = tonerun.corner_table(config)["ss_hot"]
    head = tonerun.header(corner, "reltol=1e-3", Path("/kit"))
    cells = config["library"]["cells"]
    deck = tonerun.run_deck(tonerun.DECK.read_text(), head, cells, tmp_path / "stim", tmp_path / "extracted")
    print(deck[:2000])
    includes = re.findall(r"^\.include (\S+)$", deck, flags=re.M)
    assert f"{tmp_path}/stim/tone.inc" in includes
    assert f"{tmp_path}/stim/times.inc" in includes
    assert not any("/build/stim/" in path for path in includes)
    assert f"{ROOT}/cells/jinfirpa.sp" in includes
    assert f"{ROOT}/cells/tapslice.sp" not in includes
    assert [path for path in includes if "/extracted/" in path] == [f"{tmp_path}/extracted/{cell}.spice"
                                                                    for cell in cells]
    assert "$ROOT" not in deck
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss" in head
    assert ".lib /kit/models/cornerRES.lib res_wcs" in head
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in head
    assert head[-2:] == [".temp 85", ".param vdd=1.08"]
    assert tonerun.header(tonerun.corner_table(config)["tt"], "", Path("/kit"))[4].endswith("cap_typ")


# Stimulus amplitude
def tone_amplitude(folder):
    """Tone amplitude of the I stream over one tone period, from its DFT at the tone."""
    with np.load(folder / "tone_streams.npz") as data:
        bits = data["i"][:timebase.TONE_DIVIDER].astype(float)
        amplitude = float(data["amplitude"])
    m = np.arange(bits.size)
    return 2 * abs(np.sum(bits * np.exp(-2j * np.pi * m / timebase.TONE_DIVIDER))) / bits.size, amplitude


@pytest.mark.parametrize("amplitude", [0.1, 0.35])
def test_stimulus_amplitude_option(tmp_path, amplitude):
    out = tmp_path / "stim"
    subprocess.run([sys.executable, "-m", "benchlib.stimulus", "--out", out, "--amplitude", str(amplitude)],
                   cwd=ROOT, check=True)
    measured, stored = tone_amplitude(out)
    print(f"amplitude {amplitude}: stored {stored}, streams {measured:.4f}")
    assert stored == amplitude
    assert measured == pytest.approx(amplitude, rel=0.1)


def test_stimulus_amplitude_defaults_to_the_sign_off_tone(tmp_path):
    subprocess.run([sys.executable, "-m", "benchlib.stimulus", "--out", tmp_path / "default"], cwd=ROOT, check=True)
    subprocess.run([sys.executable, "-m", "benchlib.stimulus", "--out", tmp_path / "given", "--amplitude", "0.7"],
                   cwd=ROOT, check=True)
    assert timebase.TONE_AMPLITUDE == 0.7
    assert (tmp_path / "default" / "tone.inc").read_text() == (tmp_path / "given" / "tone.inc").read_text()
    assert tone_amplitude(tmp_path / "default")[0] == pytest.approx(0.7, rel=0.1)


@pytest.mark.parametrize("amplitude", ["0", "-0.1", "1.5", "nan"])
def test_stimulus_refuses_an_amplitude_out_of_range(tmp_path, amplitude):
    result = subprocess.run([sys.executable, "-m", "benchlib.stimulus", "--out", tmp_path / "stim", "--amplitude",
                             amplitude], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "tone amplitude must be above 0 and at most 1" in result.stderr
    assert not (tmp_path / "stim").exists()
