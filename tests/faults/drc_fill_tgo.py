# DELIBERATE TEST BUG: writes a damaged COPY of a fill cell GDS for the DRC gate tests.
# It replaces the cell's ThickGateOx by one box over the full row height that overhangs the cell's
# left and right edges by the given amount (nm). With the built overhang less one step of the kit's
# grid the fill alone is narrower than the kit's TGO.f (the kit DRC must FAIL it); with the built
# overhang it is not (must PASS).
#   python tests/faults/drc_fill_tgo.py IN.gds hv_fill_1 OUT.gds --overhang 185
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as kdb  # noqa: E402

import _gds  # noqa: E402

TGO = (44, 0)
BOUNDARY = (189, 4)


def main():
    ap = _gds.parser()
    ap.add_argument("--overhang", type=int, required=True, help="nm past each side edge of the cell")
    a = ap.parse_args()
    ly, cell = _gds.open_cell(a.gds, a.cell)
    li = ly.find_layer(*TGO)
    bnd = ly.find_layer(*BOUNDARY)
    if li is None or bnd is None:
        raise SystemExit("no ThickGateOx or boundary layer")
    old = kdb.Region(cell.shapes(li)).bbox()
    bb = kdb.Region(cell.shapes(bnd)).bbox()
    cell.shapes(li).clear()
    cell.shapes(li).insert(kdb.Box(bb.left - a.overhang, old.bottom, bb.right + a.overhang, old.top))
    _gds.write(ly, a.out, a.gds)
    print(f"{a.cell}: ThickGateOx overhang {bb.left - old.left} -> {a.overhang} nm, width {bb.width() + 2 * a.overhang} nm")


if __name__ == "__main__":
    main()
