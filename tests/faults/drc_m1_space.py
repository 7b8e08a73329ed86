# DELIBERATE TEST BUG: writes a damaged COPY of a cell GDS for the DRC gate tests (the unleak
# specification, section "Sign-off", damaged copies: "a spacing cut below the rule").
# It finds, in the cell's own Metal1, two polygons on different nets (nets by connectivity,
# tests/faults/_nets.py) with facing parallel edges, and draws on the first a Metal1 tab towards the
# second so that their space becomes the kit's M1.b value plus --delta nm (delta minus one step G of
# the kit's grid: below the rule, must FAIL the kit DRC; delta 0: exactly the rule value, must PASS).
# The pair (the same for every --delta up to 0): of all facing edge pairs on different nets wider
# apart than M1.b whose common run is at least the kit's M1.a (the tab's shortest length), the one
# with the least space, then the lowest, then the left-most. The tab runs
# along the middle of their common run, no longer than the kit's M1.e parallel-run length (M1_e_cr),
# so that M1.e (the wider space of wide lines) does not apply to it. A pair is passed over when the
# tab would come nearer than the kit's M1.e space to any other Metal1, or within M1.b of its own
# polygon (a notch).
#   python tests/faults/drc_m1_space.py IN.gds CELL OUT.gds --delta -G
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from _nets import Copy, Nets, kdb  # noqa: E402
from unleak.kit import rule  # noqa: E402


def nm(key: str) -> int:
    return int(round(rule(key) * 1000))


def facing(pa, pb, reach: int) -> list[tuple[int, "kdb.Edge", "kdb.Edge"]]:
    """(space, edge of pa, edge of pb) of the axis-parallel edges of pa facing edges of pb within
    ``reach``, each edge cut to the run it shares with the other."""
    eps = kdb.Region(pa).separation_check(kdb.Region(pb), reach, False, kdb.Metrics.Projection)
    out = []
    for ep in eps.each():
        e1, e2 = ep.first, ep.second
        if e1.dx() != 0 and e1.dy() != 0:
            continue
        out.append((int(round(ep.distance())), e1, e2))
    return out


def tab(e1: "kdb.Edge", e2: "kdb.Edge", space: int, length: int, grid: int) -> "kdb.Box":
    """The box on edge e1 towards e2, ``length`` long (a whole number of grid steps) around the middle
    of e1 and starting on the grid, ending ``space`` short of e2."""
    if e1.dy() == 0:            # horizontal edges: the tab grows in y
        y1, y2 = e1.p1.y, e2.p1.y
        x0 = ((e1.p1.x + e1.p2.x) // 2 - length // 2) // grid * grid
        end = y2 - space if y2 > y1 else y2 + space
        return kdb.Box(x0, min(y1, end), x0 + length, max(y1, end))
    x1, x2 = e1.p1.x, e2.p1.x
    y0 = ((e1.p1.y + e1.p2.y) // 2 - length // 2) // grid * grid
    end = x2 - space if x2 > x1 else x2 + space
    return kdb.Box(min(x1, end), y0, max(x1, end), y0 + length)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("--delta", type=int, required=True, help="nm added to the kit M1.b space")
    a = ap.parse_args()
    c = Copy(Path(a.gds), a.cell)
    grid = nm("grid")
    m1b, m1a, m1e, run_max = nm("M1_b"), nm("M1_a"), nm("M1_e"), nm("M1_e_cr")
    space = m1b + a.delta
    polys = Nets(c).metal1()
    bb = c.cell.bbox()
    reach = max(bb.width(), bb.height())
    cands = []
    for i, (pa, na, name_a) in enumerate(polys):
        for j, (pb, nb, name_b) in enumerate(polys):
            if na == nb:
                continue
            for gap, e1, e2 in facing(pa, pb, reach):
                if gap > m1b and e1.length() >= m1a:     # the same pair for every --delta <= 0
                    cands.append((gap, e1.bbox().bottom, e1.bbox().left, i, j, e1, e2))
    cands.sort(key=lambda t: t[:5])
    for gap, _, _, i, j, e1, e2 in cands:
        length = min(e1.length(), run_max) // grid * grid
        if length < m1a:
            continue
        box = tab(e1, e2, space, length, grid)
        t = kdb.Region(box)
        others = kdb.Region([p for k, (p, _, _) in enumerate(polys) if k not in (i, j)])
        if not (t & others).is_empty() or not t.separation_check(others, m1e).is_empty():
            continue
        own = (kdb.Region(polys[i][0]) + t).merged()
        if not own.notch_check(m1b).is_empty() or own.count() != 1:
            continue
        got = t.separation_check(kdb.Region(polys[j][0]), space + 1)
        if got.is_empty() or min(int(round(ep.distance())) for ep in got.each()) != space:
            continue
        c.cell.shapes(c.li("Metal1")).insert(box)
        c.write(Path(a.out))
        na, nb = polys[i][2] or "(unnamed)", polys[j][2] or "(unnamed)"
        print(f"{a.cell}: Metal1 tab {box.to_dtype(c.ly.dbu)} on net {na} towards net {nb} "
              f"(space was {gap} nm): space {space} nm (M1.b {m1b} nm)")
        return
    raise SystemExit(f"fault: no pair of Metal1 polygons on different nets in {a.cell} takes the tab")


if __name__ == "__main__":
    main()
