"""Writes doc/ronzgf_biquad_2p1z.png, a generated picture of the drawn biquad, from its GDS."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/ronzgf_biquad_2p1z.gds")
    parser.add_argument("--png", default="doc/ronzgf_biquad_2p1z.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        sys.exit(f"render: {gds} is missing, run make layout first")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"render: no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
    height = max(200, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
    size = Path(args.png).stat().st_size
    if size == 0:
        sys.exit(f"render: {args.png} is empty")
    print(f"render: wrote {args.png}, {args.width} x {height} pixels, {size // 1024} kB")


if __name__ == "__main__":
    main()
