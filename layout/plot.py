# ==============================================================================
# plot.py   PNG of a drawn cell from its GDS
# ==============================================================================
# Run with a Python that has the klayout module ($PYTHON_EXE); make plots
# writes doc/layout_CELL.png from build/layout/CELL.gds. The MIM layers are
# hidden so that the devices under them show.

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = "libs.tech/klayout/tech/sky130A.lyp"
HIDDEN     = ("areaid", "boundary", "pwell", "cfom", "cp1m", "cnsdm", "cpsdm", "cnwm", "ctm", "met4", "via3", "capm")


def plot(gds, png, properties, width):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"plot: {gds} holds no cell")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if any(word in node.name.lower() for word in HIDDEN):
            node.visible = False
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a drawn cell from its GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    if not Path(args.gds).is_file():
        print(f"plot: {args.gds} is missing; run make layout", file=sys.stderr)
        return 1
    box = plot(args.gds, args.png, pdk / PROPERTIES, args.width)
    print(f"plot: {args.png}, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
