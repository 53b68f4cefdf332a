#!/usr/bin/env python3
"""Mismatch table of the carrier and tone benches"""

import argparse
import re
import sys
import textwrap
from pathlib import Path

# Put the checkout first on the path, so that benchlib imports when the script runs from a run folder.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np  # noqa: E402

from benchlib.docs import TableError, log_figures, replace_section  # noqa: E402

FIGURES = (("carrier", "pout_dbm"), ("tone", "image_dbc"), ("tone", "nr_db"))
HEADINGS = {"pout_dbm": "Output power (dBm)", "image_dbc": "Image (dBc)", "nr_db": "Noise below one tap (dB)"}
NETLISTS = re.compile(r"^Not a sign-off\. (.+?); runs in ")


def sample_folders(out, bench, corner):
    """Run folders of the samples of one bench, keyed by sample number."""
    root = Path(out) / "spec" / bench
    if not root.is_dir():
        raise TableError(f"{root}: no runs of the {bench} bench")
    folders = {}
    for folder in root.iterdir():
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)
        if folder.is_dir() and match:
            folders[int(match.group(1))] = folder
    return folders


def read_figures(folder):
    """Figures that the bench's measure printed into post.log, or a reason why there are none."""
    log = folder / "post.log"
    if not log.is_file():
        return None, "no post.log"
    figures, _ = log_figures(log)
    if not figures:
        return None, "post.log holds no figures"
    return figures, None


def netlists(log):
    """What signoff sim said it simulated from the schematic, from its log."""
    path = Path(log)
    if not path.is_file():
        raise TableError(f"{path}: signoff sim log not found")
    for line in path.read_text(errors="replace").splitlines():
        match = NETLISTS.match(line)
        if match:
            return match.group(1)
    raise TableError(f"{path}: no line says which netlists were simulated")


def collect(carrier, tone, samples, corner):
    """One row per sample: its figures, or the reasons why some are missing."""
    folders = {"carrier": sample_folders(carrier, "carrier", corner), "tone": sample_folders(tone, "tone", corner)}
    rows = []
    for sample in range(1, samples + 1):
        values = {}
        problems = []
        for bench, name in FIGURES:
            folder = folders[bench].get(sample)
            if folder is None:
                problems.append(f"{bench} did not run")
                continue
            figures, reason = read_figures(folder)
            if figures is None:
                problems.append(f"{bench}: {reason}")
            elif name not in figures:
                problems.append(f"{bench}: no {name}")
            else:
                values[name] = figures[name]
        rows.append((sample, values, sorted(set(problems))))
    return rows


def status(problems):
    return "failed: " + ", ".join(problems) if problems else "complete"


def cell(values, name):
    return f"{values[name]:.2f}" if name in values else "none"


def table(rows):
    """Sample rows, then the worst, median and best of each figure over the samples that gave one."""
    names = [name for _, name in FIGURES]
    lines = ["| Sample | " + " | ".join(HEADINGS[name] for name in names) + " | Run |",
             "|---" * (len(names) + 2) + "|"]
    for sample, values, problems in rows:
        lines.append(f"| {sample} | " + " | ".join(cell(values, name) for name in names)
                     + f" | {status(problems)} |")
    lines.append("")
    lines.append("| Statistic | " + " | ".join(HEADINGS[name] for name in names) + " |")
    lines.append("|---" * (len(names) + 1) + "|")
    for label, pick in (("Worst", np.min), ("Median", np.median), ("Best", np.max)):
        cells = []
        for name in names:
            found = [values[name] for _, values, _ in rows if name in values]
            cells.append(f"{pick(found):.2f}" if found else "none")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def rst_table(lines):
    """Markdown pipe rows as a reStructuredText grid of equal columns."""
    groups = []
    current = []
    for line in lines:
        if line:
            current.append(line)
        else:
            groups.append(current)
            current = []
    groups.append(current)
    text = []
    for group in groups:
        rows = [[part.strip() for part in line.strip("|").split("|")] for line in group if not line.startswith("|---")]
        widths = [max(len(row[c]) for row in rows) for c in range(len(rows[0]))]
        rule = " ".join("=" * w for w in widths)
        text.append(rule)
        text.append(" ".join(value.ljust(w) for value, w in zip(rows[0], widths)).rstrip())
        text.append(rule)
        for row in rows[1:]:
            text.append(" ".join(value.ljust(w) for value, w in zip(row, widths)).rstrip())
        text.append(rule)
        text.append("")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mismatch.py")
    parser.add_argument("carrier", help="signoff sim folder of the carrier samples")
    parser.add_argument("tone", help="signoff sim folder of the tone samples")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--logs", nargs=2, required=True, metavar=("CARRIER", "TONE"), help="output of the two runs")
    parser.add_argument("--command", action="append", required=True, help="a command that made the runs, in order")
    parser.add_argument("--out", required=True, help="document to write")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be at least 1")

    print(f"mismatch: reading {args.samples} samples from {args.carrier} and {args.tone}")
    try:
        simulated = sorted({netlists(log) for log in args.logs})
        rows = collect(args.carrier, args.tone, args.samples, args.corner)
    except TableError as error:
        print(f"mismatch: FAIL, {error}")
        return 1
    failed = [sample for sample, _, problems in rows if problems]
    for sample, values, problems in rows:
        print(f"  sample {sample}: {status(problems)}")

    section = section_head(args.samples, args.corner, " and ".join(f'"{text}"' for text in simulated),
                           args.command)
    section += "\n".join(rst_table(table(rows)))
    try:
        Path(args.out).write_text(replace_section(args.out, TITLE, section))
    except OSError as error:
        print(f"mismatch: FAIL, cannot write {args.out}: {error.strerror}")
        return 1
    print(f"mismatch: wrote {args.out}")
    if failed:
        print(f"mismatch: FAIL, figures missing from sample(s) {', '.join(map(str, failed))}")
        return 1
    print("mismatch: pass")
    return 0


TITLE = "Whole-circuit samples"
INTRO = ("The table holds {samples} fixed-seed samples of the carrier and the tone at {corner}, whole "
         "circuit. Sample n runs with the kit's mismatch models and seed n. signoff sim reported "
         "{netlists}, and a leaf cell that it did not name there was simulated from its extracted "
         "layout. Output power is the full-scale carrier's, and the image and the noise come from the "
         "tone. A sample whose bench did not run, or printed no figure, is listed as failed and counts "
         "in no statistic. This section was written by ``make mismatch`` from the runs of::")


def section_head(samples, corner, netlists, commands):
    """Heading, the wrapped introduction and the commands as a literal block."""
    intro = textwrap.fill(INTRO.format(samples=samples, corner=corner, netlists=netlists), width=100)
    block = "\n".join("    " + command.strip() for command in commands)
    return f"{TITLE}\n{'-' * len(TITLE)}\n\n{intro}\n\n{block}\n\n"


if __name__ == "__main__":
    sys.exit(main())
