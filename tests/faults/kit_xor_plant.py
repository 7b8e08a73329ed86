# DELIBERATE TEST BUG: writes a damaged COPY of the project library GDS for the kit-cell XOR gate tests.
# In one project cell it clears Activ, GatPoly and Metal1 inside a window of a kit cell's size and puts
# the kit cell's own Activ, GatPoly and Metal1 there (clipped to the kit cell's prBoundary box), in the
# orientation --orient, at --x-sites template sites from the cell's left edge and --y-rows kit CoreSite
# heights above its bottom. With --nudge LAYER, one polygon of the kit cell on that layer (Activ, GatPoly
# or Metal1) that lies wholly inside its box is moved by one kit grid step (the kit's rule "grid"), right
# (--nudge-dir x) or up (--nudge-dir y), before it is placed: a near miss.
# The kit GDS is read from PDK_ROOT when the script runs; nothing of it is stored in the repository.
#   python tests/faults/kit_xor_plant.py IN.gds CELL OUT.gds --kit-cell sg13g2_inv_1 --orient MX \
#       --x-sites 1 --y-rows 1 [--nudge GatPoly --nudge-dir x]
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import klayout.db as kdb  # noqa: E402

import _gds  # noqa: E402
from signoff.kit_xor import BOUNDARY, ORIENTS, XOR_LAYERS, kit_gds, orient_trans  # noqa: E402
from template.template import load  # noqa: E402
from unleak.kit import LAYERS, core_site, rule  # noqa: E402


def main():
    ap = _gds.parser()
    ap.add_argument("--kit-lib", default="sg13g2_stdcell")
    ap.add_argument("--kit-cell", required=True)
    ap.add_argument("--orient", choices=ORIENTS, required=True)
    ap.add_argument("--x-sites", type=int, required=True)
    ap.add_argument("--y-rows", type=int, required=True)
    ap.add_argument("--nudge", choices=XOR_LAYERS, help="move one interior polygon of this layer one kit grid step")
    ap.add_argument("--nudge-dir", choices=("x", "y"), default="x")
    a = ap.parse_args()
    ly, cell = _gds.open_cell(a.gds, a.cell)
    kly = _gds.load(kit_gds(a.kit_lib))
    kc = kly.cell(a.kit_cell)
    if kc is None:
        raise SystemExit(f"no cell {a.kit_cell} in {a.kit_lib}")
    kbox = kc.bbox_per_layer(kly.find_layer(*BOUNDARY))
    pbox = cell.bbox_per_layer(ly.find_layer(*BOUNDARY))
    w, h = kbox.width(), kbox.height()
    x = pbox.left + a.x_sites * round(load().site_width / ly.dbu)
    y = pbox.bottom + a.y_rows * round(core_site()[1] / ly.dbu)
    win = kdb.Box(x, y, x + w, y + h)
    if not pbox.contains(win.p1) or not pbox.contains(win.p2):
        raise SystemExit(f"window {win} not inside {a.cell} {pbox}")
    cell.flatten(True)
    to_win = kdb.Trans(x, y) * orient_trans(a.orient, w, h) * kdb.Trans(-kbox.left, -kbox.bottom)
    moved = None
    for name in XOR_LAYERS:
        kreg = kdb.Region(kc.begin_shapes_rec(kly.find_layer(*LAYERS[name]))).merged() & kdb.Region(kbox)
        if a.nudge == name:
            step = round(rule("grid") / ly.dbu)
            inner = kbox.enlarged(-step, -step)
            polys = [p for p in kreg.each() if inner.contains(p.bbox().p1) and inner.contains(p.bbox().p2)]
            if not polys:
                raise SystemExit(f"{a.kit_cell}: no {name} polygon inside its box to move")
            moved = polys[0]
            dx, dy = (step, 0) if a.nudge_dir == "x" else (0, step)
            kreg = (kreg - kdb.Region(moved)) + kdb.Region(moved.moved(dx, dy))
        li = ly.layer(*LAYERS[name])
        kept = kdb.Region(cell.shapes(li)) - kdb.Region(win)
        cell.shapes(li).clear()
        cell.shapes(li).insert(kept)
        cell.shapes(li).insert(kreg.transformed(to_win))
    _gds.write(ly, a.out, a.gds)
    print(f"{a.kit_cell} {a.orient} placed in {a.cell} at ({x}, {y}) nm"
          + (f"; {a.nudge} polygon at {moved.bbox()} moved {rule('grid')} um along {a.nudge_dir}" if moved else ""))


if __name__ == "__main__":
    main()
