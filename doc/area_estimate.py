"""Area estimate of the blocks not drawn"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Each MOS finger takes its length plus 0.6 um of contacts and spacing by its width plus 0.6 um,
# and routing takes three times the devices' own area. A capacitor or resistor takes its body
# plus 1 um each way.
FINGER_MARGIN = 0.6
WIRING_FACTOR = 4.0
PASSIVE_MARGIN = 1.0
INSTANCES = {"clkbuf": 1, "tspc_ff": 18, "upmux": 9, "precharge": 1, "jinfirpa": 1}
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3}


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([un]?)", text)
    if not match:
        raise ValueError(f"size {text!r} is not in um or nm")
    return float(match.group(1)) * SCALE[match.group(2)]


def device_area(path):
    """Devices' own area of one subcircuit file, MOS and passive apart, in um2."""
    mos = 0.0
    passive = 0.0
    for line in Path(path).read_text().replace("\n+", " ").lower().splitlines():
        if not line[:1] in ("m", "x"):
            continue
        sizes = dict(re.findall(r"(\w+)=(\S+)", line))
        count = int(float(sizes.get("m", "1")))
        if "sg13_lv" in line:
            fingers = int(float(sizes.get("ng", "1")))
            width = microns(sizes["w"]) / fingers
            mos += count * fingers * (microns(sizes["l"]) + FINGER_MARGIN) * (width + FINGER_MARGIN)
        elif "cap_cmim" in line or "rhigh" in line:
            passive += count * (microns(sizes["w"]) + PASSIVE_MARGIN) * (microns(sizes["l"]) + PASSIVE_MARGIN)
    return mos, passive


def main():
    total = 0.0
    for cell, count in INSTANCES.items():
        mos, passive = device_area(ROOT / "cells" / f"{cell}.sp")
        area = count * (WIRING_FACTOR * mos + passive)
        total += area
        print(f"{cell}: {count} x ({mos:.1f} um2 MOS, {passive:.1f} um2 passive) -> {area:.0f} um2")
    print(f"estimated area of the blocks not drawn: {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
