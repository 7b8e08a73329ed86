# DELIBERATE TEST BUG: writes a damaged COPY of the routed block's merged GDS for the block DRC test.
# It adds a floating Metal2 bar (kit Mn_a wide, 0.8 um long) beside a vertical Metal2 wire of the
# top cell (a routed wire or a power strap), at the kit's Metal2 space Mn_b plus --delta nm (delta
# minus one step G of the kit's grid: below the rule, the kit DRC must FAIL; delta 0: exactly the
# rule, it must PASS). The bar is put where nothing else on Metal2 lies within 0.6 um of it, its
# middle on the kit's grid.
#   python tests/faults/block_m2_space.py IN.gds TOP OUT.gds --delta -G
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import klayout.db as kdb  # noqa: E402

import _gds  # noqa: E402
from unleak.kit import LAYERS, rule  # noqa: E402


def main():
    ap = _gds.parser("top")
    ap.add_argument("--delta", type=int, required=True, help="nm added to the kit Mn_b space")
    a = ap.parse_args()
    ly, top = _gds.open_cell(a.gds, a.top)
    li = ly.find_layer(*LAYERS["Metal2"])
    m2 = kdb.Region(top.begin_shapes_rec(li)).merged()
    space = int(round(rule("Mn_b") * 1000)) + a.delta
    w = int(round(rule("Mn_a") * 1000))
    grid = int(round(rule("grid") * 1000))
    length = 800
    clear = 600
    die = top.bbox()
    for poly in sorted(m2.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        b = poly.bbox()
        if b.height() < 2 * length or b.width() > 2 * w:
            continue
        ymid = (b.bottom + b.top) // 2 // grid * grid
        bar = kdb.Box(b.right + space, ymid - length // 2, b.right + space + w, ymid + length // 2)
        if not die.contains(bar.enlarged(clear, clear).p1) or not die.contains(bar.enlarged(clear, clear).p2):
            continue
        near = (m2 - kdb.Region(poly)) & kdb.Region(bar.enlarged(clear, clear))
        if not near.is_empty():
            continue
        # the wire must face the bar along its whole length
        if b.bottom > bar.bottom or b.top < bar.top:
            continue
        top.shapes(li).insert(bar)
        _gds.write(ly, a.out, a.gds)
        print(f"Metal2 bar {bar} at space {space} nm (Mn_b {space - a.delta} nm) from wire {b}")
        return
    raise SystemExit("no routed vertical Metal2 wire with room beside it")


if __name__ == "__main__":
    main()
