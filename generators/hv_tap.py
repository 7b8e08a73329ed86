"""hv_tap: substrate tie (ptap1, on VSS) and well tie (ntap1, on VDD) of the unleak row.

The row frame (rails, NWell, ThickGateOx, pSD bands, n+ well tie strip) plus a solid p+ tie over the
ring region, as narrow as the kit rules allow: a tie strip holding one Cont (Cnt.a + 2 Cnt.c) with
the row's Activ inset from both edges, rounded up to whole sites.
"""
from __future__ import annotations

import gdsfactory as gf
import klayout.db as kdb

from generators.draw import Pen, cell_width, ptap1, row_frame
from generators.row import RowError, row


@gf.cell(set_name=False)
def hv_tap(sites: int = 0) -> gf.Component:
    """Tap cell; ``sites`` = 0 gives the narrowest legal width, else that many sites."""
    rw = row()
    need = 2 * rw.act_in_x + rw.tie_w
    W = cell_width(rw, need)
    if sites:
        if sites * rw.site < need:
            raise RowError(f"hv_tap: {sites} sites narrower than {need} nm")
        W = sites * rw.site
    c = gf.Component(name="hv_tap" if not sites else f"hv_tap_s{sites}")
    p = Pen(c)
    rails = row_frame(p, rw, W)
    outer = kdb.Box(rw.act_in_x, rw.ring_bot[0], W - rw.act_in_x, rw.ring_top[1])
    ptap1(p, rw, outer, None, W)
    p.pin("VSS", rails["VSS"], (W // 2, 0))
    p.pin("VDD", rails["VDD"], (W // 2, rw.height))
    c.info["width_um"] = W / 1000
    return c
