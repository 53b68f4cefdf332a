"""Real-number model characterisation and run"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchlib import dsm, spectrum, timebase  # noqa: E402
from benchlib.measure import load_times  # noqa: E402
from benchlib.wave import MeasureError, read_wave  # noqa: E402

UNITS = 40
AC_FREQUENCIES = (0.3e9, 0.9e9)
SHARE_STEP = 1.0e-9
SHARE_STOP = 2.0e-9
NETWORK = {"l_series": 30.3e-9, "c_shunt": 1.53e-12, "l_load": 7.66e-9, "q_inductor": 15.0,
           "r_load": timebase.R_LOAD}
NR_SAMPLES = 1 << 15
NR_SETTLE = 1024
CARRIER_SAMPLES = 256
CARRIER_TAP_ON = 16
CARRIER_PERIODS = 64
POINTS_PER_PERIOD = 32

# burst.inc raises tap enable 2.2 ns after the precharge release, over 50 ps
TAP_ON = timebase.T_RELEASE + 2.225e-9

SOURCES = ["jinfirpa_rnm.sv", "match_network.sv", "tb_rnm.sv"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class CharacteriseError(RuntimeError):
    pass


# Fits

def branch_fit(frequency, admittance, c_array, c_par):
    """Series resistance of the array branch from the admittance at outp, once Cp is known."""
    omega = 2 * np.pi * frequency
    branch = 1.0 / (admittance - 1j * omega * c_par)
    resistance = float(np.real(branch))
    if not np.isfinite(resistance) or resistance <= 0:
        raise MeasureError(f"array branch resistance {resistance} ohm is not positive")
    return resistance


def split_capacitance(frequency, admittance, share):
    """Array and top-plate parasitic capacitance from the low-frequency admittance and the charge share.

    The imaginary part at a low frequency is the whole top-plate capacitance, and a step of every
    bottom plate moves the floating top plate by the array's share of it.
    """
    if not 0 < share < 1:
        raise MeasureError(f"charge share {share} is outside 0 to 1")
    total = float(np.imag(admittance)) / (2 * np.pi * frequency)
    if not np.isfinite(total) or total <= 0:
        raise MeasureError(f"top-plate capacitance {total} F is not positive")
    return share * total, (1 - share) * total


def charge_share(t, v, t_step, vdd, settle=0.5e-9):
    """Top-plate step over the bottom-plate step, from the floating outp before and after the edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before = (t > t_step - settle) & (t < t_step)
    after = (t > t_step + settle) & (t < t_step + 2 * settle)
    if not np.any(before) or not np.any(after):
        raise MeasureError("share record does not cover the step")
    return float((np.mean(v[after]) - np.mean(v[before])) / vdd)


def rise_time(t, v, t_on, fraction=1 - np.exp(-1), final_periods=8):
    """Time from t_on until the carrier's amplitude first reaches the fraction of its final value.

    The amplitude is taken over one carrier period centred on each point of a grid an eighth of a
    period apart, and the final value over the last final_periods periods of the record.
    """
    period = timebase.PERIOD
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise MeasureError("envelope needs matching time and value arrays")
    end = t[-1] - period / 2
    if end - t_on < (final_periods + 2) * period or t[0] > t_on - period / 2:
        raise MeasureError("record is too short around tap enable")

    def amplitude(centre):
        return abs(spectrum.amplitudes(t, v, centre - period / 2, centre + period / 2)[1])

    final = np.median([amplitude(end - k * period) for k in range(final_periods)])
    if final <= 0:
        raise MeasureError("no carrier at the end of the record")
    centres = t_on + np.arange(0, (end - t_on) / (period / 8)) * (period / 8)
    levels = np.array([amplitude(c) for c in centres]) / final
    above = np.flatnonzero(levels >= fraction)
    if above.size == 0:
        raise MeasureError("the carrier never reaches the fraction of its final value")
    k = above[0]
    if k == 0:
        return 0.0
    crossing = centres[k - 1] + (fraction - levels[k - 1]) / (levels[k] - levels[k - 1]) * (period / 8)
    return float(crossing - t_on)


# Simulations

def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    print(f"characterise: ngspice {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise CharacteriseError(f"ngspice {name} failed, see {folder / (name + '.log')}")


def pacore_lines(header, netlist, level):
    rf = " ".join(["rf"] * 18)
    return (f".include {header}\n.include {netlist}\n"
            "vdda vdda 0 {vdd}\nvss vss 0 0\n"
            f"vrf rfs 0 {level}\nrrf rfs rf 100\n"
            f"xpa {rf} vdda vss outp outn pacore\n")


def admittance_run(folder, header, netlist, level, label):
    # One ac run for each frequency, each written as its own line
    lines = []
    for f in AC_FREQUENCIES:
        lines.append(f"ac lin 1 {f:.6g} {f:.6g}\n"
                     f"let yr = real(-i(vp))\nlet yi = imag(-i(vp))\n"
                     f"echo \"{f:.6g} $&yr $&yi\" >> adm_{label}.txt\ndestroy all\n")
    text = (f"pacore admittance at outp, tap inputs at {label}\n" + pacore_lines(header, netlist, level)
            + "vp outp 0 dc {vdd/2} ac 1\nvn outn 0 {vdd/2}\n"
            ".control\nset num_threads=1\n"
            f"echo \"frequency yr yi\" > adm_{label}.txt\n" + "".join(lines) + "quit\n.endc\n.end\n")
    ngspice(folder, f"adm_{label}", text)
    return read_admittance(folder / f"adm_{label}.txt")


def read_admittance(path):
    if not path.is_file():
        raise MeasureError(f"{path}: admittance table not found")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != ["frequency", "yr", "yi"]:
        raise MeasureError(f"{path}: admittance table has no header")
    try:
        table = {float(f): complex(float(yr), float(yi)) for f, yr, yi in rows[1:]}
    except ValueError:
        raise MeasureError(f"{path}: garbled admittance row") from None
    missing = [f for f in AC_FREQUENCIES if not any(abs(f - g) < 1 for g in table)]
    if missing:
        raise MeasureError(f"{path}: no admittance at {missing}")
    return {f: table[min(table, key=lambda g: abs(g - f))] for f in AC_FREQUENCIES}


def share_run(folder, header, netlist):
    text = ("pacore charge share, every bottom plate stepped with outp floating\n"
            + pacore_lines(header, netlist, f"pwl(0 0 {SHARE_STEP:.4g} 0 {SHARE_STEP + 40e-12:.4g} {{vdd}})")
            + "rp outp mid 1e12\nvp mid 0 {vdd/2}\nvn outn 0 {vdd/2}\n"
            f".ic v(outp)={{vdd/2}}\n.tran 5p {SHARE_STOP:.4g}\n"
            ".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n"
            "let top = v(outp)\nwrdata share.wave top\nquit\n.endc\n.end\n")
    ngspice(folder, "share", text)
    wave = read_wave(folder / "share.wave", ["top"])
    return wave["time"], wave["top"]


def carrier_run(folder, header, netlist):
    deck = (ROOT / "benches/carrier.sp").read_text().replace("$ROOT", str(ROOT))
    title, rest = deck.split("\n", 1)
    text = f"{title} (model bench)\n.include {header}\n.include {netlist}\n{rest}"
    ngspice(folder, "carrier", text)
    wave = read_wave(folder / "carrier.wave", ["vload"])
    return wave["time"], wave["vload"]


def write_streams(path, i_bits, q_bits):
    path.write_text("".join(f"{int(i > 0)} {int(q > 0)}\n" for i, q in zip(i_bits, q_bits)))


def model_run(folder, build, name, parameters, samples, tap_on, streams):
    out = folder / f"{name}.out"
    args = [f"+{key}={value:.9g}" for key, value in parameters.items()]
    args += [f"+samples={samples}", f"+tap_on={tap_on}", f"+streams={streams}", f"+out={out}"]
    print(f"characterise: model {name}, {samples} samples", flush=True)
    result = subprocess.run(["vvp", "-n", str(build), *args], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "tb_rnm: done" not in result.stdout:
        raise CharacteriseError(f"model run {name} failed, see {folder / (name + '.log')}")
    data = read_model(out)
    return data


def read_model(path):
    if not path.is_file():
        raise MeasureError(f"{path}: model output not found")
    with path.open() as handle:
        header = handle.readline().split()
        if header != ["time", "vload_fir", "vload_one"]:
            raise MeasureError(f"{path}: model output has no header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError:
            raise MeasureError(f"{path}: garbled model output") from None
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: model output is short or not finite")
    return data


# Figures

def band_noise_reduction(t, v_taps, v_one, t0, t1):
    """Band noise of one tap over that of the taps, each over its own tone, in dB."""
    taps = spectrum.noise_to_tone(t, v_taps, t0, t1, points_per_period=POINTS_PER_PERIOD)
    one = spectrum.noise_to_tone(t, v_one, t0, t1, points_per_period=POINTS_PER_PERIOD)
    return 10 * np.log10(one / taps)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/characterise.py")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--stim", default=str(ROOT / "build/stim"))
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist", "vdd"):
        if getattr(args, name) in (None, ""):
            parser.error(f"--{name} is needed (or its SIGNOFF_ variable)")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(args.vdd)

    try:
        # Characterise the extracted pacore
        spiceinit(folder)
        low = admittance_run(folder, args.header, args.netlist, 0, "low")
        high = admittance_run(folder, args.header, args.netlist, "{vdd}", "high")
        t, top = share_run(folder, args.header, args.netlist)
        share = charge_share(t, top, SHARE_STEP + 20e-12, vdd)
        f_low, f_carrier = AC_FREQUENCIES
        c_array, c_par = split_capacitance(f_low, 0.5 * (low[f_low] + high[f_low]), share)
        r_low = branch_fit(f_carrier, low[f_carrier], c_array, c_par)
        r_high = branch_fit(f_carrier, high[f_carrier], c_array, c_par)
        ron_unit = UNITS * 0.5 * (r_low + r_high)
        print(f"characterise: share {share:.4f}, array {c_array * 1e12:.4f} pF, top plate "
              f"{c_par * 1e12:.4f} pF, branch {r_low:.3f} ohm (n on) {r_high:.3f} ohm (p on)", flush=True)

        # Full-scale carrier on the transistors
        t_tr, v_tr = carrier_run(folder, args.header, args.netlist)
        t0, t1 = load_times(args.stim, "carrier")
        pout_transistors = spectrum.pout_dbm(t_tr, v_tr, t0, t1)
        rise_transistors = rise_time(t_tr, v_tr, TAP_ON)

        # Build the model
        build = folder / "tb_rnm.vvp"
        sources = [str(ROOT / "model" / name) for name in SOURCES]
        result = subprocess.run(["iverilog", "-g2012", "-o", str(build), *sources],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise CharacteriseError(f"iverilog failed: {result.stderr.strip()[:400]}")
        parameters = {"vdd": vdd, "ron_unit": ron_unit, "c_unit": c_array / UNITS, "c_par": c_par,
                      **NETWORK}

        # Full-scale carrier on the model
        write_streams(folder / "carrier.txt", np.ones(CARRIER_SAMPLES), np.ones(CARRIER_SAMPLES))
        data = model_run(folder, build, "model_carrier", parameters, CARRIER_SAMPLES, CARRIER_TAP_ON,
                         folder / "carrier.txt")
        t_model = data[:, 0]
        m1 = CARRIER_SAMPLES * timebase.T_SAMPLE - timebase.PERIOD
        pout_model = spectrum.pout_dbm(t_model, data[:, 1], m1 - CARRIER_PERIODS * timebase.PERIOD, m1)
        rise_model = rise_time(t_model, data[:, 1], CARRIER_TAP_ON * timebase.T_SAMPLE)

        # Long modulator spectrum on the model
        i_bits, q_bits = dsm.tone_streams(NR_SETTLE + NR_SAMPLES)
        write_streams(folder / "tone.txt", i_bits, q_bits)
        data = model_run(folder, build, "model_tone", parameters, NR_SETTLE + NR_SAMPLES, 0,
                         folder / "tone.txt")
        r0 = NR_SETTLE * timebase.T_SAMPLE
        r1 = (NR_SETTLE + NR_SAMPLES) * timebase.T_SAMPLE
        nr = band_noise_reduction(data[:, 0], data[:, 1], data[:, 2], r0, r1)
    except (MeasureError, CharacteriseError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    figures = {
        "ron_unit_ohm": ron_unit,
        "c_unit_ff": c_array / UNITS * 1e15,
        "c_par_ff": c_par * 1e15,
        "pout_transistors_dbm": pout_transistors,
        "pout_model_dbm": pout_model,
        "rise_transistors_ns": rise_transistors * 1e9,
        "rise_model_ns": rise_model * 1e9,
        "nr_db": nr,
        "dfund_db": pout_model - pout_transistors,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"characterise: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
