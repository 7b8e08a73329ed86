# DELIBERATE TEST BUG: writes a damaged COPY of an array GDS for the DRC gate tests.
# It deletes instances of one cell (by default every one) from the array's top cell, leaving the
# sites they covered empty: a gap between the cells on either side, as if the row had not been filled.
# The kit DRC must FAIL the copy (the neighbours' NWell and ThickGateOx leave slots below the kit's
# space rules).
#   python tests/faults/drc_fill_removed.py IN.gds TOP OUT.gds --cell hv_fill_1 [--index K]
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import _gds  # noqa: E402


def main():
    ap = _gds.parser("top")
    ap.add_argument("--cell", required=True, help="master whose instances are deleted")
    ap.add_argument("--index", type=int, help="only the K-th instance (by x, then y; 0-based)")
    a = ap.parse_args()
    ly, top = _gds.open_cell(a.gds, a.top)
    insts = sorted((i for i in top.each_inst() if i.cell.name == a.cell),
                   key=lambda i: (i.bbox().left, i.bbox().bottom))
    if not insts:
        raise SystemExit(f"no instance of {a.cell} in {a.top}")
    if a.index is not None:
        if not 0 <= a.index < len(insts):
            raise SystemExit(f"index {a.index} out of range ({len(insts)} instances of {a.cell})")
        insts = [insts[a.index]]
    for i in insts:
        i.delete()
    _gds.write(ly, a.out, a.gds)
    print(f"deleted {len(insts)} instance(s) of {a.cell} from {a.top}")


if __name__ == "__main__":
    main()
