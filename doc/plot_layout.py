"""Render drawn Trokel cells side by side into a small PNG for the datasheet.

    $PYTHON_EXE doc/plot_layout.py [-o doc/layout.png] [GDS ...]

GDS defaults to build/gds/trokel_gaincell.gds and build/gds/trokel_follower.gds
(make layout writes them). Each file's top cell is drawn at the same scale, left
to right, titled with its name and its size in um; layer colours come from the
kit's KLayout layer properties ($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp)
when present. Needs KLayout's Python module (klayout.db, klayout.lay), which
$PYTHON_EXE has; the view is drawn off screen. doc/layout.png is written by this
script.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

DEFAULT_GDS = ["build/gds/trokel_gaincell.gds", "build/gds/trokel_follower.gds"]
TITLE_LAYER = db.LayerInfo(1000, 0, "title")
GAP_UM = 6.0          # between neighbouring cells
WIDTH_PX = 900        # image width; the height follows the drawing


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops)
        sys.exit(f"plot_layout: {path} has {len(tops)} top cells ({names}), expected one")
    return tops[0]


def combine(paths):
    """One layout holding each file's top cell, placed left to right; titles above."""
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("trokel_layout_plot")
    title = out.layer(TITLE_LAYER)
    x = 0.0
    boxes = []
    for path in paths:
        src = db.Layout()
        src.read(path)
        stop = top_cell(src, path)
        bb = stop.dbbox()
        if bb.empty():
            sys.exit(f"plot_layout: {path}: top cell {stop.name} is empty")
        cell = out.create_cell(stop.name)
        cell.copy_tree(stop)
        # lower-left corner of this cell's box at (x, 0)
        out_t = db.DCplxTrans(1.0, 0, False, x - bb.left, -bb.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), out_t))
        w, h = bb.width(), bb.height()
        boxes.append((stop.name, x, w, h))
        x += w + GAP_UM
    height = max(h for _, _, _, h in boxes)
    size = 0.06 * max(height, 10.0)
    for name, x0, w, h in boxes:
        label = f"{name}  {w:.1f} x {h:.1f} um"
        top.shapes(title).insert(db.DText(label, db.DTrans(x0, height + 1.5 * size), size, 0))
    return out, top, x - GAP_UM, height + 3.5 * size


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="*", default=DEFAULT_GDS)
    ap.add_argument("-o", "--out", default="doc/layout.png")
    args = ap.parse_args(argv)
    missing = [p for p in args.gds if not os.path.isfile(p)]
    if missing:
        sys.exit("plot_layout: missing GDS: " + ", ".join(missing) + " (make layout writes them)")

    layout, top, width, height = combine(args.gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "1")          # a vector font, drawn at the text's size
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    view.set_config("cell-box-color", "#000000")
    cv = view.show_layout(layout, False)
    view.active_cellview().cell = top
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.add_missing_layers()
    view.max_hier()
    margin = 0.03 * max(width, height)
    box = db.DBox(-margin, -margin, width + margin, height + margin)
    height_px = max(200, int(WIDTH_PX * box.height() / box.width()))
    view.save_image_with_options(args.out, WIDTH_PX, height_px, 0, 1, 0, box, False)
    print(f"plot_layout: wrote {args.out} ({WIDTH_PX} x {height_px} px, cv {cv})")


if __name__ == "__main__":
    main()
