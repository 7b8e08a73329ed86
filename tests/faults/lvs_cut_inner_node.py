# DELIBERATE TEST BUG: writes a damaged COPY of a cell GDS for the LVS gate tests: an inner node cut
# (the unleak specification, section "Sign-off", damaged copies: "an inner node cut").
# The inner node is found by connectivity from the cell's CDL: a net of the .SUBCKT that is no port
# and is the gate of one transistor and the drain or source of another (stage 1's output, stage 2's
# input; the first such net in the CDL's order). A kit LVS run of the undamaged cell (its .lvsdb,
# --lvsdb) pairs that schematic net with a layout net; the Metal1 polygons lying wholly on that layout
# net's shapes are the node's Metal1. Its Cont split into those on GatPoly (the gate side) and those on
# Activ (the drain side). Then:
#   --how metal1  the smallest Metal1 piece of the node whose removal parts at least one Cont of the
#                 gate side from every Cont of the drain side is removed (ties: the lowest, then the
#                 left-most). The pieces: the trapezoids of the horizontal and of the vertical
#                 decomposition of the node's Metal1 less the Cont and Via1 sized by the kit's M1.c1
#                 (so that every Cont and Via1 keeps that much Metal1 around it);
#   --how cont    every Cont of the gate side is removed (the Metal1 no longer reaches stage 2's gate).
# LVS must then report the node. It prints the node, its layout net and what was removed.
#   python tests/faults/lvs_cut_inner_node.py IN.gds CELL OUT.gds --cdl CELL.cdl --lvsdb CLEAN.lvsdb --how metal1
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from _nets import Copy, Nets, kdb  # noqa: E402
from unleak.cdl import parse_cdl  # noqa: E402
from unleak.kit import rule  # noqa: E402


def inner_nets(cdl: Path, cell: str) -> list[str]:
    subs = parse_cdl(cdl.read_text(), str(cdl))
    if cell not in subs:
        raise SystemExit(f"fault: no .SUBCKT {cell} in {cdl}")
    sub = subs[cell]
    gates, sd = [], set()
    for line in sub.lines:
        t = line.split()
        if t and t[0][:1].upper() == "M":
            gates.append(t[2])
            sd |= {t[1], t[3]}
    out = []
    for g in gates:
        if g not in sub.ports and g in sd and g not in out:
            out.append(g)
    return out


def layout_net_shapes(lvsdb: Path, inner: str) -> tuple[str, "kdb.Region"]:
    """(layout net name, its shapes on every layer of the run) of the layout net that the clean run
    paired with the schematic net ``inner`` (the deck reads the schematic in upper case and puts the
    instance path before the names of a placed cell's nets: ``1.N1`` for ``n1``)."""
    db = kdb.LayoutVsSchematic()
    db.read(str(lvsdb))
    x = db.xref()
    if x is None:
        raise SystemExit(f"fault: {lvsdb} holds no cross-reference")
    found = []
    for cp in x.each_circuit_pair():
        for np_ in x.each_net_pair(cp):
            s, ln = np_.second(), np_.first()
            if s is not None and ln is not None and s.expanded_name().split(".")[-1].upper() == inner.upper():
                if np_.status() != kdb.NetlistCrossReference.Match:
                    raise SystemExit(f"fault: the clean run did not match net {inner}")
                found.append(ln)
    if len(found) != 1:
        raise SystemExit(f"fault: {lvsdb} pairs {len(found)} layout nets with schematic net {inner}")
    ln = found[0]
    reg = kdb.Region()
    for name in db.layer_names():
        reg += db.shapes_of_net(ln, db.layer_by_name(name), True)
    return ln.expanded_name(), reg.merged()


def separated(c: Copy, gate_side: "kdb.Region", drain_side: "kdb.Region") -> int:
    """How many Cont of the gate side lie on a net that holds no Cont of the drain side."""
    nets = Nets(c)
    d = {nets.net_at(nets.cont, p).cluster_id for p in drain_side.each()}
    return sum(1 for p in gate_side.each() if nets.net_at(nets.cont, p).cluster_id not in d)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("--cdl", required=True, type=Path)
    ap.add_argument("--lvsdb", required=True, type=Path, help="the .lvsdb of a kit LVS run of the undamaged cell")
    ap.add_argument("--how", choices=["metal1", "cont"], required=True)
    a = ap.parse_args()
    inner = inner_nets(a.cdl, a.cell)
    if not inner:
        raise SystemExit(f"fault: {a.cell}'s CDL has no inner net (a gate that is another transistor's drain)")
    node = inner[0]
    lname, shapes = layout_net_shapes(a.lvsdb, node)
    c = Copy(Path(a.gds), a.cell)
    nets = Nets(c)
    mine = [(p, n) for p, n, _ in nets.metal1() if (kdb.Region(p) - shapes).is_empty()]
    if not mine or len({n for _, n in mine}) != 1:
        raise SystemExit(f"fault: the Metal1 of layout net {lname} not found as one net in {a.cell}")
    m1 = kdb.Region([p for p, _ in mine])
    cont = c.region("Cont").interacting(m1)
    poly, sd = c.region("GatPoly"), c.region("Activ") - c.region("GatPoly")
    gate_side, drain_side = cont.interacting(poly), cont.interacting(sd)
    if gate_side.is_empty() or drain_side.is_empty():
        raise SystemExit(f"fault: net {node} ({lname}) has {gate_side.count()} Cont on GatPoly and "
                         f"{drain_side.count()} on Activ under its Metal1")
    dbu = c.ly.dbu
    if a.how == "cont":
        c.replace("Cont", c.region("Cont").not_interacting(gate_side))
        done = f"its {gate_side.count()} Cont on GatPoly removed"
    else:
        enc = int(round(rule("M1_c1") / dbu))
        keep = (c.region("Cont") + c.region("Via1")).sized(enc)
        pieces = []
        for p in (m1 - keep).merged().each():
            for mode in (kdb.Polygon.TD_htrapezoids, kdb.Polygon.TD_vtrapezoids):
                for t in p.decompose_trapezoids(mode):
                    pieces.append((t.area(), t.bbox().bottom, t.bbox().left, kdb.Region(t)))
        pieces.sort(key=lambda q: q[:3])
        m1_all = c.region("Metal1").merged()   # a copy: the layer is rewritten below
        done = ""
        for _, _, _, r in pieces:
            c.replace("Metal1", m1_all - r)
            cut_off = separated(c, gate_side, drain_side)
            if cut_off:
                done = (f"Metal1 {r.bbox().to_dtype(dbu)} removed; {cut_off} of its {gate_side.count()} Cont "
                        f"on GatPoly no longer joined to its drain side")
                break
            c.replace("Metal1", m1_all)
        if not done:
            raise SystemExit(f"fault: no Metal1 piece of net {node} ({lname}) parts a gate Cont from its drain side")
    c.write(Path(a.out))
    print(f"{a.cell}: inner net {node} (layout net {lname}; {gate_side.count()} Cont on GatPoly, "
          f"{drain_side.count()} on Activ): {done}")


if __name__ == "__main__":
    main()
