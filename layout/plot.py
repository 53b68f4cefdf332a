"""Layout picture of a drawn block"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# drawn layers shown, by GDS layer: wells and diffusion, poly, metals, MIM, poly resistors and top metals
SHOWN = {1, 5, 8, 10, 30, 36, 50, 67, 126, 128, 134}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"plot: no layout at {args.gds}")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        sys.exit(f"plot: no layer properties at {properties}")

    # load the layout with the kit's colours
    print(f"plot: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # hide datatypes other than the drawn ones
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source_datatype == 0 and node.source_layer in SHOWN
        layers.next()

    # write the whole block
    view.zoom_fit()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, args.height)
    size = args.png.stat().st_size
    print(f"plot: wrote {args.png}, {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit(f"plot: {args.png} is over 200 kB")


if __name__ == "__main__":
    main()
