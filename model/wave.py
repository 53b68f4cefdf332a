"""ngspice wrdata reader"""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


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
