#!/usr/bin/env python3
"""Precharge settling and burst common mode"""

import argparse
import re
import sys
from pathlib import Path

# The sequencer holds en off for 9.1 us after reset, twice the settling time.
SETTLE_LIMIT_US = 4.55
OFFSET_LIMIT_MV = 10.0
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class LogError(ValueError):
    pass


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: log not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise LogError(f"{path}: log is empty")
    return path, text


def figures(path, text, pattern, count):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise LogError(f"{path}: no line matches {pattern!r}")
    values = [float(value) for value in match.groups()]
    if len(values) != count:
        raise LogError(f"{path}: expected {count} figures in {match.group(0)!r}")
    return values


def settle_time_us(log):
    path, text = read_log(log)
    (seconds,) = figures(path, text, rf"^t_10mv_us\s*=\s*{NUMBER}\s*$", 1)
    return seconds * 1e6


def burst_figures(log):
    path, text = read_log(log)
    offset_p, offset_n = figures(path, text, rf"^burst: settled offset outp {NUMBER} mV outn {NUMBER} mV$", 2)
    resistance, tau = figures(path, text, rf"^burst: common-mode resistance {NUMBER} Mohm and time constant {NUMBER} us$", 2)
    precharge, core = figures(path, text, rf"^burst: asleep precharge supply current {NUMBER} uA and pacore {NUMBER} uA$", 2)
    shunt, loss = figures(path, text, rf"^burst: precharge shunt at 900 MHz {NUMBER} kohm and loss {NUMBER} dB$", 2)
    return {
        "offset_p_mv": offset_p,
        "offset_n_mv": offset_n,
        "resistance_mohm": resistance,
        "tau_us": tau,
        "precharge_ua": precharge,
        "core_ua": core,
        "shunt_kohm": shunt,
        "loss_db": loss,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prechargecheck.py")
    parser.add_argument("--settle", required=True, help="ngspice.log of the settle deck")
    parser.add_argument("--settle-high", required=True, help="ngspice.log of the settle_high deck")
    parser.add_argument("--burst", required=True, help="ngspice.log of the burst deck")
    args = parser.parse_args(argv)
    failures = 0

    # check the settling from each rail
    for name, log in (("ground", args.settle), ("the supply", args.settle_high)):
        try:
            time = settle_time_us(log)
        except LogError as error:
            print(f"precharge: FAIL, {error}")
            failures += 1
            continue
        print(f"precharge: from {name} to 10 mV of mid-rail in {time:.2f} us (limit {SETTLE_LIMIT_US} us)")
        if not 0 < time <= SETTLE_LIMIT_US:
            failures += 1

    # check the burst's settled common mode
    try:
        burst = burst_figures(args.burst)
    except LogError as error:
        print(f"precharge: FAIL, {error}")
        return 1
    worst = max(burst["offset_p_mv"], burst["offset_n_mv"], key=abs)
    print(f"precharge: burst offset outp {burst['offset_p_mv']:+.4f} mV, outn {burst['offset_n_mv']:+.4f} mV, "
          f"worst {worst:+.4f} mV (limit {OFFSET_LIMIT_MV} mV)")
    print(f"precharge: burst common mode {burst['resistance_mohm']:.3g} Mohm, time constant {burst['tau_us']:.3g} us")
    print(f"precharge: asleep, precharge {burst['precharge_ua']:.2f} uA, pacore {burst['core_ua']:.2f} uA")
    print(f"precharge: shunt on an output at 900 MHz {burst['shunt_kohm']:.0f} kohm, loss {burst['loss_db']:.4f} dB")
    if abs(worst) > OFFSET_LIMIT_MV:
        failures += 1
    print(f"precharge: {'FAIL' if failures else 'pass'} ({failures} failed checks)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
