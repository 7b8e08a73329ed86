"""Generator of the deck's own test layouts for cell selection and absent layers (drawn here with
klayout.db; the GDS files are not committed).

  python tests/cases/deck/make_cases.py OUTDIR      writes OUTDIR/<case>.gds for every case below

CASES gives, per case, what a deck run with no --cell must do with it:
  tree            cells judged: those whose tree holds Activ, at any depth; the others listed as not
                  judged. The guarded NMOS of the ring case "closed" (tests/cases/ring/make_cases.py)
                  is the leaf cell holding Activ, so the ring rule passes every cell judged.
  no_activ        a fill-like cell (NWell, pSD, ThickGateOx, Metal1 rails with labels, no Activ): its
                  top cell is judged with nothing to judge, and passes with 0 n+ regions.
  one_device_<L>  one box on kit device layer L and one on 200/0 (a layer the kit does not use): just
                  inside the "none of the kit's device layers" refusal, so it is judged.
  no_device       the same two boxes, both on 200/0 and 201/0: just past it (bad input, exit 2).
Drawing sizes are plain sizes of these test layouts, not limits.
"""
from __future__ import annotations

import sys
from pathlib import Path

_REPO = Path(__file__).resolve().parents[3]
if str(_REPO) not in sys.path:
    sys.path.insert(0, str(_REPO))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # tests/cases: casegds

import casegds  # noqa: E402

from unleak.db import kdb  # noqa: E402
from unleak.kit import LAYERS  # noqa: E402
from unleak.layout import DEVICE_LAYERS  # noqa: E402

DBU = 0.001
FOREIGN = ((200, 0), (201, 0))   # layer numbers the kit's layer map does not use

# cell -> True when its tree holds Activ, for case "tree"
TREE = {
    "closed": True,         # the ring case: NMOS in a grounded ring (Activ of its own)
    "mid": True,            # no shape of its own; places "closed"
    "assembly": True,       # top: places "mid" and "rails"
    "rails": False,         # Metal1 rails with labels, NWell: no Activ
    "fill_top": False,      # a second top cell: places "rails" only
}

CASES = {"tree": "cells whose tree holds Activ judged", "no_activ": "fill-like GDS, nothing to judge",
         "no_device": "no kit device layer"}
CASES.update({f"one_device_{n}": f"one box on {n} only" for n in DEVICE_LAYERS})


def _ring_cases():
    import importlib.util
    path = _REPO / "tests" / "cases" / "ring" / "make_cases.py"
    spec = importlib.util.spec_from_file_location("ring_make_cases", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _box(cell, ly, ld, x0, y0, x1, y1):
    cell.shapes(ly.layer(*ld)).insert(kdb.DBox(x0, y0, x1, y1))


def _rails(ly, cell):
    _box(cell, ly, LAYERS["NWell"], 0.0, 2.0, 3.0, 4.0)
    _box(cell, ly, LAYERS["pSD"], 0.0, 0.0, 3.0, 2.0)
    _box(cell, ly, LAYERS["ThickGateOx"], 0.0, 0.0, 3.0, 4.0)
    for y0, y1, net in ((-0.2, 0.2, "VSS"), (3.8, 4.2, "VDD")):
        _box(cell, ly, LAYERS["Metal1"], 0.0, y0, 3.0, y1)
        cell.shapes(ly.layer(*LAYERS["Metal1.text"])).insert(kdb.DText(net, kdb.DTrans(kdb.DVector(1.5, (y0 + y1) / 2))))


def build(name: str, ly) -> None:
    if name == "tree":
        _ring_cases().build("closed", ly)
        closed = ly.cell("closed")
        mid = ly.create_cell("mid")
        mid.insert(kdb.DCellInstArray(closed.cell_index(), kdb.DTrans()))
        rails = ly.create_cell("rails")
        _rails(ly, rails)
        top = ly.create_cell("assembly")
        top.insert(kdb.DCellInstArray(mid.cell_index(), kdb.DTrans()))
        top.insert(kdb.DCellInstArray(rails.cell_index(), kdb.DTrans(kdb.DVector(20.0, 0.0))))
        fill = ly.create_cell("fill_top")
        fill.insert(kdb.DCellInstArray(rails.cell_index(), kdb.DTrans()))
    elif name == "no_activ":
        _rails(ly, ly.create_cell("no_activ"))
    elif name.startswith("one_device_"):
        c = ly.create_cell(name)
        _box(c, ly, LAYERS[name[len("one_device_"):]], 0.0, 0.0, 1.0, 1.0)
        _box(c, ly, FOREIGN[0], 2.0, 0.0, 3.0, 1.0)
    elif name == "no_device":
        c = ly.create_cell(name)
        _box(c, ly, FOREIGN[0], 0.0, 0.0, 1.0, 1.0)
        _box(c, ly, FOREIGN[1], 2.0, 0.0, 3.0, 1.0)
    else:
        raise KeyError(f"no deck case '{name}'")


def write_case(name: str, outdir: Path) -> Path:
    return casegds.write_layout(outdir / f"{name}.gds", DBU, lambda ly: build(name, ly))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUTDIR")
    for n in CASES:
        print(f"{n}: {write_case(n, Path(sys.argv[1]))}")
