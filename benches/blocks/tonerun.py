#!/usr/bin/env python3
"""Tone bench on a stimulus folder of its own"""

import argparse
import hashlib
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "jinfirpa.toml"
DECK = ROOT / "benches" / "tone.sp"
MEASURE = ["python3", "-m", "benchlib.measure", "tone"]
STOPPED = re.compile(r"^Error|timestep too small|simulation\(s\) aborted|solution failed", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)


class RunError(RuntimeError):
    pass


def load_config(path=CONFIG):
    """The sign-off configuration over its included limits, top-level key by key."""
    try:
        config = tomllib.loads(Path(path).read_text())
        included = tomllib.loads((ROOT / config["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None
    return {**included, **config}


def corner_table(config):
    return {corner["name"]: corner for corner in config.get("corner", [])}


def measure_arguments(config):
    """The tone bench's own measure line from the configuration, after the bench name."""
    for bench in config.get("bench", []):
        if bench.get("name") == "tone":
            words = shlex.split(bench.get("post", ""))
            if words[:len(MEASURE)] != MEASURE:
                raise RunError(f"the tone bench's post is not {' '.join(MEASURE)}: {bench.get('post')!r}")
            return words[len(MEASURE):]
    raise RunError("the configuration has no tone bench")


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise RunError(f"{folder}: kit models not found")
    return folder


def header(corner, options, models):
    """Corner models, options, temperature and supply, as signoff sim puts them in front of a deck."""
    process = corner["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
                ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
                ("cornerDIO.lib", f"dio_{process}")]
    lines = [f"* run at {corner['name']}, {corner['vdd']} V, {corner['temp']} C"]
    lines += [f".lib {models / 'models' / name} {section}" for name, section in sections]
    lines.append(f".include {models / 'models' / 'sg13g2_bondpad.lib'}")
    if options:
        lines.append(f".option {options}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines


def spiceinit(models):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {models / 'osdi' / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def defined_cells(path):
    try:
        return set(SUBCKT.findall(Path(path).read_text()))
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None


def run_deck(deck_text, head, cells, stim, extracted):
    """The tone deck with its stimulus from stim, the listed cells extracted and the rest as drawn."""
    lines = deck_text.splitlines()
    if not lines:
        raise RunError(f"{DECK} is empty")
    out = [lines[0], *head]
    out += [f".include {extracted / f'{cell}.spice'}" for cell in cells]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = match.group(1).replace("$ROOT", str(ROOT))
            if path.startswith(str(ROOT / "build" / "stim") + "/"):
                path = str(stim / Path(path).name)
            elif defined_cells(path) & set(cells):
                continue
            line = f".include {path}"
        elif "$ROOT" in line:
            line = line.replace("$ROOT", str(ROOT))
        out.append(line)
    return "\n".join(out) + "\n"


def digests(paths):
    return [f"{hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]}  {path}" for path in paths]


def simulate(name, corner, stim, extracted, out, setting):
    """Run one corner and write its figures, or the reason why there are none, to post.log."""
    folder = out / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    post = folder / "post.log"
    cells, options, measure, models = setting

    # Write the run deck
    head = header(corner, options, models)
    try:
        deck = run_deck(DECK.read_text(), head, cells, stim, extracted)
        trace = digests([*(extracted / f"{cell}.spice" for cell in cells), stim / "tone.inc",
                         ROOT / "cells" / "jinfirpa.sp", ROOT / "benches" / "harness.inc",
                         ROOT / "benches" / "burst.inc", DECK])
    except (RunError, OSError) as error:
        post.write_text(f"tonerun: no deck: {error}\n")
        return False
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit(models))
    (folder / "netlists.txt").write_text("\n".join(trace) + "\n")
    print(f"tonerun: {name} started in {folder}", flush=True)

    # Simulate, then check the log, because ngspice exits 0 after a failed analysis
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    stopped = [line for line in (folder / "run.log").read_text(errors="replace").splitlines()
               if STOPPED.search(line)]
    if code != 0 or stopped or not (folder / "tone.wave").is_file():
        reason = stopped[0].strip() if stopped else f"ngspice exit {code}, no tone.wave"
        post.write_text(f"tonerun: simulation stopped: {reason}\n")
        print(f"tonerun: {name} FAIL, {reason}", flush=True)
        return False

    # Measure as the sign-off's tone bench does
    environment = {**os.environ, "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": name}
    with open(post, "w") as log:
        code = subprocess.run([*MEASURE, *measure, "--dir", str(folder), "--stim", str(stim)], cwd=ROOT,
                              env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"tonerun: {name} {'done' if code == 0 else 'FAIL, measure failed'}", flush=True)
    return code == 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tonerun.py")
    parser.add_argument("--stim", required=True, help="stimulus folder from benchlib.stimulus")
    parser.add_argument("--extracted", required=True, help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", required=True, help="folder for one run folder a corner")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=1, help="corners run at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    stim = Path(args.stim).resolve()
    extracted = Path(args.extracted).resolve()
    out = Path(args.out).resolve()

    # Read the configuration and check the inputs
    try:
        config = load_config()
        corners = corner_table(config)
        unknown = [name for name in args.corners if name not in corners]
        if unknown:
            raise RunError(f"unknown corner(s) {', '.join(unknown)}; the configuration has {', '.join(corners)}")
        cells = list(config.get("library", {}).get("cells", []))
        missing = [str(extracted / f"{cell}.spice") for cell in cells if not (extracted / f"{cell}.spice").is_file()]
        missing += [str(stim / name) for name in ("tone.inc", "times.inc", "tone_streams.npz", "bench_times.json")
                    if not (stim / name).is_file()]
        if missing:
            raise RunError(f"missing {', '.join(missing)}")
        setting = (cells, config.get("spice", {}).get("options", ""), measure_arguments(config), kit_models())
    except RunError as error:
        print(f"tonerun: FAIL, {error}")
        return 1

    # Run the corners
    print(f"tonerun: {len(args.corners)} corner(s), {args.jobs} at a time, stimulus {stim}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda name: simulate(name, corners[name], stim, extracted, out, setting),
                                args.corners))
    failed = [name for name, ok in zip(args.corners, results) if not ok]
    if failed:
        print(f"tonerun: FAIL at {', '.join(failed)}")
        return 1
    print("tonerun: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
