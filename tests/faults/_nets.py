# DELIBERATE TEST BUG helpers: shared code of the damaged-copy scripts in tests/faults/ that find their
# target in a cell's own shapes and labels by connectivity, so that one script damages any cell of the
# library the same way. Never used by product code.
"""Nets and nodes of a flat copy of one cell (``_ring_fault_lib.Copy``), from KLayout's LayoutToNetlist.

Connectivity: Metal1 - Cont - GatPoly, Metal1 - Cont - Activ outside GatPoly (source/drain and tie
diffusion), Metal1 - Via1 - Metal2; the */25 texts name the nets they lie on.

A *node* here is one conductor below Metal1 that a Cont lands on:

* ``nmos_gate`` / ``pmos_gate``: a GatPoly polygon that crosses Activ outside / inside NWell (a poly
  crossing both is a node of both kinds);
* ``ring``: p+ Activ inside the Substrate marker (40/0), the guard ring or the substrate tie (ptap1);
* ``well_tie``: n+ Activ wholly inside NWell (ntap1);
* ``nmos_sd`` / ``pmos_sd``: the other Activ pieces beside the gates, outside / inside NWell.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from _ring_fault_lib import Copy, kdb  # noqa: F401  (Copy is re-exported for the scripts)
from unleak.kit import LAYERS

NODE_KINDS = ("nmos_gate", "pmos_gate", "ring", "well_tie", "nmos_sd", "pmos_sd")


def inner_point(poly) -> "kdb.Point":
    """A point inside ``poly`` (the centre of its first trapezoid)."""
    traps = poly.decompose_trapezoids()
    return (traps[0] if traps else poly).bbox().center()


@dataclass
class Node:
    kind: str
    shape: "kdb.Region"
    conts: list = field(default_factory=list)   # Cont boxes (kdb.Box) on the node

    def where(self, dbu: float) -> str:
        return str(self.shape.bbox().to_dtype(dbu))


class CellView:
    """One cell of a layout as it stands (not flattened, not copied): the part of ``Copy`` that
    ``Nets`` reads."""

    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell

    def li(self, name):
        return self.ly.layer(*LAYERS[name])

    def region(self, name):
        return kdb.Region(self.cell.begin_shapes_rec(self.li(name)))


class Nets:
    """The nets of a ``Copy`` (or a ``CellView``) as drawn now (build a new one after an edit)."""

    def __init__(self, copy: Copy):
        self.copy = copy
        ly, cell = copy.ly, copy.cell
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
        self.l2n = l2n

        def layer(name):
            return l2n.make_layer(copy.li(name), name)

        act, self.poly, self.cont = layer("Activ"), layer("GatPoly"), layer("Cont")
        self.m1, via1, self.m2 = layer("Metal1"), layer("Via1"), layer("Metal2")
        self.sd = act - self.poly
        l2n.register(self.sd, "sd")
        t1 = l2n.make_text_layer(copy.li("Metal1.text"), "m1_text")
        t2 = l2n.make_text_layer(copy.li("Metal2.text"), "m2_text")
        for r in (self.poly, self.sd, self.cont, self.m1, via1, self.m2):
            l2n.connect(r)
        l2n.connect(self.cont, self.poly)
        l2n.connect(self.cont, self.sd)
        l2n.connect(self.cont, self.m1)
        l2n.connect(self.m1, via1)
        l2n.connect(via1, self.m2)
        l2n.connect(self.m1, t1)
        l2n.connect(self.m2, t2)
        l2n.extract_netlist()

    def net_at(self, layer, poly):
        """The net of the shape ``poly`` on ``layer`` (one of self.m1, self.poly, self.sd, ...)."""
        net = self.l2n.probe_net(layer, inner_point(poly))
        if net is None:
            raise SystemExit(f"fault: no net found at {poly.bbox()}")
        return net

    def metal1(self) -> list[tuple]:
        """[(polygon, net cluster id, net name)] of the merged Metal1 polygons, ordered by position."""
        polys = sorted(self.copy.region("Metal1").merged().each(),
                       key=lambda p: (p.bbox().bottom, p.bbox().left))
        out = []
        for p in polys:
            net = self.net_at(self.m1, p)
            out.append((p, net.cluster_id, net.name or ""))
        return out

    def shapes(self, net, layer) -> "kdb.Region":
        return self.l2n.shapes_of_net(net, layer, True)

    def nodes(self, kind: str) -> list[Node]:
        """The nodes of ``kind`` (see the module text) with their Cont, ordered by position."""
        if kind not in NODE_KINDS:
            raise SystemExit(f"fault: node kind {kind} is not one of {', '.join(NODE_KINDS)}")
        c = self.copy
        act, poly, nwell = c.region("Activ"), c.region("GatPoly").merged(), c.region("NWell")
        psd, sub = c.region("pSD"), c.region("Substrate")
        if kind.endswith("_gate"):
            gates = act & poly
            side = gates & nwell if kind == "pmos_gate" else gates - nwell
            shapes = list(poly.interacting(side).each())
        else:
            pieces = (act - poly).merged()
            ring = pieces.interacting(sub) & psd
            ring = pieces.interacting(ring)
            tie = (pieces - psd).inside(nwell)
            rest = pieces - ring - tie
            shapes = list({"ring": ring, "well_tie": tie, "pmos_sd": rest.interacting(nwell),
                           "nmos_sd": rest.not_interacting(nwell)}[kind].each())
        cont = c.region("Cont")
        out = []
        for p in sorted(shapes, key=lambda p: (p.bbox().bottom, p.bbox().left)):
            reg = kdb.Region(p)
            conts = sorted((q.bbox() for q in cont.interacting(reg).each()), key=lambda b: (b.bottom, b.left))
            out.append(Node(kind, reg, conts))
        return out
