# DELIBERATE TEST BUG: writes a damaged COPY of an array GDS for the LVS gate tests, so that ONE
# cell of a row of several is wrong while the others are untouched.
# It copies the shapes of the --index-th instance of --cell in TOP (instances ordered by y, then x)
# into TOP itself (its net labels on */25 are not copied: the parent's own labels name the nets;
# its TEXT 63/0 tap markers are) and
# removes that instance. With --node pmos_gate or nmos_gate it then deletes every Cont of that kind of
# node among the copied shapes (tests/faults/_nets.py: the gate poly with the fewest Cont, the lowest
# and then left-most of those; on the cells of this library the only Cont of the first stage's gate),
# leaving that gate floating, which LVS must report. With --node none nothing is deleted: the copy with
# the flattened instance must still pass. It prints the instance's box and the Metal1 labels of TOP
# inside it (the parent's nets of that instance).
#   python tests/faults/lvs_remove_contact_one_instance.py IN.gds TOP OUT.gds --cell hv_inv_1 --index 3 --node nmos_gate
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as kdb  # noqa: E402

import _gds  # noqa: E402
from _nets import CellView, Nets  # noqa: E402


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
    note = ""
    if a.node != "none":
        here = kdb.Region(box)
        nodes = [n for n in Nets(CellView(ly, top)).nodes(a.node) if n.conts and (n.shape - here).is_empty()]
        if not nodes:
            raise SystemExit(f"no {a.node} node with a Cont in the copied instance")
        node = min(nodes, key=lambda n: len(n.conts))
        li_c = ly.find_layer(6, 0)
        gone = set(node.conts)
        hits = [s for s in top.shapes(li_c).each() if (s.is_box() or s.is_polygon()) and s.bbox() in gone]
        if len(hits) != len(gone):
            raise SystemExit(f"found {len(hits)} of the {len(gone)} Cont of the {a.node} among the copied shapes")
        for s in hits:
            top.shapes(li_c).erase(s)
        note = f", the {len(hits)} Cont of its {a.node} at {node.where(ly.dbu)} removed"
    labels = sorted({s.text.string for s in top.shapes(ly.find_layer(8, 25)).each()
                     if s.is_text() and box.contains(s.text.trans.disp.to_p())})
    _gds.write(ly, a.out, a.gds)
    print(f"{a.top}: instance {a.index} of {a.cell} at {box} flattened{note}; labels inside: {' '.join(labels)}")


if __name__ == "__main__":
    main()
