"""Recorded tables in the documents"""

import math
import re
from pathlib import Path


def replace_section(path, title, section):
    """The document with its section under title, from the heading to the end, replaced."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    lines = text.splitlines(keepends=True)
    for number, line in enumerate(lines[:-1]):
        if line.rstrip("\n") == title and set(lines[number + 1].strip()) == {"-"}:
            text = "".join(lines[:number])
            break
    if text and not text.endswith("\n\n"):
        text = text.rstrip("\n") + "\n\n"
    return text + section


class TableError(ValueError):
    pass


LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def log_figures(log):
    """Every NAME = VALUE line of a measure's log, each value finite, and the log's lines."""
    figures = {}
    lines = Path(log).read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, start=1):
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"{log}:{number}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{log}:{number}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures, lines
