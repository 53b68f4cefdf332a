"""Bench stimulus writer"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import dsm, timebase

NODES = ("ph0_s", "ph1_s", "ph2_s", "ph3_s", "clk450_s", "din_i_s", "din_q_s")
KINDS = ("carrier", "tone", "wake", "sleep")


def pulse_train(starts, width, t_stop, edge=timebase.EDGE):
    """Points (time, level) of high pulses whose 50 % crossings are at start and start + width."""
    points = [(0.0, 0)]
    half = edge / 2
    for start in starts:
        if start + width + half > t_stop:
            break
        points += [(start - half, 0), (start + half, 1),
                   (start + width - half, 1), (start + width + half, 0)]
    if points[-1][0] < t_stop:
        points.append((t_stop, points[-1][1]))
    return points


def phase_points(k, t_stop, t_on=timebase.T_START, t_off=np.inf, edge=timebase.EDGE):
    """Phase k's whole pulses that start at or after t_on and end by t_off."""
    periods = int(np.ceil((t_stop - timebase.T_START) / timebase.PERIOD)) + 1
    starts = [timebase.phase_start(k, n) for n in range(periods)]
    starts = [t for t in starts if t >= t_on - 1e-15 and t + timebase.SLOT <= t_off + 1e-15]
    return pulse_train(starts, timebase.SLOT, t_stop, edge)


def clk450_points(t_stop, windows=((0.0, np.inf),), edge=timebase.EDGE):
    """clk450 pulses that start and fall inside one of the (on, off) windows."""
    cycles = int(np.ceil((t_stop - timebase.T_START) / (2 * timebase.PERIOD))) + 1
    starts = [timebase.T_START + 2 * n * timebase.PERIOD for n in range(cycles)]
    starts = [t for t in starts
              if any(on - 1e-15 <= t and t + timebase.PERIOD <= off + 1e-15 for on, off in windows)]
    return pulse_train(starts, timebase.PERIOD, t_stop, edge)


def stream_points(bits, change_times, t_stop, edge=timebase.EDGE):
    """Points of a +1/-1 stream, sample m taking over at change_times[m]; sample 0 also holds before."""
    levels = [1 if b > 0 else 0 for b in bits]
    points = [(0.0, levels[0])]
    half = edge / 2
    for m in range(1, len(levels)):
        t = change_times[m]
        if t + half > t_stop:
            break
        if levels[m] != levels[m - 1]:
            points += [(t - half, levels[m - 1]), (t + half, levels[m])]
    if points[-1][0] < t_stop:
        points.append((t_stop, points[-1][1]))
    return points


def constant_points(level, t_stop):
    return [(0.0, level), (t_stop, level)]


def step_points(t_step, t_stop, edge=timebase.EDGE):
    half = edge / 2
    return [(0.0, 0), (t_step - half, 0), (t_step + half, 1), (t_stop, 1)]


def window_points(t_rise, t_fall, t_stop, edge=timebase.EDGE):
    half = edge / 2
    return [(0.0, 0), (t_rise - half, 0), (t_rise + half, 1), (t_fall - half, 1),
            (t_fall + half, 0), (t_stop, 0)]


def frozen(points, t_freeze, t_stop):
    """The same waveform up to t_freeze, then held at its level there."""
    times = np.array([t for t, _ in points])
    levels = np.array([level for _, level in points], dtype=float)
    held = float(np.interp(t_freeze, times, levels))
    if held not in (0.0, 1.0):
        raise ValueError(f"a clock would freeze mid-edge at {t_freeze * 1e9:.4f} ns")
    return [(t, level) for t, level in points if t < t_freeze] + [(t_freeze, int(held)), (t_stop, int(held))]


def level_text(level):
    return "{vdd}" if level else "0"


def pwl_source(name, node, points):
    """SPICE voltage source with a PWL in ns, high level the deck's vdd parameter."""
    values = [f"{t * 1e9:.6f}n {level_text(level)}" for t, level in points]
    lines = [f"V{name} {node} 0 PWL("]
    for n in range(0, len(values), 6):
        lines.append("+ " + " ".join(values[n:n + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def stream_count(t_stop):
    return int(np.ceil((t_stop - timebase.T_START) / timebase.T_SAMPLE)) + 2


def tone_streams(t_stop, amplitude=timebase.TONE_AMPLITUDE):
    count = stream_count(t_stop)
    i_bits, q_bits = dsm.tone_streams(count, amplitude)
    m = np.arange(count)
    return {
        "i": i_bits,
        "q": q_bits,
        "t_i": timebase.i_send(m),
        "t_q": timebase.q_send(m),
        "t_start": timebase.T_START,
        "amplitude": amplitude,
    }


def bench_points(kind, window, sample_delay, streams=None):
    # Run the sources a period past the stop time so that no edge near the end is cut.
    t_end = window.t_stop + timebase.PERIOD
    sources = {}
    if kind in ("carrier", "tone"):
        for k in range(4):
            sources[f"ph{k}_s"] = phase_points(k, t_end)
        sources["clk450_s"] = clk450_points(t_end)
    elif kind == "wake":
        t_on = timebase.clock_on(timebase.WAKE_EN)
        for k in range(4):
            sources[f"ph{k}_s"] = phase_points(k, t_end, t_on)
        awake = (timebase.WAKE_RESET_RELEASE, timebase.clock_sleep(timebase.WAKE_RESET_RELEASE))
        sources["clk450_s"] = clk450_points(t_end, (awake, (t_on, np.inf)))
        sources["rst_n_s"] = step_points(timebase.WAKE_RESET_RELEASE, t_end)
        sources["en_s"] = step_points(timebase.WAKE_EN, t_end)
    else:
        t_on = timebase.clock_on(timebase.SLEEP_EN)
        t_freeze = timebase.sleep_freeze()
        awake = (timebase.SLEEP_RESET_RELEASE, timebase.clock_sleep(timebase.SLEEP_RESET_RELEASE))
        for k in range(4):
            sources[f"ph{k}_s"] = frozen(phase_points(k, t_end, t_on), t_freeze, t_end)
        sources["clk450_s"] = frozen(clk450_points(t_end, (awake, (t_on, np.inf))), t_freeze, t_end)
        sources["rst_n_s"] = step_points(timebase.SLEEP_RESET_RELEASE, t_end)
        sources["en_s"] = window_points(timebase.SLEEP_EN, timebase.sleep_en_off(), t_end)

    if kind == "tone":
        m = np.arange(streams["i"].size)
        sources["din_i_s"] = stream_points(streams["i"], timebase.i_change(m, sample_delay), t_end)
        sources["din_q_s"] = stream_points(streams["q"], timebase.q_change(m, sample_delay), t_end)
    else:
        sources["din_i_s"] = constant_points(1, t_end)
        sources["din_q_s"] = constant_points(1, t_end)
    return sources


def include_text(kind, sources):
    blocks = [f"* {kind} bench stimulus"]
    for node, points in sources.items():
        blocks.append(pwl_source(node, node, points))
    return "\n".join(blocks) + "\n"


def param_text(windows):
    lines = ["* bench times", f".param t_start={timebase.T_START:.12e}",
             f".param t_release={timebase.T_RELEASE:.12e}"]
    for kind, window in windows.items():
        lines += [f".param t_stop_{kind}={window.t_stop:.12e}",
                  f".param t_rec0_{kind}={window.t_rec0:.12e}",
                  f".param t_rec1_{kind}={window.t_rec1:.12e}"]
    lines.append(f".param t_en_wake={timebase.WAKE_EN:.12e}")
    return "\n".join(lines) + "\n"


def write(out, sample_delay=timebase.SAMPLE_DELAY, carrier_periods=timebase.CARRIER_RECORD_PERIODS,
          tone_periods=timebase.TONE_RECORD_PERIODS, report=print, amplitude=timebase.TONE_AMPLITUDE):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    windows = {
        "carrier": timebase.carrier_window(carrier_periods),
        "tone": timebase.tone_window(tone_periods),
        "wake": timebase.wake_window(),
        "sleep": timebase.sleep_window(),
    }

    # Modulate the tone
    streams = tone_streams(windows["tone"].t_stop + timebase.PERIOD, amplitude)
    np.savez(out / "tone_streams.npz", **streams)
    report(f"wrote {out / 'tone_streams.npz'}: {streams['i'].size} I and Q samples, amplitude {amplitude:g}")

    # Write one include per bench
    for kind in KINDS:
        sources = bench_points(kind, windows[kind], sample_delay, streams)
        path = out / f"{kind}.inc"
        path.write_text(include_text(kind, sources))
        window = windows[kind]
        report(f"wrote {path}: {len(sources)} sources to {window.t_stop * 1e9:.4f} ns, "
               f"record {window.t_rec0 * 1e9:.4f} to {window.t_rec1 * 1e9:.4f} ns")

    # Share the times with decks and measures
    (out / "times.inc").write_text(param_text(windows))
    times = {kind: vars(window) for kind, window in windows.items()}
    times["t_en_wake"] = timebase.WAKE_EN
    times["sample_delay"] = sample_delay
    (out / "bench_times.json").write_text(json.dumps(times, indent=1) + "\n")
    report(f"wrote {out / 'times.inc'} and {out / 'bench_times.json'}, sample delay {sample_delay * 1e12:.1f} ps")
    return windows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benchlib.stimulus")
    parser.add_argument("--out", default="build/stim")
    parser.add_argument("--sample-delay-ps", type=float, default=timebase.SAMPLE_DELAY * 1e12)
    parser.add_argument("--carrier-periods", type=int, default=timebase.CARRIER_RECORD_PERIODS,
                        help="carrier record length in carrier periods")
    parser.add_argument("--tone-periods", type=int, default=timebase.TONE_RECORD_PERIODS,
                        help="tone record length in tone periods")
    parser.add_argument("--amplitude", type=float, default=timebase.TONE_AMPLITUDE,
                        help="baseband tone amplitude, full scale 1")
    args = parser.parse_args(argv)
    if args.carrier_periods < 1 or args.tone_periods < 1:
        parser.error("record lengths must be at least one period")
    if not 0 <= args.sample_delay_ps < timebase.SLOT * 1e12:
        parser.error("sample delay must be within one slot")
    if not 0 < args.amplitude <= 1:
        parser.error("tone amplitude must be above 0 and at most 1")
    write(args.out, args.sample_delay_ps * 1e-12, args.carrier_periods, args.tone_periods,
          amplitude=args.amplitude)
    return 0


if __name__ == "__main__":
    sys.exit(main())
