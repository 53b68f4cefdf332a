"""Noise reduction against the width error of a lone pulse"""

import argparse
import json
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from benchlib import dsm, timebase  # noqa: E402
from benchlib.wave import MeasureError  # noqa: E402
import characterise  # noqa: E402
import edge_timing  # noqa: E402

STEPS_PS = (10.0, 20.0, 40.0, 80.0, 160.0)
COST_DB = 1.0
SAMPLES = 8192


def first_crossing(widths, loss, cost):
    """Width at which the loss first reaches cost, by linear interpolation from no error."""
    widths = np.concatenate([[0.0], np.asarray(widths, dtype=float)])
    loss = np.concatenate([[0.0], np.asarray(loss, dtype=float)])
    above = np.flatnonzero(loss >= cost)
    if above.size == 0:
        return np.nan
    k = above[0]
    return float(widths[k - 1] + (cost - loss[k - 1]) / (loss[k] - loss[k - 1]) * (widths[k] - widths[k - 1]))


class Sweep:
    """The model's long tone with lone pulses widened, against the characterised timing."""

    def __init__(self, run, work, samples):
        self.run = run
        self.work = work
        self.parameters = json.loads((run / "parameters.json").read_text())
        self.capacitance, self.ports, self.fitted = edge_timing.read(run / "ports_fir.txt", characterise.PORTS)
        if not (run / "ports_one.txt").is_file():
            raise MeasureError(f"{run / 'ports_one.txt'}: not found")
        self.build = characterise.build_model(work)
        self.samples = characterise.NR_SETTLE + samples
        i_bits, q_bits = dsm.tone_streams(self.samples)
        characterise.write_streams(work / "tone.txt", i_bits, q_bits)
        self.record = (characterise.NR_SETTLE * timebase.T_SAMPLE, self.samples * timebase.T_SAMPLE)
        self.nominal = self.noise_reduction(0.0, [])

    def noise_reduction(self, width, taps):
        name = f"taps{''.join(str(k) for k in taps) or 'none'}_{width:+.0f}ps"
        path = self.work / f"ports_{name}.txt"
        edge_timing.write(path, self.capacitance, self.ports,
                          edge_timing.with_lone_error(self.fitted, width * 1e-12, taps), characterise.PORTS)
        data = characterise.model_run(self.work, self.build, name, self.parameters, self.samples, 0,
                                      self.work / "tone.txt", path, self.run / "ports_one.txt")
        return characterise.band_noise_reduction(data[:, 0], data[:, 1], data[:, 2], *self.record)

    def limit(self, taps, sign):
        """Smallest width error of the sign that costs COST_DB, stepping out until it does."""
        widths = []
        loss = []
        for step in STEPS_PS:
            widths.append(sign * step)
            loss.append(self.nominal - self.noise_reduction(sign * step, taps))
            print(f"edge_sweep: taps {','.join(map(str, taps))}, lone pulses {sign * step:+.0f} ps wider, "
                  f"{loss[-1]:+.2f} dB of noise reduction lost", flush=True)
            if loss[-1] >= COST_DB:
                break
        return abs(first_crossing(widths, loss, COST_DB))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/edge_sweep.py")
    parser.add_argument("run", help="folder of a model bench run (ports_fir.txt, ports_one.txt, parameters.json)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="tone samples a point")
    parser.add_argument("--work", help="folder for the model's build and runs (default a temporary one)")
    args = parser.parse_args(argv)
    run = Path(args.run)
    work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="edge_sweep_"))
    work.mkdir(parents=True, exist_ok=True)
    print(f"edge_sweep: {run}, {args.samples} samples a point, work in {work}", flush=True)

    try:
        sweep = Sweep(run, work, args.samples)
        print(f"edge_sweep: noise reduction {sweep.nominal:.2f} dB as characterised", flush=True)

        # Widen the lone pulses of every tap, then of one tap at a time
        every = {sign: sweep.limit(list(range(1, characterise.TAPS + 1)), sign) for sign in (-1, 1)}
        one = {(tap, sign): sweep.limit([tap], sign) for tap in range(1, characterise.TAPS + 1)
               for sign in (-1, 1)}
    except (MeasureError, characterise.CharacteriseError, OSError, ValueError) as error:
        print(f"edge_sweep: {error}", file=sys.stderr)
        return 1

    def text(width):
        return f"{width:8.1f}" if np.isfinite(width) else f"{'> ' + format(STEPS_PS[-1], '.0f'):>8}"

    print("edge_sweep: width error of a lone differential pulse that costs 1 dB (ps)")
    print("edge_sweep:   taps       narrower    wider")
    print(f"edge_sweep:   every      {text(every[-1])} {text(every[1])}")
    for tap in range(1, characterise.TAPS + 1):
        print(f"edge_sweep:   {tap}          {text(one[tap, -1])} {text(one[tap, 1])}")
    worst = min(one, key=lambda key: one[key] if np.isfinite(one[key]) else np.inf)
    if not np.isfinite(one[worst]):
        print(f"edge_sweep: no tap loses {COST_DB:.0f} dB within {STEPS_PS[-1]:.0f} ps", file=sys.stderr)
        return 1
    print(f"edge_sweep: the least is tap {worst[0]}, {one[worst]:.1f} ps "
          f"{'narrower' if worst[1] < 0 else 'wider'}")
    print(f"nr_nominal_db = {sweep.nominal:.4f}")
    print(f"lone_one_tap_1db_ps = {one[worst]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
