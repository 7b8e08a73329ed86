"""hv_inv: 3.3 V thick-oxide inverter of the unleak row (schematic: cells/hv_inv_1/hv_inv_1.cdl).

One sg13_hv_nmos inside a closed p+ guard ring (ptap1, tied to VSS through the contacts of its bottom
segment under the VSS rail) and one sg13_hv_pmos in the NWell. GatPoly never crosses the ring: each
transistor has its own gate poly and gate contact, joined in Metal1 (input A), and the drains are
joined in Metal1 (output Y); both Metal1 lines cross the ring's top segment, which carries no Metal1.
L = kit Gat.a3 (NMOS) / Gat.a4 (PMOS); W at or above the rule file's narrow.min_width.
"""
from __future__ import annotations

import gdsfactory as gf
import klayout.db as kdb

from generators.draw import Pen, cell_width, ptap1, row_frame
from generators.row import RowError, contacts_1d, nm, r, row, rules, up


def _track_near(rw, x: int) -> int:
    k = round((x - rw.m2_offset) / rw.m2_pitch)
    return rw.m2_offset + k * rw.m2_pitch


@gf.cell(set_name=False)
def hv_inv(drive: int = 1, wn: float = 1.0, wp: float = 2.0) -> gf.Component:
    """Inverter of drive ``drive`` (only 1 in this release), NMOS width ``wn`` um, PMOS ``wp`` um."""
    if drive != 1:
        raise RowError(f"hv_inv: drive {drive} not generated in this release (only 1)")
    rw = row()
    floor = nm(float(rules().get("narrow.min_width")))
    WN, WP = nm(wn), nm(wp)
    for name, w in (("wn", WN), ("wp", WP)):
        if w < floor:
            raise RowError(f"hv_inv: {name} {w} nm below the rule file's narrow.min_width {floor} nm")
    LN, LP = r("Gat_a3"), r("Gat_a4")
    if WN > rw.nmos_win[1] - rw.nmos_win[0] or WP > rw.pmos_win[1] - rw.pmos_win[0]:
        raise RowError(f"hv_inv: W does not fit the row windows nmos {rw.nmos_win} pmos {rw.pmos_win}")

    c = gf.Component(name=f"hv_inv_{drive}")
    p = Pen(c)

    # ---- x plan -------------------------------------------------------------------------------
    sd = r("Cnt_c") + r("Cnt_a") + r("Cnt_f")          # source/drain Activ beside the gate, one Cont column
    ring_l = (rw.act_in_x, rw.act_in_x + rw.tie_w)
    # NMOS Activ: pSD.d from the pSD that encloses the ring by pSD.c1; gate pSD.j1 from that pSD
    nx0 = ring_l[1] + r("pSD_c1") + max(r("pSD_d"), r("pSD_j1") - sd)
    nx0 = max(nx0, ring_l[1] + r("Act_b"))
    ngate = (nx0 + sd, nx0 + sd + LN)
    nx1 = ngate[1] + sd
    ring_r = (nx1 + r("pSD_c1") + max(r("pSD_d"), r("pSD_j1") - sd), 0)
    ring_r = (ring_r[0], ring_r[0] + rw.tie_w)
    W = cell_width(rw, ring_r[1] + rw.act_in_x)
    gc = (ngate[0] + ngate[1]) // 2                        # common gate centre line
    pgate = (gc - LP // 2, gc - LP // 2 + LP)
    px0, px1 = nx0, nx1                                     # PMOS Activ over the NMOS one
    if pgate[0] - px0 < sd or px1 - pgate[1] < sd:
        raise RowError("hv_inv: PMOS source/drain too short")

    # ---- y plan -------------------------------------------------------------------------------
    ny = (rw.nmos_win[0], rw.nmos_win[0] + WN)             # NMOS at the bottom of its window
    py = (rw.pmos_win[1] - WP, rw.pmos_win[1])             # PMOS at the top of its window
    # gate contacts: NMOS above its Activ, PMOS below its Activ (Cnt.e from the Activ)
    ncont_y = (ny[1] + r("Cnt_e"), ny[1] + r("Cnt_e") + r("Cnt_a"))
    pcont_y = (py[0] - r("Cnt_e") - r("Cnt_a"), py[0] - r("Cnt_e"))
    npoly_y = (ny[0] - r("Gat_c"), max(ny[1] + r("Gat_c"), ncont_y[1] + r("Cnt_d")))
    ppoly_y = (min(py[0] - r("Gat_c"), pcont_y[0] - r("Cnt_d")), py[1] + r("Gat_c"))
    if npoly_y[1] + r("Gat_d") > rw.ring_top[0]:
        raise RowError("hv_inv: NMOS gate contact does not fit below the ring top segment")
    if ny[1] > rw.nmos_win[1]:
        raise RowError("hv_inv: NMOS above its window")
    if ppoly_y[1] + r("Gat_d") > rw.ntap[0]:
        raise RowError("hv_inv: PMOS poly end cap reaches the n+ tie")

    # ---- ring, frame --------------------------------------------------------------------------
    rails = row_frame(p, rw, W)
    outer = kdb.Box(ring_l[0], rw.ring_bot[0], ring_r[1], rw.ring_top[1])
    inner = kdb.Box(ring_l[1], rw.ring_bot[1], ring_r[0], rw.ring_top[0])
    ptap1(p, rw, outer, inner, W)

    # ---- devices ------------------------------------------------------------------------------
    p.rect("Activ", nx0, ny[0], nx1, ny[1])
    p.rect("Activ", px0, py[0], px1, py[1])
    p.rect("GatPoly", ngate[0], npoly_y[0], ngate[1], npoly_y[1])
    p.rect("GatPoly", pgate[0], ppoly_y[0], pgate[1], ppoly_y[1])
    a, cc = r("Cnt_a"), r("Cnt_c")
    s_col = (nx0 + cc, nx0 + cc + a)                        # source Cont column (both devices)
    d_col = (nx1 - cc - a, nx1 - cc)                        # drain Cont column (both devices)
    for col in (s_col, d_col):
        for y0, y1 in ((ny[0], ny[1]), (py[0], py[1])):
            for cy0, cy1 in contacts_1d(y0, y1):
                p.rect("Cont", col[0], cy0, col[1], cy1)
    gcont_x = (gc - a // 2, gc - a // 2 + a)
    p.rect("Cont", gcont_x[0], ncont_y[0], gcont_x[1], ncont_y[1])
    p.rect("Cont", gcont_x[0], pcont_y[0], gcont_x[1], pcont_y[1])

    # ---- Metal1 -------------------------------------------------------------------------------
    e1 = r("M1_c1")
    nc = contacts_1d(ny[0], ny[1])
    pc = contacts_1d(py[0], py[1])
    vss = rails["VSS"] + [p.rect("Metal1", s_col[0], rw.vss_m1_top, s_col[1], nc[-1][1] + e1)]
    vdd = rails["VDD"] + [p.rect("Metal1", s_col[0], pc[0][0] - e1, s_col[1], rw.vdd_m1_bot)]
    # Via1 landing geometry (kit V1.a, V1.c, V1.c1): a Metal1 line on a track is V1.a + 2 V1.c wide
    v1 = r("V1_a")
    line_w = v1 + 2 * r("V1_c")
    pad_h = v1 + 2 * r("V1_c1")
    a_track = _track_near(rw, gc)
    a_line = p.rect("Metal1", a_track - line_w // 2, ncont_y[0] - e1, a_track + line_w // 2, pcont_y[1] + e1)
    if a_line.left > gcont_x[0] or a_line.right < gcont_x[1]:
        raise RowError("hv_inv: the A line does not cover the gate contacts")
    y_x0 = d_col[0]
    y_track = min(t for t in rw.tracks(W) if t - v1 // 2 - r("V1_c") >= y_x0)
    y_line = p.rect("Metal1", y_x0, nc[0][0] - e1, max(d_col[1], y_track + line_w // 2), pc[-1][1] + e1)
    if y_line.left - a_line.right < r("M1_b"):
        raise RowError("hv_inv: A and Y Metal1 lines closer than M1.b")
    # pads reaching a second (and third) track for each signal pin, at mid height between the devices
    pad_c = up((rw.ring_top[1] + pcont_y[0]) // 2) - pad_h // 2
    pad_y = (pad_c, pad_c + pad_h)
    ext = v1 // 2 + r("V1_c1")
    a_tracks = [t for t in rw.tracks(W) if t + ext <= a_line.right and t - ext >= 0]
    a_left = min(a_tracks[-2:]) - ext if len(a_tracks) >= 2 else a_line.left
    a_pad = p.rect("Metal1", a_left, pad_y[0], a_line.right, pad_y[1])
    y_tracks = [t for t in rw.tracks(W) if t - ext >= y_line.left and t + ext <= W]
    y_right = y_tracks[1] + ext if len(y_tracks) >= 2 else y_line.right
    y_pad = p.rect("Metal1", y_line.left, pad_y[0], y_right, pad_y[1])
    half_m1b = (r("M1_b") + 1) // 2
    if a_pad.left < half_m1b or W - y_pad.right < half_m1b:
        raise RowError("hv_inv: a pin pad is closer than M1.b/2 to the cell edge")

    p.pin("A", [a_line, a_pad], ((a_pad.left + a_pad.right) // 2, (pad_y[0] + pad_y[1]) // 2))
    p.pin("Y", [y_line, y_pad], ((y_pad.left + y_pad.right) // 2, (pad_y[0] + pad_y[1]) // 2))
    p.pin("VSS", vss, (W // 2, 0))
    p.pin("VDD", vdd, (W // 2, rw.height))
    c.info["width_um"] = W / 1000
    return c


def hv_inv_1() -> gf.Component:
    return hv_inv(drive=1)
