# DELIBERATE TEST BUG: writes a damaged COPY of a cell GDS for the LVS gate tests.
# It deletes the only Cont of one node: --node pmos_gate (the Cont on the PMOS gate poly, inside
# the NWell) or nmos_gate (the Cont on the NMOS gate poly, outside the NWell). The gate of that
# transistor is then left floating in the layout, which LVS must report.
#   python tests/faults/lvs_remove_contact.py IN.gds CELL OUT.gds --node pmos_gate
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as kdb  # noqa: E402

import _gds  # noqa: E402


def main():
    ap = _gds.parser()
    ap.add_argument("--node", choices=["pmos_gate", "nmos_gate"], required=True)
    a = ap.parse_args()
    ly, cell = _gds.open_cell(a.gds, a.cell)
    li_c = ly.find_layer(6, 0)
    poly = kdb.Region(cell.begin_shapes_rec(ly.find_layer(5, 0)))
    nwell = kdb.Region(cell.begin_shapes_rec(ly.find_layer(31, 0)))
    poly = poly & nwell if a.node == "pmos_gate" else poly - nwell
    hits = [s for s in cell.shapes(li_c).each() if not (kdb.Region(s.polygon) & poly).is_empty()]
    if len(hits) != 1:
        raise SystemExit(f"expected exactly one Cont on the {a.node}, found {len(hits)}")
    cell.shapes(li_c).erase(hits[0])
    _gds.write(ly, a.out, a.gds)
    print(f"removed the Cont of the {a.node}")


if __name__ == "__main__":
    main()
