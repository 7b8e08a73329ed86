# DELIBERATE TEST BUG: writes a damaged COPY of a GDS for the LVS gate tests.
# It adds to one fill cell a Metal1 bar from its VSS band to its VDD band, inside the cell (every
# instance of that cell in the copy gets it, its left edge on the kit's grid): the supplies of a row
# holding the fill are shorted.
# The kit DRC has no rule against the bar; LVS of the row must FAIL the copy.
#   python tests/faults/lvs_fill_short.py IN.gds hv_fill_2 OUT.gds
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
    a = ap.parse_args()
    ly, cell = _gds.open_cell(a.gds, a.cell)
    vss = _gds.net_region(ly, cell, "VSS").bbox()
    vdd = _gds.net_region(ly, cell, "VDD").bbox()
    if vss.empty() or vdd.empty():
        raise SystemExit(f"{a.cell}: no VSS or VDD Metal1")
    x0 = (vss.left + vss.right) // 2 - 150
    x0 -= x0 % int(round(rule("grid") * 1000))
    cell.shapes(ly.find_layer(8, 0)).insert(kdb.Box(x0, vss.top - 10, x0 + 300, vdd.bottom + 10))
    _gds.write(ly, a.out, a.gds)
    print(f"{a.cell}: Metal1 bar x {x0}..{x0 + 300} from VSS to VDD")


if __name__ == "__main__":
    main()
