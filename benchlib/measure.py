"""Bench measures"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import network, spectrum, timing
from .wave import MeasureError, print_figures, read_wave

GATE_MARGIN = 0.3
TONE_COLUMNS = ("vload", "i_data", "q_data", "p0", "p1", "p2", "p3")


def load_times(stim, bench):
    path = Path(stim) / "bench_times.json"
    if not path.is_file():
        raise MeasureError(f"{path}: bench times not found; run python3 -m benchlib.stimulus first")
    try:
        times = json.loads(path.read_text())
        window = times[bench]
        return float(window["t_rec0"]), float(window["t_rec1"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no record window for {bench} ({error})") from None


def load_streams(stim):
    path = Path(stim) / "tone_streams.npz"
    if not path.is_file():
        raise MeasureError(f"{path}: tone streams not found; run python3 -m benchlib.stimulus first")
    try:
        with np.load(path) as data:
            return {name: data[name] for name in ("i", "q", "t_i", "t_q", "t_start")}
    except (ValueError, KeyError, OSError) as error:
        raise MeasureError(f"{path}: unreadable tone streams ({error})") from None


def supply(args):
    """The corner's supply, from --vdd or the sign-off's SIGNOFF_VDD."""
    text = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"supply voltage {text!r} is not a number") from None
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"supply voltage {vdd} V is out of range")
    return vdd


def carrier(wave_dir, stim, args):
    t0, t1 = load_times(stim, "carrier")
    wave = read_wave(Path(wave_dir) / "carrier.wave", ["vload", "gp", "gn"])
    t = wave["time"]
    figures = {"pout_dbm": spectrum.pout_dbm(t, wave["vload"], t0, t1, args.r_load)}

    # Keep the precharge's gate side inside the rails, DR-1
    vdd = supply(args)
    released = t >= t0
    margin = timing.rail_margin(vdd, wave["gp"][released], wave["gn"][released])
    figures["gate_margin_v"] = margin
    if margin < GATE_MARGIN:
        raise MeasureError(f"the precharge's gate side comes within {margin:.3f} V of a rail "
                           f"(at least {GATE_MARGIN} V wanted)")
    return figures


def tone(wave_dir, stim, args):
    t0, t1 = load_times(stim, "tone")
    streams = load_streams(stim)
    wave = read_wave(Path(wave_dir) / "tone.wave", TONE_COLUMNS)
    t, vload = wave["time"], wave["vload"]
    matching = network_of(args)
    figures = {
        "pout_dbm": spectrum.tone_pout_dbm(t, vload, t0, t1, args.r_load),
        "image_dbc": spectrum.image_dbc(t, vload, t0, t1),
        "nr_db": spectrum.nr_db(t, vload, t0, t1, streams, matching),
    }

    # Time the data against the phases that gate it
    record = (t >= t0) & (t <= t1)
    for line, data, phase_a, phase_b in (("i", "i_data", "p0", "p2"), ("q", "q_data", "p1", "p3")):
        setup, hold = timing.slot_margins(t[record], wave[data][record], wave[phase_a][record],
                                          wave[phase_b][record], args.vdd)
        figures[f"setup_{line}_ps"] = setup * 1e12
        figures[f"hold_{line}_ps"] = hold * 1e12
    return figures


def wake(wave_dir, stim, args):
    t0, t1 = load_times(stim, "wake")
    wave = read_wave(Path(wave_dir) / "wake.wave", ["vload", "en"])
    return {"t_wake_ns": timing.t_wake(wave["time"], wave["vload"], wave["en"], t0, t1) * 1e9}


MEASURES = {"carrier": carrier, "tone": tone, "wake": wake}


def argument_parser():
    default = network.matched()
    parser = argparse.ArgumentParser(prog="python3 -m benchlib.measure")
    parser.add_argument("bench", choices=MEASURES)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder holding BENCH.wave (default $SIGNOFF_DIR)")
    parser.add_argument("--stim", default="build/stim", help="stimulus folder")
    parser.add_argument("--vdd", type=float, help="logic high level (default from p0 or p1)")
    parser.add_argument("--ca", type=float, default=default.ca, help="array capacitance per side, F")
    parser.add_argument("--l1", type=float, default=default.l1, help="series inductor at the array, H")
    parser.add_argument("--cp", type=float, default=default.cp, help="shunt capacitor across the legs, F")
    parser.add_argument("--l2", type=float, default=default.l2, help="series inductor at the load, H")
    parser.add_argument("--q", type=float, default=default.q, help="inductor quality factor")
    parser.add_argument("--r-load", type=float, default=default.r_load, help="load resistance, ohm")
    return parser


def network_of(args):
    """The matching network that the measure refers the tone's noise through."""
    return network.Network(ca=args.ca, l1=args.l1, cp=args.cp, l2=args.l2, q=args.q,
                           r_load=args.r_load)


def main(argv=None):
    parser = argument_parser()
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no wave folder: give --dir or set SIGNOFF_DIR")

    try:
        figures = MEASURES[args.bench](args.dir, args.stim, args)
    except (MeasureError, ValueError) as error:
        print(f"benchlib.measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, f"benchlib.measure {args.bench}")


if __name__ == "__main__":
    sys.exit(main())
