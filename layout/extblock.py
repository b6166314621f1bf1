"""Add EXTBlock (111/0) over each rppd that Magic wrote without it (KLayout's Python module).

Usage: python3 layout/extblock.py GDS [OUT]   (OUT defaults to GDS, rewritten in place)
In every cell whose name starts with 'rppd', one EXTBlock rectangle covers all the resistor poly (5/0,
the strips with their contact heads) grown by 0.18 um, as the kit's own rppd cell draws it. A cell that
already holds EXTBlock is left alone. Exits non-zero when the GDS holds no rppd cell.
"""
import sys

import klayout.db as db

POLY = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(layout):
    """Add the EXTBlock rectangle to every rppd cell; return the names of the cells changed."""
    poly = layout.find_layer(*POLY)
    ext = layout.layer(*EXTBLOCK)
    changed = []
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if not cell.shapes(ext).is_empty():
            continue
        if poly is None or cell.shapes(poly).is_empty():
            raise ValueError(f"rppd cell {cell.name} has no poly")
        box = db.Region(cell.shapes(poly)).bbox()
        grow = int(round(GROW_UM / layout.dbu))
        cell.shapes(ext).insert(box.enlarged(grow, grow))
        changed.append(cell.name)
    return changed


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    src = argv[1]
    out = argv[2] if len(argv) == 3 else src
    layout = db.Layout()
    layout.read(src)
    rppd = [c.name for c in layout.each_cell() if c.name.startswith("rppd")]
    if not rppd:
        print(f"{src}: no rppd cell", file=sys.stderr)
        return 1
    changed = add_extblock(layout)
    layout.write(out)
    print(f"{out}: EXTBlock added in {len(changed)} of {len(rppd)} rppd cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
