# DELIBERATE TEST BUG: writes a damaged COPY of a cell GDS for the LVS gate tests.
# It swaps the strings of two Metal1 labels (8/25) of the cell, e.g. A and Y of hv_inv_1, so that
# the layout names the input net Y and the output net A.
#   python tests/faults/lvs_swap_labels.py IN.gds CELL OUT.gds A Y
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as kdb  # noqa: E402

import _gds  # noqa: E402


def main():
    ap = _gds.parser()
    ap.add_argument("first")
    ap.add_argument("second")
    a = ap.parse_args()
    ly, cell = _gds.open_cell(a.gds, a.cell)
    li = ly.find_layer(8, 25)
    swap = {a.first: a.second, a.second: a.first}
    n = 0
    for s in list(cell.shapes(li).each()):
        if s.is_text() and s.text.string in swap:
            t = kdb.Text(swap[s.text.string], s.text.trans)
            s.text = t
            n += 1
    if n != 2:
        raise SystemExit(f"expected two labels to swap, found {n}")
    _gds.write(ly, a.out, a.gds)
    print(f"swapped labels {a.first} and {a.second}")


if __name__ == "__main__":
    main()
