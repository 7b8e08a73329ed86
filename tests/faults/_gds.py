# DELIBERATE TEST BUG helpers: shared code of the damaged-copy scripts in tests/faults/.
# Reads a GDS, finds shapes of one cell by layer, writes a modified copy. Never used by product code.
from __future__ import annotations

import argparse
from pathlib import Path

import klayout.db as kdb


def parser(cell_arg: str = "cell") -> argparse.ArgumentParser:
    """The arguments every GDS fault script takes first: IN.gds, the cell to damage (``cell_arg``
    names it: ``cell`` or ``top``), OUT.gds."""
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument(cell_arg)
    ap.add_argument("out")
    return ap


def load(path):
    ly = kdb.Layout()
    ly.read(str(path))
    return ly


def open_cell(path, name):
    """(layout, cell) of the GDS ``path``; stops when it has no cell ``name``."""
    ly = load(path)
    cell = ly.cell(name)
    if cell is None:
        raise SystemExit(f"no cell {name} in {path}")
    return ly, cell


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


def write(ly, path, src):
    """Writes the damaged copy to ``path``; refuses to write over the input ``src``."""
    if Path(path).resolve() == Path(src).resolve():
        raise SystemExit("refusing to write over the input")
    ly.write(str(path))
