"""Generator of the ring rule's test layouts (drawn here with klayout.db; the GDS files are not committed).

  python tests/cases/ring/make_cases.py OUTDIR      writes OUTDIR/<case>.gds for every case below

Each case is a small layout of the project's own: an NMOS (n+ Activ with a GatPoly gate, contacted
source and drain) below an NWell holding a PMOS and an n+ well tie labelled VDD, with or without a
p+ Activ ring (pSD, Cont, Metal1, a Metal1 text label) around the NMOS. CASES gives, per case, the
verdict the unleak specification's rule 1 (section "Rules of the deck") asks for in each mode and the
number of markers expected.

The gap values that the partial mode judges are read from the kit at run time: the bridge bound is
the kit's Gat_d (GatPoly space to Activ) and "just past" adds the kit's manufacturing grid. The
other just-inside / just-past pairs step by the same grid: a corner cut of the ring width (the
sides meet at a point: open) against one a grid smaller (closed), and an NWell edge one grid inside
an NMOS drain (partly inside NWell) against one on the drain edge. Some cases place cells in a top
cell (hier_*, multicell) to show which labels the ring rule compares: those of one placement.
Other dimensions are plain drawing sizes of these test layouts, not limits.
"""
from __future__ import annotations

import sys
from pathlib import Path

_REPO = Path(__file__).resolve().parents[3]
if str(_REPO) not in sys.path:
    sys.path.insert(0, str(_REPO))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # tests/cases: casegds

import casegds  # noqa: E402

from unleak.db import kdb  # noqa: E402
from unleak.kit import LAYERS, rule  # noqa: E402

DBU = 0.001

# Drawing sizes of the test layouts (um).
RING = (0.0, 0.0, 6.0, 4.0)     # outer box of the p+ ring
RING_W = 0.36                   # ring width
PSD_OVER = 0.18                 # pSD drawn past the ring's Activ
CONT = 0.16                     # Cont square
CONT_PITCH = 0.5                # Cont pitch along the ring
NMOS = (2.0, 1.0, 4.0, 2.4)     # n+ Activ of the NMOS
POLY_X = (2.8, 3.25)            # gate poly x range (both gates, so a crossing poly is straight)
NWELL = (-0.5, 4.6, 6.5, 8.2)
PMOS = (2.0, 5.5, 4.0, 7.0)
NTAP = (5.0, 7.3, 5.6, 7.7)
VIA1 = 0.19                     # Via1 square
CORNER_EXTRA = 0.3              # corner_break_wide: the cut past the ring width on each side

# name -> (cell, {mode: (verdict, markers)}, what it shows)
CASES: dict[str, dict] = {
    "closed": dict(full=("pass", 0), partial=("pass", 0), text="closed grounded ring around the NMOS"),
    "segment_deleted": dict(full=("fail", 1), partial=("fail", 1),
                            text="a piece of the ring's left side deleted, away from any poly"),
    "poly_break_at_bound": dict(full=("fail", 1), partial=("pass", 0),
                                text="ring top cut where the gate poly runs from the NMOS to the PMOS; "
                                     "ring ends at Gat_d from the poly (just inside the bridge bound)"),
    "poly_break_past_bound": dict(full=("fail", 1), partial=("fail", 1),
                                  text="as poly_break_at_bound, but one ring end at Gat_d + grid from the poly "
                                       "(just past the bridge bound)"),
    "poly_break_below_bound": dict(full=("fail", 1), partial=("pass", 0),
                                   text="as poly_break_at_bound, but one ring end at Gat_d - grid from the poly "
                                        "(inside the bridge bound; the kit's own Gat.d flags it)"),
    "poly_over_ring": dict(full=("fail", 1), partial=("pass", 0),
                           text="ring top drawn whole, the gate poly drawn across it from the NMOS to the PMOS"),
    "gap_without_poly": dict(full=("fail", 1), partial=("fail", 1),
                             text="the same top cut as poly_break_at_bound, but the N and P gates are separate polys"),
    "floating": dict(full=("fail", 1), partial=("fail", 1), text="closed ring with no Cont and no Metal1"),
    "cont_no_metal1": dict(full=("fail", 1), partial=("fail", 1), text="closed ring with Cont but no Metal1"),
    "ring_on_signal": dict(full=("fail", 1), partial=("fail", 1),
                           text="closed ring whose Metal1 is labelled A, not a ground net"),
    "ring_extra_label": dict(full=("fail", 1), partial=("fail", 1),
                             text="closed ring whose Metal1 carries VSS and a second label VSS0, which is not "
                                  "in nets.ground: ground shorted to another net"),
    "ring_vss_and_signal": dict(full=("fail", 1), partial=("fail", 1),
                                text="closed ring whose Metal1 carries VSS and A: a ring shorted to a signal "
                                     "(the marker names A)"),
    "ring_vss_joined_to_signal": dict(full=("fail", 1), partial=("fail", 1),
                                      text="closed ring labelled VSS; the NMOS source Metal1, apart from the "
                                           "ring, carries VSS and A: the VSS nets are one net, shorted to A"),
    "hier_short_in_child": dict(full=("fail", 1), partial=("fail", 1),
                                text="top cell placing one cell that holds the NMOS and a closed ring whose "
                                     "Metal1 carries VSS and A (the short lies inside the placed cell)"),
    "hier_parent_names_ground": dict(full=("pass", 0), partial=("pass", 0),
                                     text="top cell placing the closed case's layout as a cell (ring labelled VSS "
                                          "there) and labelling the ring's Metal1 VSS0 at the top: a parent's name "
                                          "for the placed cell's VSS net, not a short (compare ring_extra_label, "
                                          "the same two labels in one cell)"),
    "ring_via1_metal2": dict(full=("pass", 0), partial=("pass", 0),
                             text="closed ring whose Metal1 has no label; a Via1 joins it to Metal2 labelled "
                                  "VSS on Metal2 text (tied to ground through Via1 and Metal2 only)"),
    "ring_via1_metal2_no_via1": dict(full=("fail", 1), partial=("fail", 1),
                                     text="as ring_via1_metal2 with the Via1 removed: the ring's net has no "
                                          "label"),
    "ring_via1_metal2_on_signal": dict(full=("fail", 1), partial=("fail", 1),
                                       text="as ring_via1_metal2 with the Metal2 label A, not a ground net"),
    "ring_via1_metal2_vss_and_signal": dict(full=("fail", 1), partial=("fail", 1),
                                            text="as ring_via1_metal2 with the ring's Metal1 labelled VSS and "
                                                 "the Metal2 labelled A: ground shorted to A through Via1"),
    "corner_break": dict(full=("fail", 1), partial=("fail", 1),
                         text="closed ring with its lower left corner square (ring width by ring width) "
                              "removed: the two sides meet at one point only"),
    "corner_cut_one_grid_short": dict(full=("pass", 0), partial=("pass", 0),
                                      text="as corner_break, the removed square one kit grid smaller each way: "
                                           "a strip one grid wide still joins the two sides, the ring is closed "
                                           "(just inside; corner_break is just past)"),
    "corner_break_wide": dict(full=("fail", 1), partial=("fail", 1),
                              text="the ring's lower left corner cut by a square wider than the ring by "
                                   "CORNER_EXTRA on each side: the sides no longer touch"),
    "nmos_straddles_nwell": dict(full=("fail", 1), partial=("fail", 1),
                                 text="closed ring holding the NMOS and an NWell (VDD) that covers part of the "
                                      "NMOS drain. Rule 1 asks every n+ Activ and every NWell on a different "
                                      "net to be separated by a p+ ring; the drain (net Y) overlaps the NWell, "
                                      "so no ring lies between them: fail, marker says partly inside NWell"),
    "nmos_nwell_one_grid_in": dict(full=("fail", 1), partial=("fail", 1),
                                   text="as nmos_straddles_nwell, the NWell edge one kit grid inside the NMOS "
                                        "drain (just past: partly inside NWell)"),
    "nmos_abuts_nwell": dict(full=("fail", 1), partial=("fail", 1),
                             text="as nmos_nwell_one_grid_in, the NWell edge on the NMOS drain edge (just "
                                  "inside: the n+ lies wholly outside the NWell; it fails only because the "
                                  "ring also encloses that NWell)"),
    "no_ring": dict(full=("fail", 1), partial=("fail", 1), text="NMOS and NWell with no ring"),
    "one_guarded": dict(full=("fail", 1), partial=("fail", 1),
                        text="two NMOS: one inside the ring, one outside it (exactly one marker)"),
    "nwell_in_ring": dict(full=("fail", 1), partial=("fail", 1),
                          text="closed ring whose hole also holds an NWell (net VDD) beside the NMOS"),
    "same_net_nwell": dict(full=("pass", 0), partial=("pass", 0),
                           text="closed ring holding an NWell and an n+ region both on net VDD only"),
    "p_island_inside": dict(full=("pass", 0), partial=("pass", 0),
                            text="closed ring with an uncontacted p+ island inside its hole"),
    "two_crossings": dict(full=("fail", 2), partial=("pass", 0),
                          text="two NMOS/PMOS pairs, ring top cut at both gate polys at Gat_d; "
                               "the top piece between the cuts has its own Cont"),
    "two_crossings_piece_floating": dict(full=("fail", 2), partial=("fail", 2),
                                         text="as two_crossings, but the top piece between the cuts has no "
                                              "Cont and its Metal1 is cut off"),
    "crossings_wide_first": dict(full=("fail", 2), partial=("pass", 0),
                                 text="two NMOS/PMOS pairs whose crossing polys differ in width (the left one "
                                      "twice as wide); the ring top cut at each at Gat_d from the poly"),
    "crossings_wide_last": dict(full=("fail", 2), partial=("pass", 0),
                                text="as crossings_wide_first, but the right crossing poly is the wide one"),
    "two_rings_one_on_signal": dict(full=("fail", 1), partial=("fail", 1),
                                    text="two closed rings, each around an NMOS; the left ring on VSS, the right "
                                         "ring's Metal1 labelled A (one marker: the right NMOS)"),
    "two_rings_one_shorted": dict(full=("fail", 2), partial=("fail", 2),
                                  text="two closed rings, each around an NMOS; the left ring labelled VSS, the "
                                       "right ring's Metal1 labelled VSS and A. Labels of one cell that are the "
                                       "same name one net, so the left ring's VSS is the shorted net too "
                                       "(two markers)"),
    "hier_two_placements_one_shorted": dict(full=("fail", 1), partial=("fail", 1),
                                            text="top cell placing two cells side by side, each an NMOS in a "
                                                 "closed ring labelled VSS; in the right cell the ring's Metal1 "
                                                 "also carries A. Labels of different placements are not joined "
                                                 "(one marker: the right NMOS)"),
    "two_rings_one_straddles": dict(full=("fail", 1), partial=("fail", 1),
                                    text="two closed rings, each around an NMOS; in the right ring an NWell on "
                                         "VDD covers part of the NMOS drain (one marker: the right NMOS)"),
    "two_rings_one_holds_nwell": dict(full=("fail", 1), partial=("fail", 1),
                                      text="two closed rings, each around an NMOS; the right ring's hole also "
                                           "holds an NWell on VDD (one marker: the right NMOS)"),
    "multicell": dict(full=("pass", 0), partial=("pass", 0),
                      text="top cell of two half-ring cells that close the ring only together"),
    "multicell_half": dict(full=("fail", 1), partial=("fail", 1),
                           text="one half-ring cell alone (in multicell.gds): its ring is open"),
}

# Cases outside the verdict table above: no_psd_layer (no pSD shape in the GDS at all) is judged, not
# refused (an absent layer is not bad input); tests/test_03_deck_cli.py checks what the summary says.
BAD_INPUT_CASES = {"no_psd_layer": "NMOS and ring drawn with no pSD layer at all in the GDS"}


def _cell_of(name: str) -> tuple[str, str]:
    """(gds file stem, cell name) of a case."""
    if name == "multicell_half":
        return "multicell", "multicell_half"
    return name, name


class Drawer:
    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell

    def li(self, name):
        return self.ly.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.li(name)).insert(kdb.DBox(x0, y0, x1, y1))

    def region(self, name, reg):
        self.cell.shapes(self.li(name)).insert(reg)

    def text(self, name, s, x, y):
        self.cell.shapes(self.li(name)).insert(kdb.DText(s, kdb.DTrans(kdb.DVector(x, y))))


def _um(v):
    return int(round(v / DBU))


def _dbox(x0, y0, x1, y1):
    return kdb.Box(_um(x0), _um(y0), _um(x1), _um(y1))


def ring_region(outer=RING, w=RING_W, cuts=()):
    x0, y0, x1, y1 = outer
    r = kdb.Region(_dbox(*outer)) - kdb.Region(_dbox(x0 + w, y0 + w, x1 - w, y1 - w))
    for c in cuts:
        r -= kdb.Region(_dbox(*c))
    return r.merged()


def draw_ring(d: Drawer, ring: "kdb.Region", *, outer=RING, conts=True, metal=True, label="VSS", metal_region=None,
              cont_skip=(), psd=True, label_at=None):
    d.region("Activ", ring)
    if psd:
        d.region("pSD", ring.sized(_um(PSD_OVER)))
    cont_reg = kdb.Region()
    if conts:
        x0, y0, x1, y1 = (_um(v) for v in outer)
        w2, half, step = _um(RING_W) // 2, _um(CONT) // 2, _um(CONT_PITCH)
        # Cont squares along the centre lines of the four sides; keep those wholly on the ring
        # and outside the skipped boxes
        centres = [(x, y) for x in range(x0 + w2, x1, step) for y in (y0 + w2, y1 - w2)]
        centres += [(x, y) for y in range(y0 + w2, y1, step) for x in (x0 + w2, x1 - w2)]
        for x, y in centres:
            c = kdb.Region(kdb.Box(x - half, y - half, x + half, y + half))
            if (c - ring).is_empty() and all((c & kdb.Region(_dbox(*s))).is_empty() for s in cont_skip):
                cont_reg += c
        d.region("Cont", cont_reg)
    if metal:
        m = metal_region if metal_region is not None else ring
        d.region("Metal1", m)
        if label:
            lx, ly = label_at or ((RING[0] + RING[2]) / 2, RING[1] + RING_W / 2)
            d.text("Metal1.text", label, lx, ly)


def draw_nmos(d: Drawer, act=NMOS, poly_x=POLY_X, poly_y=None, src="VSS", drn="Y"):
    x0, y0, x1, y1 = act
    d.box("Activ", *act)
    py = poly_y or (y0 - 0.3, y1 + 0.3)
    d.box("GatPoly", poly_x[0], py[0], poly_x[1], py[1])
    cy = (y0 + y1) / 2
    for (cx, lab) in (((x0 + poly_x[0]) / 2, src), ((poly_x[1] + x1) / 2, drn)):
        d.box("Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
        d.box("Metal1", cx - 0.2, cy - 0.3, cx + 0.2, cy + 0.3)
        if lab:
            d.text("Metal1.text", lab, cx, cy)


def draw_pmos(d: Drawer, act=PMOS, poly_x=POLY_X, poly_y=None):
    x0, y0, x1, y1 = act
    d.box("Activ", *act)
    d.box("pSD", x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y1 + PSD_OVER)
    py = poly_y or (y0 - 0.3, y1 + 0.3)
    d.box("GatPoly", poly_x[0], py[0], poly_x[1], py[1])
    cy = (y0 + y1) / 2
    for cx in ((x0 + poly_x[0]) / 2, (poly_x[1] + x1) / 2):
        d.box("Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
        d.box("Metal1", cx - 0.2, cy - 0.3, cx + 0.2, cy + 0.3)


def draw_well(d: Drawer, nwell=NWELL, ntap=NTAP, label="VDD"):
    d.box("NWell", *nwell)
    d.box("Activ", *ntap)
    cx, cy = (ntap[0] + ntap[2]) / 2, (ntap[1] + ntap[3]) / 2
    d.box("Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
    d.box("Metal1", ntap[0], ntap[1], ntap[2], ntap[3])
    d.text("Metal1.text", label, cx, cy)


def top_cut(g_left: float, g_right: float, poly_x=POLY_X):
    """Box cutting the ring's top side from g_left left of the poly to g_right right of it."""
    return (poly_x[0] - g_left, RING[3] - RING_W, poly_x[1] + g_right, RING[3])


def crossing_poly(d: Drawer, poly_x=POLY_X):
    """One GatPoly from the NMOS gate to the PMOS gate, across the ring's top side."""
    d.box("GatPoly", poly_x[0], NMOS[3], poly_x[1], PMOS[1])


def build(name: str, layout) -> None:
    """Draw case `name` into `layout` (cell named like the case)."""
    gd, grid = rule("Gat_d"), rule("grid")
    top = layout.create_cell(name)
    d = Drawer(layout, top)
    if name == "closed":
        draw_ring(d, ring_region()); draw_nmos(d); draw_well(d); draw_pmos(d)
    elif name == "segment_deleted":
        cut = (RING[0], 1.5, RING[0] + RING_W, 2.5)
        draw_ring(d, ring_region(cuts=[cut])); draw_nmos(d); draw_well(d); draw_pmos(d)
    elif name in ("poly_break_at_bound", "poly_break_past_bound", "poly_break_below_bound", "gap_without_poly"):
        g_right = {"poly_break_past_bound": gd + grid, "poly_break_below_bound": gd - grid}.get(name, gd)
        draw_ring(d, ring_region(cuts=[top_cut(gd, g_right)]), metal_region=ring_region())
        draw_nmos(d); draw_well(d); draw_pmos(d)
        if name != "gap_without_poly":
            crossing_poly(d)
    elif name == "poly_over_ring":
        draw_ring(d, ring_region(), cont_skip=[top_cut(gd, gd)])
        draw_nmos(d); draw_well(d); draw_pmos(d); crossing_poly(d)
    elif name == "floating":
        draw_ring(d, ring_region(), conts=False, metal=False); draw_nmos(d); draw_well(d); draw_pmos(d)
    elif name == "cont_no_metal1":
        draw_ring(d, ring_region(), metal=False); draw_nmos(d); draw_well(d); draw_pmos(d)
    elif name == "ring_on_signal":
        draw_ring(d, ring_region(), label="A"); draw_nmos(d); draw_well(d); draw_pmos(d)
    elif name == "ring_extra_label":
        draw_ring(d, ring_region()); draw_nmos(d); draw_well(d); draw_pmos(d)
        d.text("Metal1.text", "VSS0", RING[0] + RING_W / 2, (RING[1] + RING[3]) / 2)
    elif name == "ring_vss_and_signal":
        draw_ring(d, ring_region()); draw_nmos(d); draw_well(d); draw_pmos(d)
        d.text("Metal1.text", "A", RING[0] + RING_W / 2, (RING[1] + RING[3]) / 2)
    elif name == "ring_vss_joined_to_signal":
        draw_ring(d, ring_region()); draw_nmos(d); draw_well(d); draw_pmos(d)
        # a second label on the NMOS source Metal1 (labelled VSS by draw_nmos), which the ring does not touch
        d.text("Metal1.text", "A", (NMOS[0] + POLY_X[0]) / 2, (NMOS[1] + NMOS[3]) / 2 + 0.2)
    elif name in ("ring_via1_metal2", "ring_via1_metal2_no_via1", "ring_via1_metal2_on_signal",
                  "ring_via1_metal2_vss_and_signal"):
        draw_ring(d, ring_region(), label="VSS" if name == "ring_via1_metal2_vss_and_signal" else None,
                  label_at=(RING[0] + RING_W / 2, (RING[1] + RING[3]) / 2))
        draw_nmos(d); draw_well(d); draw_pmos(d)
        cx, cy = (RING[0] + RING[2]) / 2, RING[1] + RING_W / 2
        if name != "ring_via1_metal2_no_via1":
            d.box("Via1", cx - VIA1 / 2, cy - VIA1 / 2, cx + VIA1 / 2, cy + VIA1 / 2)
        d.box("Metal2", cx - 1.0, RING[1], cx + 1.0, RING[1] + RING_W)
        d.text("Metal2.text", "VSS" if name in ("ring_via1_metal2", "ring_via1_metal2_no_via1") else "A", cx, cy)
    elif name in ("corner_break", "corner_break_wide", "corner_cut_one_grid_short"):
        e = {"corner_break_wide": CORNER_EXTRA, "corner_cut_one_grid_short": -grid}.get(name, 0.0)
        cut = (RING[0], RING[1], RING[0] + RING_W + e, RING[1] + RING_W + e)
        draw_ring(d, ring_region(cuts=[cut])); draw_nmos(d); draw_well(d); draw_pmos(d)
    elif name in ("nmos_straddles_nwell", "nmos_nwell_one_grid_in", "nmos_abuts_nwell"):
        left = {"nmos_straddles_nwell": NMOS[2] - 0.4, "nmos_nwell_one_grid_in": NMOS[2] - grid,
                "nmos_abuts_nwell": NMOS[2]}[name]
        draw_ring(d, ring_region()); draw_nmos(d)
        draw_well(d, nwell=(left, 0.8, 5.2, 3.0), ntap=(4.4, 1.5, 5.0, 2.1))
    elif name == "no_ring":
        draw_nmos(d); draw_well(d); draw_pmos(d)
    elif name == "one_guarded":
        draw_ring(d, ring_region()); draw_nmos(d); draw_well(d); draw_pmos(d)
        draw_nmos(d, act=(7.0, 1.0, 9.0, 2.4), poly_x=(7.8, 8.25), src="VSS", drn="Y2")
    elif name == "nwell_in_ring":
        draw_ring(d, ring_region()); draw_nmos(d, act=(1.0, 1.0, 2.5, 2.4), poly_x=(1.5, 1.95))
        draw_well(d, nwell=(3.6, 1.0, 5.2, 3.0), ntap=(4.1, 1.5, 4.7, 2.1))
    elif name == "same_net_nwell":
        draw_ring(d, ring_region())
        draw_well(d, nwell=(3.6, 1.0, 5.2, 3.0), ntap=(4.1, 1.5, 4.7, 2.1))
        # an n+ region outside the NWell, contacted and labelled VDD only
        d.box("Activ", 1.0, 1.5, 1.6, 2.1)
        d.box("Cont", 1.22, 1.72, 1.38, 1.88)
        d.box("Metal1", 1.0, 1.5, 1.6, 2.1)
        d.text("Metal1.text", "VDD", 1.3, 1.8)
    elif name == "p_island_inside":
        draw_ring(d, ring_region()); draw_nmos(d); draw_well(d); draw_pmos(d)
        d.box("Activ", 0.9, 2.8, 1.4, 3.2)
        d.box("pSD", 0.72, 2.62, 1.58, 3.38)
    elif name in ("two_crossings", "two_crossings_piece_floating"):
        px2 = (POLY_X[0] + 2.0, POLY_X[1] + 2.0)
        outer = (RING[0], RING[1], RING[2] + 2.0, RING[3])
        cuts = [top_cut(gd, gd), top_cut(gd, gd, px2)]
        ring = ring_region(outer=outer, cuts=cuts)
        full_metal = ring_region(outer=outer)
        if name == "two_crossings":
            draw_ring(d, ring, outer=outer, metal_region=full_metal)
        else:
            mid = (POLY_X[1] + gd, RING[3] - RING_W, px2[0] - gd, RING[3])
            # no Cont on the middle piece, and the Metal1 cut off on both sides of it
            mcut = kdb.Region(_dbox(POLY_X[0], RING[3] - RING_W, px2[1], RING[3]))
            draw_ring(d, ring, outer=outer, metal_region=(full_metal - mcut), cont_skip=[mid])
        for px, nact, pact in ((POLY_X, NMOS, PMOS),
                               (px2, (4.0 + 0.6, 1.0, 6.6, 2.4), (4.6, 5.5, 6.6, 7.0))):
            draw_nmos(d, act=nact, poly_x=px, drn=None)
            draw_pmos(d, act=pact, poly_x=px)
            crossing_poly(d, px)
        draw_well(d, nwell=(NWELL[0], NWELL[1], NWELL[2] + 2.0, NWELL[3]), ntap=(7.0, 7.3, 7.6, 7.7))
    elif name in ("crossings_wide_first", "crossings_wide_last"):
        narrow, wide = POLY_X[1] - POLY_X[0], 2 * (POLY_X[1] - POLY_X[0])
        w1, w2 = (wide, narrow) if name == "crossings_wide_first" else (narrow, wide)
        px1 = (POLY_X[0], POLY_X[0] + w1)
        px2 = (POLY_X[0] + 2.8, POLY_X[0] + 2.8 + w2)
        outer = (RING[0], RING[1], RING[2] + 2.5, RING[3])
        draw_ring(d, ring_region(outer=outer, cuts=[top_cut(gd, gd, px1), top_cut(gd, gd, px2)]), outer=outer,
                  metal_region=ring_region(outer=outer))
        for px in (px1, px2):
            draw_nmos(d, act=(px[0] - 0.8, NMOS[1], px[1] + 0.75, NMOS[3]), poly_x=px, drn=None)
            draw_pmos(d, act=(px[0] - 0.8, PMOS[1], px[1] + 0.75, PMOS[3]), poly_x=px)
            crossing_poly(d, px)
        draw_well(d, nwell=(NWELL[0], NWELL[1], NWELL[2] + 2.5, NWELL[3]), ntap=(7.6, 7.3, 8.2, 7.7))
    elif name in ("two_rings_one_on_signal", "two_rings_one_holds_nwell", "two_rings_one_shorted",
                  "two_rings_one_straddles"):
        dx = RING[2] + 2.0
        outer2 = (RING[0] + dx, RING[1], RING[2] + dx, RING[3])
        draw_ring(d, ring_region()); draw_nmos(d)
        if name in ("two_rings_one_on_signal", "two_rings_one_shorted"):
            draw_ring(d, ring_region(outer=outer2), outer=outer2,
                      label="A" if name == "two_rings_one_on_signal" else "VSS",
                      label_at=((outer2[0] + outer2[2]) / 2, outer2[1] + RING_W / 2))
            if name == "two_rings_one_shorted":
                d.text("Metal1.text", "A", outer2[0] + RING_W / 2, (outer2[1] + outer2[3]) / 2)
            draw_nmos(d, act=(NMOS[0] + dx, NMOS[1], NMOS[2] + dx, NMOS[3]), poly_x=(POLY_X[0] + dx, POLY_X[1] + dx),
                      drn="Y2")
        elif name == "two_rings_one_straddles":
            draw_ring(d, ring_region(outer=outer2), outer=outer2,
                      label_at=((outer2[0] + outer2[2]) / 2, outer2[1] + RING_W / 2))
            draw_nmos(d, act=(NMOS[0] + dx, NMOS[1], NMOS[2] + dx, NMOS[3]), poly_x=(POLY_X[0] + dx, POLY_X[1] + dx),
                      drn="Y2")
            draw_well(d, nwell=(NMOS[2] - 0.4 + dx, 0.8, 5.2 + dx, 3.0), ntap=(4.4 + dx, 1.5, 5.0 + dx, 2.1))
        else:
            draw_ring(d, ring_region(outer=outer2), outer=outer2,
                      label_at=((outer2[0] + outer2[2]) / 2, outer2[1] + RING_W / 2))
            draw_nmos(d, act=(1.0 + dx, 1.0, 2.5 + dx, 2.4), poly_x=(1.5 + dx, 1.95 + dx), drn="Y2")
            draw_well(d, nwell=(3.6 + dx, 1.0, 5.2 + dx, 3.0), ntap=(4.1 + dx, 1.5, 4.7 + dx, 2.1))
        draw_well(d, nwell=(NWELL[0], NWELL[1], NWELL[2] + dx, NWELL[3]), ntap=NTAP)
    elif name in ("hier_short_in_child", "hier_parent_names_ground"):
        child = layout.create_cell(f"{name}_ring")
        c = Drawer(layout, child)
        draw_ring(c, ring_region()); draw_nmos(c); draw_well(c); draw_pmos(c)
        if name == "hier_short_in_child":
            c.text("Metal1.text", "A", RING[0] + RING_W / 2, (RING[1] + RING[3]) / 2)
        top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans()))
        if name == "hier_parent_names_ground":
            d.text("Metal1.text", "VSS0", RING[0] + RING_W / 2, (RING[1] + RING[3]) / 2)
    elif name == "hier_two_placements_one_shorted":
        dx = RING[2] + 2.0
        for k, short in ((0, False), (1, True)):
            child = layout.create_cell(f"{name}_{k}")
            c = Drawer(layout, child)
            draw_ring(c, ring_region()); draw_nmos(c)
            if short:
                c.text("Metal1.text", "A", RING[0] + RING_W / 2, (RING[1] + RING[3]) / 2)
            top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DVector(k * dx, 0))))
        draw_well(d, nwell=(NWELL[0], NWELL[1], NWELL[2] + dx, NWELL[3]), ntap=NTAP)
    elif name == "multicell":
        half = layout.create_cell("multicell_half")
        h = Drawer(layout, half)
        mid = (RING[0] + RING[2]) / 2
        ring = ring_region() & kdb.Region(_dbox(RING[0] - 1, RING[1] - 1, mid, RING[3] + 1))
        draw_ring(h, ring, label="VSS", label_at=(1.0, RING[1] + RING_W / 2))
        draw_nmos(h, act=(1.0, 1.0, 2.6, 2.4), poly_x=(1.6, 2.05))
        h.box("NWell", NWELL[0], NWELL[1], mid, NWELL[3])
        # second half: the first mirrored about x = mid
        top.insert(kdb.DCellInstArray(half.cell_index(), kdb.DTrans()))
        top.insert(kdb.DCellInstArray(half.cell_index(), kdb.DTrans(kdb.DTrans.M90, kdb.DVector(2 * mid, 0))))
        draw_well(d, nwell=NWELL, ntap=NTAP)
    elif name == "no_psd_layer":
        # Activ, Cont and Metal1 as in "closed", but nothing at all on pSD
        draw_ring(d, ring_region(), psd=False); draw_nmos(d)
    else:
        raise KeyError(f"no ring case '{name}'")


def write_case(name: str, outdir: Path) -> tuple[Path, str]:
    """Write the GDS of a case; return (path, cell name)."""
    stem, cell = _cell_of(name)
    return casegds.write_layout(outdir / f"{stem}.gds", DBU, lambda ly: build(stem, ly)), cell


def write_all(outdir: Path) -> dict[str, tuple[Path, str]]:
    return {n: write_case(n, outdir) for n in [*CASES, *BAD_INPUT_CASES]}


if __name__ == "__main__":
    casegds.main(write_all, sys.argv)
