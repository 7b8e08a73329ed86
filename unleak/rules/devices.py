"""Transistor gates of a cell, as the rules narrow and thick_oxide judge them.

A gate is one polygon of GatPoly and Activ on the merged flat view of a cell; two fingers of one
poly over one Activ strip are two gates (the source/drain between them splits them). Its kind comes
from the implant, as the kit's DRC deck types its gates (sg13g2_maximal.drc: NGate, PGate):

  nmos  GatPoly over n+ Activ (Activ not pSD)
  pmos  GatPoly over p+ Activ (Activ and pSD)

W and L are measured the way KLayout's MOS device extractor (which the kit's LVS deck uses) measures
them: W is half the length of the gate's edges that border source/drain (the gate edges lying
inside Activ, not on its outline), L is the gate's area divided by W. A gate with no such edge (a
poly covering its Activ whole) has W 0 and no L.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..db import kdb

NMOS = "nmos"
PMOS = "pmos"


@dataclass
class Gate:
    polygon: object      # kdb.Polygon, database units
    kind: str            # NMOS or PMOS
    w: float             # database units
    l: float | None      # database units; None when w is 0

    def box_text(self, cv) -> str:
        b = self.polygon.bbox()
        return f"({cv.to_um(b.left)}, {cv.to_um(b.bottom)})-({cv.to_um(b.right)}, {cv.to_um(b.top)}) um"


def _measure(poly, activ) -> tuple[float, float | None]:
    sd = kdb.Region(poly).edges().inside_part(activ)
    w = sd.length() / 2.0
    if w <= 0:
        return 0.0, None
    return w, poly.area() / w


def gates(cv) -> list[Gate]:
    """Every gate of the cell's flat view, NMOS first, each list in the order of its polygons."""
    activ = cv.region("Activ").merged()
    psd = cv.region("pSD").merged()
    gat = cv.region("GatPoly").merged()
    out: list[Gate] = []
    for kind, diff in ((NMOS, (activ - psd).merged()), (PMOS, (activ & psd).merged())):
        for poly in (gat & diff).merged().each():
            w, l_ = _measure(poly, activ)
            out.append(Gate(poly, kind, w, l_))
    return out


__all__ = ["NMOS", "PMOS", "Gate", "gates"]
