"""rhigh implant marks"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# GDS layers: pSD, nSD, EXTBlock, PolyRes
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# half the least EXTBlock space, rounded up
CLOSING_UM = 0.16


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"rhigh_marks: no layout at {args.gds}")

    layout = db.Layout()
    layout.read(str(args.gds))
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    marks = [layout.layer(*NSD), layout.layer(*EXTBLOCK)]

    # Cover every rhigh with nSD and EXTBlock where its pSD lies, as the kit's own rhigh has them.
    # Magic leaves both out, and without them the kit's decks read the body as another device.
    # The marks go in the top cell, closed across the gaps between neighbouring strips, because
    # strips at the bank's pitch would leave EXTBlock gaps under its least space.
    top = layout.top_cell()
    marks_region = db.Region()
    count = 0
    iterator = top.begin_shapes_rec(psd)
    while not iterator.at_end():
        if iterator.cell().name.startswith("rhigh") and not iterator.cell().shapes(polyres).is_empty():
            marks_region.insert(iterator.shape().polygon.transformed(iterator.trans()))
            count += 1
        iterator.next()
    if count == 0:
        sys.exit(f"rhigh_marks: no rhigh in {args.gds}")
    closing = int(round(CLOSING_UM / layout.dbu))
    marks_region = marks_region.merged().sized(closing).sized(-closing)
    for layer in marks:
        top.shapes(layer).insert(marks_region)

    layout.write(str(args.gds))
    print(f"rhigh_marks: nSD and EXTBlock over {count} rhigh strips in {args.gds}")


if __name__ == "__main__":
    main()
