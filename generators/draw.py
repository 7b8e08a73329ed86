"""Drawing helpers on a gdsfactory Component, in integer database units (1 nm)."""
from __future__ import annotations

import gdsfactory as gf
import klayout.db as kdb

from generators.row import Row, contacts_1d, r
from unleak.layers import layer


class Pen:
    """Draws rectangles, rings and texts into one component by project layer name."""

    def __init__(self, c: gf.Component):
        self.c = c
        if abs(c.kcl.dbu - 0.001) > 1e-12:
            raise ValueError(f"database unit {c.kcl.dbu} um, expected 0.001")

    def _li(self, name: str) -> int:
        return self.c.kcl.layer(*layer(name))

    def rect(self, name: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty rectangle on {name}: ({x0},{y0};{x1},{y1})")
        b = kdb.Box(int(x0), int(y0), int(x1), int(y1))
        self.c.shapes(self._li(name)).insert(b)
        return b

    def ring(self, name: str, outer: kdb.Box, inner: kdb.Box) -> kdb.Polygon:
        p = kdb.Polygon(outer)
        p.insert_hole(inner)
        self.c.shapes(self._li(name)).insert(p)
        return p

    def text(self, name: str, s: str, x: int, y: int) -> None:
        self.c.shapes(self._li(name)).insert(kdb.Text(s, kdb.Trans(int(x), int(y))))

    def pin(self, net: str, boxes: list[kdb.Box], label_at: tuple[int, int]) -> None:
        """Metal1 pin shapes (8/2) over the net's Metal1 boxes and one label on 8/25."""
        for b in boxes:
            self.c.shapes(self._li("Metal1.pin")).insert(b)
        self.text("Metal1.text", net, *label_at)


def row_bands(p: Pen, rw: Row, width: int, tgo_ovx: int | None = None) -> dict[str, list[kdb.Box]]:
    """The row's continuous bands, drawn by every cell of the row so that neighbours merge: Metal1
    VSS/VDD rails, NWell, ThickGateOx (overhanging the left/right edges by ``tgo_ovx``, default the
    row's), the PMOS pSD band, boundary. No Activ. Returns the rail Metal1 boxes by net."""
    H = rw.height
    ovx = rw.tgo_ovx if tgo_ovx is None else tgo_ovx
    vss = p.rect("Metal1", 0, -rw.rail_w // 2, width, rw.vss_m1_top)
    vdd = p.rect("Metal1", 0, rw.vdd_m1_bot, width, H + rw.rail_w // 2)
    p.rect("NWell", -rw.nwell_ovx, rw.nwell_bot, width + rw.nwell_ovx, rw.nwell_top)
    p.rect("ThickGateOx", -ovx, 0, width + ovx, H)
    p.rect("pSD", 0, rw.psd_pmos[0], width, rw.psd_pmos[1])
    p.rect("prBoundary", 0, 0, width, H)
    p.rect("prBoundary.boundary", 0, 0, width, H)
    return {"VSS": [vss], "VDD": [vdd]}


def row_frame(p: Pen, rw: Row, width: int) -> dict[str, list[kdb.Box]]:
    """Bands every cell with devices or ties draws: the row bands (``row_bands``) and the n+ well tie
    (ntap1) under the VDD rail. Returns the rail Metal1 boxes by net."""
    rails = row_bands(p, rw, width)
    # n+ well tie under the VDD rail, marked as a kit ntap1 device by the 'well' text in the NWell
    x0, x1 = rw.act_in_x, width - rw.act_in_x
    p.rect("Activ", x0, rw.ntap[0], x1, rw.ntap[1])
    for cx0, cx1 in contacts_1d(x0, x1):
        p.rect("Cont", cx0, rw.ntap[0] + r("Cnt_c"), cx1, rw.ntap[0] + r("Cnt_c") + r("Cnt_a"))
    p.text("TEXT", "well", width // 2, (rw.ntap[0] + rw.ntap[1]) // 2)
    return rails


def ptap1(p: Pen, rw: Row, outer: kdb.Box, inner: kdb.Box | None, width: int) -> None:
    """p+ tie on the ring region: Activ (ring with hole, or solid), pSD band over it (with a hole
    pSD.c1 inside the ring), Substrate on the tie only, TEXT 'sub!', Cont along the bottom segment."""
    if inner is None:
        p.rect("Activ", outer.left, outer.bottom, outer.right, outer.top)
        p.rect("Substrate", outer.left, outer.bottom, outer.right, outer.top)
        p.rect("pSD", 0, 0, width, rw.psd_ring_top)
    else:
        p.ring("Activ", outer, inner)
        p.ring("Substrate", outer, inner)
        c1 = r("pSD_c1")
        p.ring("pSD", kdb.Box(0, 0, width, rw.psd_ring_top),
               kdb.Box(inner.left + c1, inner.bottom + c1, inner.right - c1, inner.top - c1))
    for cx0, cx1 in contacts_1d(outer.left, outer.right):
        p.rect("Cont", cx0, rw.ring_bot[0] + r("Cnt_c"), cx1, rw.ring_bot[0] + r("Cnt_c") + r("Cnt_a"))
    p.text("TEXT", "sub!", (outer.left + outer.right) // 2, (rw.ring_bot[0] + rw.ring_bot[1]) // 2)


def cell_width(rw: Row, need: int) -> int:
    """Smallest whole number of sites holding ``need`` nm."""
    n = -(-need // rw.site)
    return n * rw.site
