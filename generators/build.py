"""Build the unleak row cells and their abutment arrays.

    python -m generators.build --out DIR

writes DIR/<cell>.gds for each cell of the library (config/library.yaml), DIR/unleak_hv.gds (every cell as a top cell),
DIR/arrays.gds (top cells: each comb cell between two taps, row_tap_inv_tap, row_tap_buf_4_tap, ...;
row_tap_fill_inv_tap; abut_array; see generators/arrays.py), the parent
netlists DIR/<array>.cdl (the parent .SUBCKT only; the cells' own CDL is in cells/<cell>/<cell>.cdl)
and DIR/geometry.yaml (the row and cell numbers the generators used, in um).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as kdb
import yaml

from generators.arrays import build_array, parent_cdl, plans
from generators.hv_buf import hv_buf_4, hv_clkbuf_8
from generators.hv_fill import fill_tgo_overhang, hv_fill
from generators.hv_inv import hv_inv_1
from generators.hv_tap import hv_tap
from generators.row import row
from unleak import library
from unleak.cdl import BODY_PORTS, cell_cdl, port_order

ROOT = Path(__file__).resolve().parent.parent
# The library's cells (config/library.yaml) and the generator that draws each one.
CELLS = library.names()
GENERATORS = {
    "hv_inv_1": hv_inv_1,
    "hv_buf_4": hv_buf_4,
    "hv_clkbuf_8": hv_clkbuf_8,
    "hv_tap": hv_tap,
    "hv_fill_1": lambda: hv_fill(1),
    "hv_fill_2": lambda: hv_fill(2),
}


def cdl_ports(cell: str, cells_dir: Path) -> list[str]:
    """Port order of the cell for instantiation by position (its CDL's *.PININFO line)."""
    path, sub = cell_cdl(cell, cells_dir)
    return port_order(sub, str(path))


def build(out: Path, cells_dir: Path = ROOT / "cells") -> dict[str, Path]:
    out.mkdir(parents=True, exist_ok=True)
    rw = row()
    missing = [c for c in CELLS if c not in GENERATORS]
    if missing or set(GENERATORS) - set(CELLS):
        raise ValueError(f"config/library.yaml cells {CELLS} and the generators {tuple(GENERATORS)} differ")
    cells = {c: GENERATORS[c]() for c in CELLS}
    written = {}
    for name, c in cells.items():
        written[name] = out / f"{name}.gds"
        c.write_gds(written[name])
    layout = cells["hv_inv_1"].kcl.layout
    _write_cells(layout, [c.name for c in cells.values()], out / "unleak_hv.gds")
    written["unleak_hv"] = out / "unleak_hv.gds"

    widths = {n: int(round(c.info["width_um"] * 1000)) for n, c in cells.items()}
    ports = {n: cdl_ports(n, cells_dir) for n in cells}
    arrs = []
    for name, plan in plans(widths).items():
        arrs.append(build_array(name, cells, plan, rw.height).name)
        (out / f"{name}.cdl").write_text(
            f"* {name}: parent netlist written by generators/build.py from the placement list\n"
            + parent_cdl(name, plan, ports, BODY_PORTS))
    _write_cells(layout, arrs, out / "arrays.gds")
    written["arrays"] = out / "arrays.gds"

    geo = {"row": {k: (list(v) if isinstance(v, tuple) else v) for k, v in rw.as_dict().items()},
           "cells": {n: {"width": widths[n]} for n in cells}}
    for n in cells:
        if n.startswith("hv_fill_"):
            geo["cells"][n]["tgo_overhang"] = fill_tgo_overhang(rw, widths[n])
    geo = _to_um(geo)
    (out / "geometry.yaml").write_text("# unleak row geometry in um, written by generators/build.py\n"
                                       + yaml.safe_dump(geo, sort_keys=False))
    return written


def _to_um(o):
    if isinstance(o, dict):
        return {k: _to_um(v) for k, v in o.items()}
    if isinstance(o, list):
        return [_to_um(v) for v in o]
    if isinstance(o, int):
        return round(o / 1000, 4)
    return o


def _write_cells(layout, names: list[str], path: Path) -> None:
    """Write the named cells with everything below them (and nothing else) to one GDS."""
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.clear_cells()
    for n in names:
        ci = layout.cell(n)
        if ci is None:
            raise ValueError(f"cell {n} not in layout")
        opt.add_cell(ci.cell_index())
    layout.write(str(path), opt)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    a = ap.parse_args(argv)
    try:
        written = build(a.out.resolve(), a.cells_dir.resolve())
    except Exception as e:  # one clear line, non-zero exit
        print(f"generators.build: error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for k, v in written.items():
        print(f"{k}: {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
