#!/usr/bin/env python3
"""Small-tone table of the tone bench"""

import argparse
import sys
import textwrap
from pathlib import Path

# Put the checkout first on the path, so that benchlib imports when the script runs from a run folder.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benchlib.docs import TableError, log_figures, replace_section  # noqa: E402

FIGURES = ("pout_dbm", "image_dbc", "nr_db", "setup_i_ps", "setup_q_ps")
GOAL_TYPICAL = ("tt", 30.0)
GOAL_EVERY = 25.0
HEADINGS = ("Corner", "Tone (dBm)", "Image (dBc)", "Image (dBm)", "Image goal (dBc)", "Goal",
            "Noise below one tap (dB)", "Set-up I (ps)", "Set-up Q (ps)", "Run")
TITLE = "Figures"
INTRO = ("The table holds the tone bench with a baseband tone of amplitude {amplitude} at {corners}, whole "
         "circuit, with every drawn leaf simulated from its extracted layout (capacitance only). The image in "
         "dBm is the tone power less the image in dBc. A corner whose run stopped, or printed no figure, is "
         "listed as failed. This section was written by ``make small-tone`` from the runs of {revision}, "
         "made by::")


def read_figures(folder):
    """Figures that the measure printed into post.log, or a reason why there are none."""
    log = Path(folder) / "post.log"
    if not Path(folder).is_dir():
        return None, "did not run"
    if not log.is_file():
        return None, "no post.log"
    figures, lines = log_figures(log)
    if not figures:
        said = next((line.strip() for line in lines if line.strip()), "")
        return None, "no figures" + (f" ({said.replace('|', '/')})" if said else "")
    return figures, None


def goal(corner):
    return GOAL_TYPICAL[1] if corner == GOAL_TYPICAL[0] else GOAL_EVERY


def collect(runs, corners):
    """One row per corner: its figures and the reasons why some are missing."""
    rows = []
    for corner in corners:
        figures, reason = read_figures(Path(runs) / corner)
        problems = [reason] if reason else [f"no {name}" for name in FIGURES if name not in figures]
        values = {name: figures[name] for name in FIGURES if figures and name in figures}
        if "pout_dbm" in values and "image_dbc" in values:
            values["image_dbm"] = values["pout_dbm"] - values["image_dbc"]
        rows.append((corner, values, problems))
    return rows


def verdict(corner, values):
    if "image_dbc" not in values:
        return "none"
    return "met" if values["image_dbc"] >= goal(corner) else "missed"


def status(problems):
    return "failed: " + ", ".join(problems) if problems else "complete"


def cell(values, name, digits=2):
    return f"{values[name]:.{digits}f}" if name in values else "none"


def table(rows):
    """reStructuredText table of the rows."""
    body = [list(HEADINGS)]
    for corner, values, problems in rows:
        body.append([corner, cell(values, "pout_dbm"), cell(values, "image_dbc"), cell(values, "image_dbm"),
                     f"{goal(corner):.0f}", verdict(corner, values), cell(values, "nr_db"),
                     cell(values, "setup_i_ps", 1), cell(values, "setup_q_ps", 1), status(problems)])
    widths = [max(len(row[c]) for row in body) for c in range(len(HEADINGS))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(v.ljust(w) for v, w in zip(body[0], widths)).rstrip(), rule]
    lines += [" ".join(v.ljust(w) for v, w in zip(row, widths)).rstrip() for row in body[1:]]
    lines.append(rule)
    return lines


def listing(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def section(rows, amplitude, revision, commands):
    corners = [corner for corner, _, _ in rows]
    intro = INTRO.format(amplitude=amplitude, corners=listing(corners), revision=revision)
    block = "\n".join("    " + command.strip() for command in commands)
    text = f"{TITLE}\n{'-' * len(TITLE)}\n\n{textwrap.fill(intro, width=100)}\n\n{block}\n\n"
    return text + "\n".join(table(rows)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="small_tone.py")
    parser.add_argument("runs", help="folder of one tone run folder a corner")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--amplitude", required=True, help="tone amplitude, as written into the stimulus")
    parser.add_argument("--revision", required=True, help="the tree that was simulated, in words")
    parser.add_argument("--command", action="append", required=True, help="a command that made the runs, in order")
    parser.add_argument("--out", required=True, help="document to write")
    args = parser.parse_args(argv)

    # Read each corner's figures
    print(f"small_tone: reading {len(args.corners)} corner(s) from {args.runs}")
    try:
        rows = collect(args.runs, args.corners)
    except TableError as error:
        print(f"small_tone: FAIL, {error}")
        return 1
    for corner, values, problems in rows:
        print(f"  {corner}: {status(problems)}, image goal {goal(corner):.0f} dBc {verdict(corner, values)}")

    # Write the document, failed corners too
    try:
        text = section(rows, args.amplitude, args.revision, args.command)
        Path(args.out).write_text(replace_section(args.out, TITLE, text))
    except OSError as error:
        print(f"small_tone: FAIL, cannot write {args.out}: {error.strerror}")
        return 1
    print(f"small_tone: wrote {args.out}")

    # Fail on missing figures, and name the corners that miss their goal
    failed = [corner for corner, _, problems in rows if problems]
    if failed:
        print(f"small_tone: FAIL, figures missing at {', '.join(failed)}")
        return 1
    missed = [corner for corner, values, _ in rows if verdict(corner, values) == "missed"]
    print(f"small_tone: complete, image goal missed at {', '.join(missed)}" if missed
          else "small_tone: complete, image goal met at every corner run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
