# DELIBERATE TEST BUG: moves the NWell's lower edge down towards the NMOS n+ Activ in a COPY of a built
# cell's GDS, so that the nearest n+ region lies at a chosen distance from the NWell. The unleak deck's
# nwell_distance rule must fail the copy where that distance is below its limit (the unleak
# specification, section "Proof": "an NWell moved just inside twice the minimum").
"""usage: python tests/faults/nwell_moved.py IN.gds CELL OUT.gds DISTANCE

DISTANCE is a number in um, or a name: "2x-grid" (2 x kit NW_d1 - kit grid), "2x" (2 x NW_d1) or
"1x-grid" (NW_d1 - grid); the kit values are read from the kit at run time. The cell is flattened in
the copy and must hold one NWell polygon lying above its n+ Activ (Activ not pSD, outside NWell); the
NWell's lower edge is moved down, along the whole width of the NWell, to DISTANCE above the highest
top edge of the n+ regions below it. Stops with an error when that would not move the edge down.
After the move it measures the copy's nearest n+ to NWell distance (KLayout separation check,
Euclidean) and prints it; it stops with an error when that is not DISTANCE.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from _gds import open_cell, parser, write  # noqa: E402

from unleak.db import kdb  # noqa: E402
from unleak.kit import LAYERS, rule  # noqa: E402


def target_um(text: str) -> float:
    nw, grid = rule("NW_d1"), rule("grid")
    named = {"2x-grid": 2 * nw - grid, "2x": 2 * nw, "1x-grid": nw - grid}
    if text in named:
        return named[text]
    try:
        v = float(text)
    except ValueError:
        raise SystemExit(f"fault: distance '{text}' is neither a number in um nor one of {', '.join(named)}") from None
    if v <= 0:
        raise SystemExit(f"fault: distance {v} um must be above 0")
    return v


def nearest(n_regions, nwell) -> float:
    """Nearest Euclidean distance (database units) between the n+ regions and the NWell."""
    box = n_regions.bbox() + nwell.bbox()
    reach = int(math.hypot(box.width(), box.height())) + 1
    best = None
    for ep in n_regions.separation_check(nwell, reach, False, kdb.Metrics.Euclidian, 90, None, None, True).each():
        a, b = ep.first, ep.second
        d = min(_ps(a.p1, b), _ps(a.p2, b), _ps(b.p1, a), _ps(b.p2, a))
        best = d if best is None else min(best, d)
    if best is None:
        raise SystemExit("fault: no n+ to NWell distance found in the copy")
    return best


def _ps(p, e) -> float:
    dx, dy = e.p2.x - e.p1.x, e.p2.y - e.p1.y
    ll = dx * dx + dy * dy
    t = 0.0 if ll == 0 else max(0.0, min(1.0, ((p.x - e.p1.x) * dx + (p.y - e.p1.y) * dy) / ll))
    return math.hypot(p.x - (e.p1.x + t * dx), p.y - (e.p1.y + t * dy))


def main(argv=None):
    ap = parser()
    ap.add_argument("distance")
    a = ap.parse_args(argv)
    dist = target_um(a.distance)
    ly, cell = open_cell(a.gds, a.cell)
    cell.flatten(True)
    li = {n: ly.layer(*LAYERS[n]) for n in ("Activ", "pSD", "NWell")}
    nwell = kdb.Region(cell.shapes(li["NWell"])).merged()
    if nwell.count() != 1:
        raise SystemExit(f"fault: cell {a.cell} holds {nwell.count()} NWell polygons; this script moves one")
    well = next(nwell.each()).bbox()
    n_act = (kdb.Region(cell.shapes(li["Activ"])) - kdb.Region(cell.shapes(li["pSD"]))).merged()
    below = [p.bbox() for p in n_act.not_inside(nwell).each() if p.bbox().top <= well.bottom]
    if not below:
        raise SystemExit(f"fault: cell {a.cell} holds no n+ Activ below its NWell")
    d_dbu = int(round(dist / ly.dbu))
    new_bottom = max(b.top for b in below) + d_dbu
    if new_bottom >= well.bottom:
        raise SystemExit(f"fault: the NWell's lower edge lies {round((well.bottom - max(b.top for b in below)) * ly.dbu, 6)} um "
                         f"above the n+ Activ already; {dist} um would not move it down")
    moved = (nwell + kdb.Region(kdb.Box(well.left, new_bottom, well.right, well.bottom))).merged()
    shapes = cell.shapes(li["NWell"])
    shapes.clear()
    shapes.insert(moved)
    got = nearest(n_act.not_inside(moved), moved)
    if abs(got - d_dbu) > 1e-6:
        raise SystemExit(f"fault: after the move the nearest n+ lies {round(got * ly.dbu, 6)} um from NWell, not {dist} um")
    for ci in [ci for ci in ly.each_top_cell() if ci != cell.cell_index()]:
        ly.delete_cell_rec(ci)
    write(ly, a.out, a.gds)
    print(f"nwell_moved: NWell lower edge of {a.cell} moved from {round(well.bottom * ly.dbu, 6)} um to {round(new_bottom * ly.dbu, 6)} um; "
          f"nearest n+ Activ now {round(got * ly.dbu, 6)} um from NWell -> {a.out}")


if __name__ == "__main__":
    main()
