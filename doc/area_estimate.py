"""Area estimate of the top level between the drawn leaves"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# A capacitor takes its body plus 1 um each way. A wire between leaves takes its length, estimated
# from its load at 0.2 fF/um as in cells/jinfirpa.sp, by a 1 um track with its spacing.
PASSIVE_MARGIN = 1.0
WIRE_FF_PER_UM = 0.2
TRACK_PITCH = 1.0
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3}
FARAD = {"f": 1.0, "p": 1e3}


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([un]?)", text)
    if not match:
        raise ValueError(f"size {text!r} is not in um or nm")
    return float(match.group(1)) * SCALE[match.group(2)]


def femtofarads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fp])", text)
    if not match:
        raise ValueError(f"capacitance {text!r} is not in fF or pF")
    return float(match.group(1)) * FARAD[match.group(2)]


def level_area(path):
    """Capacitors' and wires' own area of the top level, in um2."""
    passive = 0.0
    wiring = 0.0
    for line in Path(path).read_text().replace("\n+", " ").lower().splitlines():
        if not line.startswith("x"):
            continue
        sizes = dict(re.findall(r"(\w+)=(\S+)", line))
        count = int(float(sizes.get("m", "1")))
        if "cap_cmim" in line:
            passive += count * (microns(sizes["w"]) + PASSIVE_MARGIN) * (microns(sizes["l"]) + PASSIVE_MARGIN)
        elif "cparasitic" in line:
            wiring += femtofarads(sizes["c"]) / WIRE_FF_PER_UM * TRACK_PITCH
    return passive, wiring


def main():
    passive, wiring = level_area(ROOT / "cells" / "jinfirpa.sp")
    print(f"vddd decoupling: {passive:.0f} um2")
    print(f"wires between the leaves: {wiring:.0f} um2")
    print(f"estimated area of the top level between the drawn leaves: {passive + wiring:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
