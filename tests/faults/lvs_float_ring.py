# DELIBERATE TEST BUG: writes a damaged COPY of a cell GDS for the LVS gate tests.
# It deletes every Cont on the p+ guard ring (the Cont inside the Substrate 40/0 marker), so the
# ring (a ptap1 device) is no longer tied to VSS: a floating ring, which LVS must report.
#   python tests/faults/lvs_float_ring.py IN.gds CELL OUT.gds
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as kdb  # noqa: E402

import _gds  # noqa: E402


def main():
    ap = _gds.parser()
    a = ap.parse_args()
    ly, cell = _gds.open_cell(a.gds, a.cell)
    li_c = ly.find_layer(6, 0)
    sub = kdb.Region(cell.begin_shapes_rec(ly.find_layer(40, 0)))
    hits = [s for s in cell.shapes(li_c).each() if (kdb.Region(s.polygon) - sub).is_empty()]
    if not hits:
        raise SystemExit("no Cont on the ring")
    for s in hits:
        cell.shapes(li_c).erase(s)
    _gds.write(ly, a.out, a.gds)
    print(f"removed {len(hits)} Cont from the guard ring")


if __name__ == "__main__":
    main()
