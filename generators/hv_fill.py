"""hv_fill: fill cell of the unleak row (no Activ, no device).

It continues across a gap what the row's cells draw edge to edge, so that the bands of the cells on
either side merge through it: the Metal1 VSS and VDD rails (the row's widened bands), the NWell with
the row's left/right overhang, ThickGateOx over the full row height, the pSD band over the guard-ring
region (as the tap draws it, full width) and the PMOS pSD band, and the boundary. Without it a gap of
one to three sites between two cells leaves NWell and ThickGateOx slots below the kit's NW.b and
TGO.e.

ThickGateOx overhangs the left/right edges by the row's overhang, or more when the cell alone would
be narrower than the kit's TGO.f (minimum ThickGateOx width): the extra part lies over a neighbour's
own ThickGateOx, which covers its whole row height, so abutted it merges into the same shape.
"""
from __future__ import annotations

import gdsfactory as gf

from generators.draw import Pen, row_bands
from generators.row import Row, RowError, r, row, up


def fill_tgo_overhang(rw: Row, width: int) -> int:
    """ThickGateOx overhang past each side edge of a fill of ``width`` nm: the row's, or enough for
    the kit's TGO.f on the cell alone (on the manufacturing grid)."""
    need = r("TGO_f") - width
    return max(rw.tgo_ovx, up(-(-need // 2)) if need > 0 else 0)


@gf.cell(set_name=False)
def hv_fill(sites: int = 1) -> gf.Component:
    """Fill cell ``sites`` sites wide (hv_fill_<sites>)."""
    if type(sites) is not int or sites < 1:
        raise RowError(f"hv_fill: sites must be a whole number >= 1, got {sites!r}")
    rw = row()
    W = sites * rw.site
    c = gf.Component(name=f"hv_fill_{sites}")
    p = Pen(c)
    rails = row_bands(p, rw, W, tgo_ovx=fill_tgo_overhang(rw, W))
    p.rect("pSD", 0, 0, W, rw.psd_ring_top)
    p.pin("VSS", rails["VSS"], (W // 2, 0))
    p.pin("VDD", rails["VDD"], (W // 2, rw.height))
    c.info["width_um"] = W / 1000
    return c


def hv_fill_1() -> gf.Component:
    return hv_fill(sites=1)


def hv_fill_2() -> gf.Component:
    return hv_fill(sites=2)
