# DELIBERATE TEST BUG helpers: shared code of the damaged-copy scripts in tests/faults/.
# Reads a GDS, finds shapes of one cell by layer, writes a modified copy. Never used by product code.
from __future__ import annotations

import klayout.db as kdb


def load(path):
    ly = kdb.Layout()
    ly.read(str(path))
    return ly


def label_point(ly, cell, text, ld=(8, 25)):
    li = ly.find_layer(*ld)
    for s in cell.shapes(li).each():
        if s.is_text() and s.text.string == text:
            d = s.text.trans.disp
            return kdb.Point(d.x, d.y)
    raise SystemExit(f"label {text} not found in {cell.name}")


def net_region(ly, cell, text, ld=(8, 0)):
    """Merged Metal1 polygon(s) holding the label ``text``."""
    li = ly.find_layer(*ld)
    pt = label_point(ly, cell, text)
    reg = kdb.Region(cell.begin_shapes_rec(li)).merged()
    return kdb.Region([p for p in reg.each() if p.inside(pt)])


def write(ly, path):
    ly.write(str(path))
