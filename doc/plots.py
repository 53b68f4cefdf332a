"""Datasheet curves"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchlib import spectrum, timebase  # noqa: E402
from benchlib.measure import load_times  # noqa: E402
from benchlib.timing import fundamental_track  # noqa: E402
from benchlib.wave import MeasureError, read_wave  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SPAN = 600e6


def relative_db(a, reference):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.maximum(np.abs(a), 1e-30) / reference)


def tone_spectrum(tone_dir, model_dir, stim, out, label):
    # Transistor record of one tone period
    t0, t1 = load_times(stim, "tone")
    wave = read_wave(Path(tone_dir) / "tone.wave", ["vload"])
    a = spectrum.amplitudes(wave["time"], wave["vload"], t0, t1)
    _, tone, _ = spectrum.tone_bins(t0, t1)
    f = np.arange(a.size) / (t1 - t0)

    # Model record of 2^15 samples, both the taps and one tap, its power summed into the same bins
    with (Path(model_dir) / "model_tone.out").open() as handle:
        handle.readline()
        data = np.loadtxt(handle)
    m0 = 1024 * timebase.T_SAMPLE
    m1 = m0 + (1 << 15) * timebase.T_SAMPLE
    ratio = int(round((m1 - m0) / (t1 - t0)))
    binned = {}
    for column, name in ((1, "taps"), (2, "one")):
        power = np.abs(spectrum.amplitudes(data[:, 0], data[:, column], m0, m1, 32)) ** 2
        count = power.size // ratio - 1
        centred = power[ratio // 2:ratio // 2 + count * ratio].reshape(count, ratio).sum(axis=1)
        binned[name] = np.sqrt(centred)
    fm = (np.arange(binned["taps"].size) + 1) / (t1 - t0)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    near = np.abs(fm - timebase.F_CARRIER) < SPAN
    k_tone = tone - 1
    axes.plot((fm[near] - timebase.F_CARRIER) / 1e6, relative_db(binned["one"][near], binned["one"][k_tone]),
              color="0.6", lw=1, label="model, one tap of 40 units")
    axes.plot((fm[near] - timebase.F_CARRIER) / 1e6, relative_db(binned["taps"][near], binned["taps"][k_tone]),
              color="tab:blue", lw=1, label="model, Hann taps")
    near = np.abs(f - timebase.F_CARRIER) < SPAN
    axes.plot((f[near] - timebase.F_CARRIER) / 1e6, relative_db(a[near], abs(a[tone])), "o",
              color="tab:red", ms=3, label=f"transistors at {Path(tone_dir).name}, {label}")
    for edge in (-450, -250, 250, 450):
        axes.axvline(edge, color="0.5", lw=0.5, ls=":")
    axes.set_xlabel("offset from 900 MHz (MHz)")
    axes.set_ylabel("dB below the tone, 14.06 MHz bins")
    axes.set_ylim(-90, 5)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title("0.7 full-scale tone at 14.06 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def wake_envelope(wake_dir, stim, out, label):
    t0, t1 = load_times(stim, "wake")
    wave = read_wave(Path(wake_dir) / "wake.wave", ["vload", "en"])
    ends, magnitude = fundamental_track(wave["time"], wave["vload"], t0, t1)
    en = wave["time"][np.argmax(wave["en"] > 0.5 * np.max(wave["en"]))]
    power = 10 * np.log10(np.maximum(magnitude, 1e-9) ** 2 / (2 * timebase.R_LOAD) / 1e-3)

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot((ends - en) * 1e9, power, color="tab:blue", lw=1)
    axes.axhline(power[-1] - 1, color="0.5", lw=0.5, ls=":")
    axes.set_xlim(-2, 40)
    axes.set_xlabel("time from en rising (ns)")
    axes.set_ylabel("fundamental (dBm)")
    axes.set_ylim(power[-1] - 30, power[-1] + 3)
    axes.set_title(f"Wake-up at {Path(wake_dir).name}, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def read_values(path):
    values = {}
    with Path(path).open() as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    return values


def pout_corners(values_path, out, label):
    values = read_values(values_path)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    x = np.arange(len(CORNERS))
    transistors = [values[("pout", corner)] for corner in CORNERS]
    model = [values[("pout", corner)] + values[("agreement", corner)] for corner in CORNERS]
    axes.bar(x - 0.2, transistors, 0.4, color="tab:blue", label="transistors (every leaf extracted)")
    axes.bar(x + 0.2, model, 0.4, color="tab:orange", label="real-number model")
    axes.axhline(-2, color="tab:red", lw=1, label="limit -2 dBm")
    axes.set_xticks(x, CORNERS)
    axes.set_ylabel("full-scale output power (dBm)")
    axes.set_ylim(-4, 8)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(f"Output power into 50 ohm, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="values.csv of a sign-off run")
    parser.add_argument("--tone", required=True, help="run folder of a tone run")
    parser.add_argument("--model", required=True, help="run folder of a model run")
    parser.add_argument("--wake", required=True, help="run folder of a wake run")
    parser.add_argument("--stim", default=str(ROOT / "build/stim"))
    parser.add_argument("--label", default="", help="the run, for the titles")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()

    out = Path(args.out)
    try:
        print("plots: tone spectrum")
        tone_spectrum(args.tone, args.model, args.stim, out / "tone_spectrum.png", args.label)
        print("plots: wake-up envelope")
        wake_envelope(args.wake, args.stim, out / "wake_envelope.png", args.label)
        print("plots: output power over the corners")
        pout_corners(args.values, out / "pout_corners.png", args.label)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
