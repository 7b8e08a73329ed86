# DELIBERATE TEST BUG: writes a damaged COPY of a cell GDS for the DRC gate tests.
# It widens the Metal1 of pin A towards the Metal1 of pin Y so that their space becomes the kit's
# M1.b value plus --delta nm (delta minus one step G of the kit's grid: below the rule, must FAIL the
# kit DRC; delta 0: exactly the rule value, must PASS).
#   python tests/faults/drc_m1_space.py IN.gds CELL OUT.gds --delta -G
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import klayout.db as kdb  # noqa: E402

import _gds  # noqa: E402
from unleak.kit import rule  # noqa: E402


def main():
    ap = _gds.parser()
    ap.add_argument("--delta", type=int, required=True, help="nm added to the kit M1.b space")
    a = ap.parse_args()
    ly, cell = _gds.open_cell(a.gds, a.cell)
    a_net = _gds.net_region(ly, cell, "A")
    y_net = _gds.net_region(ly, cell, "Y")
    space = int(round(rule("M1_b") * 1000)) + a.delta
    # the facing edges: A's right-most part left of Y, over the y range both span
    ab, yb = a_net.bbox(), y_net.bbox()
    y0, y1 = max(ab.bottom, yb.bottom), min(ab.top, yb.top)
    # left edge of Y inside that y range
    y_left = min(p.bbox().left for p in (y_net & kdb.Region(kdb.Box(ab.left, y0, yb.right, y1))).each())
    a_right = max(p.bbox().right for p in (a_net & kdb.Region(kdb.Box(ab.left, y0, y_left, y1))).each())
    # widen A's vertical part (the piece touching a_right) over its own y span only
    piece = [p for p in (a_net & kdb.Region(kdb.Box(a_right - 1, y0, a_right, y1))).each()]
    if not piece:
        raise SystemExit("no A Metal1 facing Y")
    pb = piece[0].bbox()
    box = kdb.Box(a_right - 10, pb.bottom, y_left - space, pb.top)
    cell.shapes(ly.layer(8, 0)).insert(box)
    _gds.write(ly, a.out, a.gds)
    print(f"A Metal1 widened to {y_left - space} nm: space to Y {space} nm (M1.b {space - a.delta} nm)")


if __name__ == "__main__":
    main()
