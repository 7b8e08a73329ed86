# DELIBERATE TEST BUG: writes a damaged COPY of an array GDS for the LVS gate tests, so that ONE
# cell of a row of several is wrong while the others are untouched.
# It copies the shapes of the --index-th instance of --cell in TOP (instances ordered by y, then x)
# into TOP itself (its net labels on */25 are not copied: the parent's own labels name the nets;
# its TEXT 63/0 tap markers are) and
# removes that instance. With --node pmos_gate or nmos_gate it then deletes the only Cont on that
# gate poly of the copied shapes, leaving that one transistor's gate floating, which LVS must
# report. With --node none nothing is deleted: the copy with the flattened instance must still pass.
#   python tests/faults/lvs_remove_contact_one_instance.py IN.gds TOP OUT.gds --cell hv_inv_1 --index 3 --node nmos_gate
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as kdb  # noqa: E402

import _gds  # noqa: E402


def main():
    ap = _gds.parser("top")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--index", type=int, required=True)
    ap.add_argument("--node", choices=["pmos_gate", "nmos_gate", "none"], required=True)
    a = ap.parse_args()
    ly, top = _gds.open_cell(a.gds, a.top)
    insts = sorted((i for i in top.each_inst() if i.cell.name == a.cell),
                   key=lambda i: (i.bbox().bottom, i.bbox().left))
    if not 0 <= a.index < len(insts):
        raise SystemExit(f"{a.top} has {len(insts)} instances of {a.cell}, no index {a.index}")
    inst = insts[a.index]
    src, tr, box = inst.cell, inst.cplx_trans, inst.bbox()
    for li in ly.layer_indexes():
        reg = kdb.Region(src.begin_shapes_rec(li))
        if not reg.is_empty():
            top.shapes(li).insert(reg.transformed(tr))
        if ly.get_info(li).datatype != 25:   # net labels (*/25) are not copied; the TEXT 63/0 tap
            txt = kdb.Texts(src.begin_shapes_rec(li))   # markers (sub!, well) are
            if not txt.is_empty():
                top.shapes(li).insert(txt.transformed(tr))
    inst.delete()
    if a.node != "none":
        li_c = ly.find_layer(6, 0)
        here = kdb.Region(box)
        poly = kdb.Region(top.shapes(ly.find_layer(5, 0))) & here
        nwell = kdb.Region(top.begin_shapes_rec(ly.find_layer(31, 0))) & here
        poly = poly & nwell if a.node == "pmos_gate" else poly - nwell
        hits = [s for s in top.shapes(li_c).each()
                if s.is_box() or s.is_polygon()
                if not (kdb.Region(s.polygon) & poly).is_empty()]
        if len(hits) != 1:
            raise SystemExit(f"expected exactly one Cont on the {a.node} of the copied instance, found {len(hits)}")
        top.shapes(li_c).erase(hits[0])
    _gds.write(ly, a.out, a.gds)
    print(f"{a.top}: instance {a.index} of {a.cell} at {box} flattened"
          + (f", the Cont of its {a.node} removed" if a.node != "none" else ""))


if __name__ == "__main__":
    main()
