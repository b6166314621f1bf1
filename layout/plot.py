"""Plot a GDS to a PNG with the kit's layer colours (KLayout's Python module).

Usage: python3 layout/plot.py GDS PNG [--cell NAME] [--width PIXELS]
The top cell is drawn unless --cell names another; all hierarchy levels are shown.
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def layer_props():
    """The kit's layer properties file, or None (KLayout's default colours)."""
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    return path if os.path.isfile(path) else None


def plot(gds, png, cell=None, width=1200):
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"no GDS at {gds}")
    layout = db.Layout()
    layout.read(gds)
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{gds}: {len(tops)} top cells, name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise ValueError(f"{gds}: no cell {cell}")
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{gds}: cell {top.name} is empty")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    props = layer_props()
    if props:
        view.load_layer_props(props)
    else:
        view.add_missing_layers()
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(png, width, height)
    return width, height


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--cell", default=None)
    ap.add_argument("--width", type=int, default=1200)
    a = ap.parse_args(argv)
    w, h = plot(a.gds, a.png, a.cell, a.width)
    print(f"{a.png}: {w} x {h} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
