# ==============================================================================
# plot.py   PNG of a drawn cell from its GDS
# ==============================================================================
# Run with a Python that has the klayout module ($PYTHON_EXE); make plots
# writes doc/layout_CELL.png from build/layout/CELL.gds. The MIM layers are
# hidden so that the devices under them show. A marks file (one box a line:
# name x1 y1 x2 y2, in um) outlines places of the tile that the layers hide,
# such as the in pad and the bias cell's corner.

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = "libs.tech/klayout/tech/sky130A.lyp"
HIDDEN     = ("areaid", "boundary", "pwell", "cfom", "cp1m", "cnsdm", "cpsdm", "cnwm", "ctm", "met4", "via3", "capm")
MARK_LAYER = (1000, 0)
MARK_COLOR = 0xffffff
MARK_WIDTH = 0.8


def read_marks(path):
    """Boxes to outline, as (name, x1, y1, x2, y2) in um."""
    marks = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            name, x1, y1, x2, y2 = words[0], *map(float, words[1:])
        except ValueError:
            raise SystemExit(f"plot: {path}, line {number}: '{line}' is not a name and four numbers") from None
        if x2 <= x1 or y2 <= y1:
            raise SystemExit(f"plot: {path}, line {number}: the box of {name} is empty")
        marks.append((name, x1, y1, x2, y2))
    return marks


def outline(layout, cell, marks):
    layer = layout.layer(*MARK_LAYER)
    for name, x1, y1, x2, y2 in marks:
        corners = [db.DPoint(x1, y1), db.DPoint(x2, y1), db.DPoint(x2, y2), db.DPoint(x1, y2), db.DPoint(x1, y1)]
        cell.shapes(layer).insert(db.DPath(corners, MARK_WIDTH))
        text = db.DText(name, db.DTrans(x1 + 2 * MARK_WIDTH, y2 - 2 * MARK_WIDTH))
        text.size = 8 * MARK_WIDTH
        text.valign = db.VAlign.VAlignTop
        cell.shapes(layer).insert(text)


def plot(gds, png, properties, width, marks=(), shown_layers=()):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"plot: {gds} holds no cell")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    if marks:
        shown = view.cellview(0).layout()
        outline(shown, shown.top_cell(), marks)
        node = lay.LayerProperties()
        node.source = f"{MARK_LAYER[0]}/{MARK_LAYER[1]}@1"
        node.frame_color = node.fill_color = MARK_COLOR
        node.dither_pattern = 1
        node.name = "marks"
        view.insert_layer(view.end_layers(), node)
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        name = node.name.lower()
        if any(word in name for word in HIDDEN) and not any(word in name for word in shown_layers):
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
    parser.add_argument("--marks", help="file of boxes to outline, one a line: name x1 y1 x2 y2")
    parser.add_argument("--show", action="append", default=[], help="a hidden layer to show, such as met4")
    args = parser.parse_args(argv)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    if not Path(args.gds).is_file():
        print(f"plot: {args.gds} is missing; run make layout", file=sys.stderr)
        return 1
    if args.marks and not Path(args.marks).is_file():
        print(f"plot: {args.marks} is missing; run make layout", file=sys.stderr)
        return 1
    marks = read_marks(args.marks) if args.marks else ()
    box = plot(args.gds, args.png, pdk / PROPERTIES, args.width, marks, [word.lower() for word in args.show])
    print(f"plot: {args.png}, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
