"""ngspice wrdata reader"""

import argparse
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def print_figures(figures, prog):
    """Print each figure as the sign-off reads it; returns 1, and prints none, if any is not finite."""
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{prog}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def read_wave(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by name, with time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: wave file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: wave file is empty")

    # Check the header
    names = lines[0].split()
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first line must name the time column, found {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in {names}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}; found {', '.join(names[1:])}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")

    # Drop repeated time points at breakpoints
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 3
        raise MeasureError(f"{path}:{row}: time goes backwards")
    keep = np.append(step > 0, True)
    wave = {"time": time[keep]}
    for name in columns:
        wave[name] = data[keep, names.index(name)]
    return wave


def table_parser(prog, window=False):
    """Arguments of a block check: the bench's table and its supply, with the record's window in ns."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    if window:
        parser.add_argument("--window", type=float, nargs=2, default=(7.0, 16.5), help="ns")
    return parser


def read_table(parser, args, columns, label):
    """The table's columns over the whole window, or None after printing why the check fails."""
    if args.vdd <= 0:
        parser.error("--vdd must be positive")
    window = getattr(args, "window", None)
    if window is not None and window[1] <= window[0]:
        parser.error("--window must end after it starts")
    try:
        wave = read_wave(args.table, columns)
    except MeasureError as error:
        print(f"{label}: FAIL, {error}")
        return None
    time = wave["time"]
    if window is not None and (time[0] > window[0] * 1e-9 or time[-1] < window[1] * 1e-9):
        print(f"{label}: FAIL, the record from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns "
              f"does not cover the window from {window[0]} to {window[1]} ns")
        return None
    return wave
