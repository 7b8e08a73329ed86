"""Generator of the thick_oxide rule's test layouts (drawn here with klayout.db; the GDS files are not committed).

  python tests/cases/thick_oxide/make_cases.py OUTDIR      writes OUTDIR/<case>.gds for every case below

Each case is a small layout of the project's own: one or more thick-oxide MOS devices (Activ with
vertical GatPoly fingers, ThickGateOx over them; a PMOS in pSD inside an NWell with a contacted n+
NWell tie; an NMOS with a contacted p+ substrate tie below it, for the kit's latch-up rules LU.a
and LU.b), no Cont or Metal1 on the source/drain. CASES gives, per case, the verdict the unleak
specification's rule 5 (section "Rules of the deck") asks for, the number of markers expected, and
the categories the kit's run_drc.py (sg13g2_maximal.drc) flags on it (tests/test_03_deck_thick_oxide.py
runs the kit once on all of them and compares).

The limits are read from the kit at run time, never typed here: the gate lengths from Gat_a3 (NMOS)
and Gat_a4 (PMOS), the ThickGateOx extension over a gate from TGO_c, its extension over Activ from
TGO_a, and "just past" steps by the kit's grid. The other dimensions are plain drawing sizes of these
test layouts, not limits; each is at or above the kit rule it meets (DRAWN_MINIMA, checked against
the kit's values by tests/test_03_deck_thick_oxide.py).

"along x" / "along y": a case named *_y tries an extension measured along y, one named *_x along x;
of each pair one case is drawn with vertical poly and the other is the same drawing mirrored about
the diagonal x = y.
The kit measures TGO.c only where its error area overlaps Activ (across a gate's source/drain, the
tgo_sd_* cases); past a gate's end its limit is TGO.a (ThickGateOx past Activ, the tgo_end_* cases).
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
W = 1.0            # gate width
SD = 0.5           # source/drain extension past the poly (kit Act_c)
SD_MID = 0.5       # source/drain between two fingers
ENDCAP = 0.3       # poly past Activ (kit Gat_c)
TGO_OVER = 0.6     # ThickGateOx past Activ, where a case does not set it
PSD_OVER = 0.45    # pSD past the PMOS Activ (kit pSD_i1 past the gate)
NW_OVER = 0.8      # NWell past the PMOS Activ and the tie (kit NW_c1, NW_e1)
TIE = 0.6          # n+ NWell tie square
TIE_GAP = 1.0      # PMOS Activ to its NWell tie
PTIE_GAP = 1.4     # NMOS Activ to its substrate tie below it (outside ThickGateOx; kit TGO_b)
PTIE_PSD = 0.2     # pSD past the substrate tie's Activ
CONT = 0.16        # Cont square in the tie (kit Cnt_a)
M1 = 0.36          # Metal1 square over the tie's Cont
DX = 4.0           # pitch of two devices side by side
PMOS_Y = 4.0       # PMOS row above the NMOS row (unequal_* cases)
LONGER = 0.1       # the longer device of the unequal_* cases
CUT_DX = 0.1       # tgo_corner_cut_diagonal: the cut's corner right of the gate's right edge

# Drawing size -> the kit rule key it must meet or exceed (a larger drawing size is never a limit).
DRAWN_MINIMA = {"SD": "Act_c", "ENDCAP": "Gat_c", "PSD_OVER": "pSD_i1", "NW_OVER": "NW_c1", "PTIE_GAP": "TGO_b",
                "CONT": "Cnt_a", "TGO_OVER": "TGO_c"}

# Kit categories the comparison reads (tests/test_03_deck_thick_oxide.py): the two length rules and
# every TGO.* category of the run.
L_RULES = ("Gat.a3", "Gat.a4")

# name -> verdict, markers, kit (categories among Gat.a3, Gat.a4, TGO.* that the kit's run_drc.py
# flags on the case, from the run written in the test), text
CASES: dict[str, dict] = {
    "nmos_at_a3": dict(verdict="pass", markers=0, kit=[], text="NMOS at L = Gat_a3 (just inside)"),
    "nmos_below_a3": dict(verdict="fail", markers=1, kit=["Gat.a3"], text="NMOS at L = Gat_a3 - grid (just past)"),
    "nmos_between_a4_a3": dict(verdict="fail", markers=1, kit=["Gat.a3"],
                               text="NMOS at a length between Gat_a4 and Gat_a3 (legal for a PMOS, not for an NMOS)"),
    "pmos_at_a4": dict(verdict="pass", markers=0, kit=[], text="PMOS at L = Gat_a4 (just inside)"),
    "pmos_below_a4": dict(verdict="fail", markers=1, kit=["Gat.a4"], text="PMOS at L = Gat_a4 - grid (just past)"),
    "tgo_at_c": dict(verdict="pass", markers=0, kit=[],
                     text="ThickGateOx exactly TGO_c past both ends of the gate, exactly TGO_a past the "
                          "Activ on the source/drain sides (just inside TGO.a there)"),
    "tgo_end_below_c_y": dict(verdict="pass", markers=0, kit=[],
                              text="as tgo_at_c, ThickGateOx TGO_c - grid past the gate's top end: past a gate's "
                                   "end (outside Activ) the kit's TGO.c does not measure, and TGO.a holds"),
    "tgo_end_below_c_x": dict(verdict="pass", markers=0, kit=[],
                              text="tgo_end_below_c_y mirrored about x = y (the gate's right end)"),
    "tgo_end_at_a": dict(verdict="pass", markers=0, kit=[],
                         text="as tgo_at_c, ThickGateOx exactly TGO_a past the gate's top end (just inside "
                              "TGO.a, along y)"),
    "tgo_end_below_a_y": dict(verdict="fail", markers=1, kit=["TGO.a"],
                              text="as tgo_end_at_a, TGO_a - grid past the gate's top end (just past, along y)"),
    "tgo_end_below_a_x": dict(verdict="fail", markers=1, kit=["TGO.a"],
                              text="tgo_end_below_a_y mirrored about x = y (just past, along x)"),
    "tgo_sd_end_below_a": dict(verdict="fail", markers=1, kit=["TGO.a"],
                               text="as tgo_at_c, ThickGateOx TGO_a - grid past the right end of the Activ "
                                    "(its source/drain side): the gate on that Activ fails"),
    "tgo_sd_at_c": dict(verdict="pass", markers=0, kit=[],
                        text="ThickGateOx edge across the right source/drain, exactly TGO_c from the gate "
                             "(just inside, along x)"),
    "tgo_sd_below_c_x": dict(verdict="fail", markers=1, kit=["TGO.c"],
                             text="as tgo_sd_at_c, the edge TGO_c - grid from the gate (just past, along x)"),
    "tgo_sd_below_c_y": dict(verdict="fail", markers=1, kit=["TGO.c"],
                             text="tgo_sd_below_c_x mirrored about x = y (just past, along y)"),
    "tgo_edge_on_gate_end": dict(verdict="fail", markers=1, kit=["TGO.a"],
                                 text="ThickGateOx edge on the gate's top end (the gate inside, extension 0)"),
    "tgo_corner_cut_diagonal": dict(verdict="pass", markers=0, kit=[],
                                    text="ThickGateOx with its upper right corner cut: the cut's corner lies "
                                         "diagonally nearer than TGO_c to the gate's corner, but no ThickGateOx "
                                         "edge faces a gate edge nearer than TGO_c (projection metric, as the kit)"),
    "tgo_crosses_gate": dict(verdict="fail", markers=1, kit=[],
                             text="ThickGateOx edge crossing the gate at half its width (partly covered)"),
    "no_tgo": dict(verdict="fail", markers=1, kit=[],
                   text="NMOS at L = Gat_a3 with no ThickGateOx at all (a legal 1.2 V device to the kit)"),
    "two_nmos_short_left": dict(verdict="fail", markers=1, kit=["Gat.a3"],
                                text="two NMOS: the left at Gat_a3 - grid, the right at Gat_a3"),
    "two_nmos_short_right": dict(verdict="fail", markers=1, kit=["Gat.a3"],
                                 text="two NMOS: the left at Gat_a3, the right at Gat_a3 - grid"),
    "two_nmos_partly_left": dict(verdict="fail", markers=1, kit=[],
                                 text="two NMOS at Gat_a3: the left partly covered, the right covered"),
    "two_nmos_partly_right": dict(verdict="fail", markers=1, kit=[],
                                  text="two NMOS at Gat_a3: the left covered, the right partly covered"),
    "multi_finger_one_short": dict(verdict="fail", markers=1, kit=["Gat.a3"],
                                   text="one NMOS of three fingers on one Activ, the middle one at Gat_a3 - grid"),
    "unequal_short_first": dict(verdict="pass", markers=0, kit=[],
                                text="two NMOS (Gat_a3, then Gat_a3 + 0.1 um) and two PMOS (Gat_a4, then "
                                     "Gat_a4 + 0.1 um), left to right"),
    "unequal_short_last": dict(verdict="pass", markers=0, kit=[],
                               text="as unequal_short_first, each pair in the other order"),
}

# The disagreements with the kit that follow from the rule's definition (UNMET.md, section "Rules of
# the deck"): case -> reason.
PARTLY = ("the kit flags no rule for a ThickGateOx edge that crosses a gate and its Activ: its TGO.a and "
          "TGO.c (ext_enclosed, projection metric, angle limit 90 degrees) do not report edges crossing at "
          "90 degrees, TGO.d judges only gates wholly outside ThickGateOx, and Gat.a3/Gat.a4 take a gate "
          "that ThickGateOx touches as 3.3 V; the unleak rule fails a gate partly covered")
KIT_DISAGREES = {
    "no_tgo": "the kit's TGO and Gat.a3/Gat.a4 rules judge only gates that ThickGateOx touches: a gate "
              "with no ThickGateOx is a legal 1.2 V device to the kit; in a thick-oxide row the deck fails it",
    "tgo_crosses_gate": PARTLY,
    "two_nmos_partly_left": PARTLY,
    "two_nmos_partly_right": PARTLY,
}

# Cases the deck judges outside the comparison with the kit.
DECK_ONLY = {
    "gate_covers_activ": dict(verdict="fail", markers=1,
                              text="GatPoly covering its Activ whole, under ThickGateOx: no source/drain edge, "
                                   "so no L"),
}
# Cases of the rows key and of input the rule cannot judge (see the tests).
OTHER = {
    "rows": "two cells: hv_row_a (NMOS at Gat_a3 - grid, fails) and lv_row_b (NMOS with no ThickGateOx)",
    "gatpoly_no_activ": "a cell holding GatPoly, in a GDS with no Activ at all",
}


def _um(v: float) -> int:
    return int(round(v / DBU))


class Drawer:
    """Boxes in um into one cell; with `swap` each box is mirrored about the diagonal x = y."""

    def __init__(self, layout, cell, swap: bool = False):
        self.ly, self.cell, self.swap = layout, cell, swap

    def li(self, name):
        return self.ly.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        if self.swap:
            x0, y0, x1, y1 = y0, x0, y1, x1
        self.cell.shapes(self.li(name)).insert(kdb.Box(_um(x0), _um(y0), _um(x1), _um(y1)))

    def region(self, name, reg):
        if self.swap:
            reg = reg.transformed(kdb.Trans(kdb.Trans.M45))
        self.cell.shapes(self.li(name)).insert(reg)


def _box(x0, y0, x1, y1):
    return kdb.Box(_um(x0), _um(y0), _um(x1), _um(y1))


def device(d: Drawer, kind: str, x0: float, y0: float, lengths, tgo="default"):
    """One device with a finger per entry of `lengths` (um) at (x0, y0) (lower left of its Activ).

    tgo: "default" (Activ, and the tie of a PMOS, enlarged by TGO_OVER), None (no ThickGateOx), or a
    box (x0, y0, x1, y1) in um. Returns (Activ box, [gate boxes]) in um.
    """
    x1 = x0 + SD + sum(lengths) + SD_MID * (len(lengths) - 1) + SD
    act = (x0, y0, x1, y0 + W)
    d.box("Activ", *act)
    gates = []
    x = x0 + SD
    for length in lengths:
        d.box("GatPoly", x, y0 - ENDCAP, x + length, y0 + W + ENDCAP)
        gates.append((x, y0, x + length, y0 + W))
        x += length + SD_MID
    outer = act
    if kind == "nmos":
        # a contacted p+ substrate tie below the device, outside any ThickGateOx (kit LU.b, TGO.b)
        cx = x0 + SD
        tie = (cx - TIE / 2, y0 - PTIE_GAP - TIE, cx + TIE / 2, y0 - PTIE_GAP)
        _tie(d, tie)
        d.box("pSD", tie[0] - PTIE_PSD, tie[1] - PTIE_PSD, tie[2] + PTIE_PSD, tie[3] + PTIE_PSD)
    if kind == "pmos":
        d.box("pSD", x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y0 + W + PSD_OVER)
        cy = y0 + W / 2
        tie = (x1 + TIE_GAP, cy - TIE / 2, x1 + TIE_GAP + TIE, cy + TIE / 2)
        _tie(d, tie)
        outer = (x0, min(y0, tie[1]), tie[2], max(y0 + W, tie[3]))
        d.box("NWell", outer[0] - NW_OVER, outer[1] - NW_OVER, outer[2] + NW_OVER, outer[3] + NW_OVER)
    if tgo == "default":
        d.box("ThickGateOx", outer[0] - TGO_OVER, outer[1] - TGO_OVER, outer[2] + TGO_OVER, outer[3] + TGO_OVER)
    elif tgo is not None:
        d.box("ThickGateOx", *tgo)
    return act, gates


def _tie(d: Drawer, tie):
    """A tie's Activ square with a Cont and a Metal1 square over it."""
    d.box("Activ", *tie)
    tx, ty = (tie[0] + tie[2]) / 2, (tie[1] + tie[3]) / 2
    d.box("Cont", tx - CONT / 2, ty - CONT / 2, tx + CONT / 2, ty + CONT / 2)
    d.box("Metal1", tx - M1 / 2, ty - M1 / 2, tx + M1 / 2, ty + M1 / 2)


def _x1(x0, lengths):
    return x0 + SD + sum(lengths) + SD_MID * (len(lengths) - 1) + SD


def build(name: str, layout) -> None:
    """Draw case `name` into `layout` (cell named like the case)."""
    a3, a4, grid = rule("Gat_a3"), rule("Gat_a4"), rule("grid")
    tc, ta = rule("TGO_c"), rule("TGO_a")
    top = layout.create_cell(name)
    d = Drawer(layout, top)
    if name == "nmos_at_a3":
        device(d, "nmos", 0, 0, [a3])
    elif name == "nmos_below_a3":
        device(d, "nmos", 0, 0, [a3 - grid])
    elif name == "nmos_between_a4_a3":
        device(d, "nmos", 0, 0, [between(a4, a3, grid)])
    elif name == "pmos_at_a4":
        device(d, "pmos", 0, 0, [a4])
    elif name == "pmos_below_a4":
        device(d, "pmos", 0, 0, [a4 - grid])
    elif name in ("tgo_at_c", "tgo_end_below_c_y", "tgo_end_below_c_x", "tgo_end_at_a", "tgo_end_below_a_y",
                  "tgo_end_below_a_x", "tgo_edge_on_gate_end", "tgo_sd_end_below_a"):
        top_ext = {"tgo_at_c": tc, "tgo_sd_end_below_a": tc, "tgo_edge_on_gate_end": 0.0, "tgo_end_at_a": ta,
                   "tgo_end_below_c_y": tc - grid, "tgo_end_below_c_x": tc - grid}.get(name, ta - grid)
        side = ta - grid if name == "tgo_sd_end_below_a" else ta
        if name.endswith("_x"):
            d = Drawer(layout, top, swap=True)
        x1 = _x1(0, [a3])
        device(d, "nmos", 0, 0, [a3], tgo=(-ta, -tc, x1 + side, W + top_ext))
    elif name in ("tgo_sd_at_c", "tgo_sd_below_c_x", "tgo_sd_below_c_y"):
        ext = tc if name == "tgo_sd_at_c" else tc - grid
        if name == "tgo_sd_below_c_y":
            d = Drawer(layout, top, swap=True)
        gate_right = SD + a3
        device(d, "nmos", 0, 0, [a3], tgo=(-TGO_OVER, -TGO_OVER, gate_right + ext, W + TGO_OVER))
    elif name == "tgo_corner_cut_diagonal":
        x1 = _x1(0, [a3])
        gate_right = SD + a3
        tgo = kdb.Region(_box(-TGO_OVER, -TGO_OVER, x1 + TGO_OVER, W + TGO_OVER)) - kdb.Region(
            _box(gate_right + CUT_DX, W + ta, x1 + TGO_OVER, W + TGO_OVER))
        device(d, "nmos", 0, 0, [a3], tgo=None)
        d.region("ThickGateOx", tgo)
    elif name == "tgo_crosses_gate":
        x1 = _x1(0, [a3])
        device(d, "nmos", 0, 0, [a3], tgo=(-TGO_OVER, -TGO_OVER, x1 + TGO_OVER, W / 2))
    elif name == "no_tgo":
        device(d, "nmos", 0, 0, [a3], tgo=None)
    elif name in ("two_nmos_short_left", "two_nmos_short_right"):
        short_left = name.endswith("left")
        device(d, "nmos", 0, 0, [a3 - grid if short_left else a3])
        device(d, "nmos", DX, 0, [a3 if short_left else a3 - grid])
    elif name in ("two_nmos_partly_left", "two_nmos_partly_right"):
        partly_left = name.endswith("left")
        for x0, partly in ((0.0, partly_left), (DX, not partly_left)):
            x1 = _x1(x0, [a3])
            device(d, "nmos", x0, 0, [a3],
                   tgo=(x0 - TGO_OVER, -TGO_OVER, x1 + TGO_OVER, W / 2) if partly else "default")
    elif name == "multi_finger_one_short":
        device(d, "nmos", 0, 0, [a3, a3 - grid, a3])
    elif name in ("unequal_short_first", "unequal_short_last"):
        first = name.endswith("first")
        for kind, y0, lo in (("nmos", 0.0, a3), ("pmos", PMOS_Y, a4)):
            pair = (lo, lo + LONGER) if first else (lo + LONGER, lo)
            for x0, length in zip((0.0, DX), pair):
                device(d, kind, x0, y0, [length])
    elif name == "gate_covers_activ":
        d.box("Activ", 0, 0, a3, W)
        d.box("GatPoly", -ENDCAP, -ENDCAP, a3 + ENDCAP, W + ENDCAP)
        d.box("ThickGateOx", -TGO_OVER, -TGO_OVER, a3 + TGO_OVER, W + TGO_OVER)
    elif name == "rows":
        for cell, tgo, length in (("hv_row_a", "default", a3 - grid), ("lv_row_b", None, a3)):
            c = layout.create_cell(cell)
            device(Drawer(layout, c), "nmos", 0, 0, [length], tgo=tgo)
            top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(kdb.DVector(0, 0) if cell == "hv_row_a"
                                                                        else kdb.DVector(DX, 0))))
    elif name == "gatpoly_no_activ":
        d.box("GatPoly", 0, 0, a3, W)
    else:
        raise KeyError(f"no thick_oxide case '{name}'")


def between(lo: float, hi: float, grid: float) -> float:
    """A length on the kit's grid strictly between lo and hi (the grid point nearest their middle)."""
    v = round((lo + hi) / 2 / grid) * grid
    v = round(v, 6)
    if not lo < v < hi:
        raise ValueError(f"no grid point between {lo} and {hi}")
    return v


def write_case(name: str, outdir: Path) -> tuple[Path, str]:
    """Write the GDS of a case; return (path, cell name)."""
    return casegds.write_layout(outdir / f"{name}.gds", DBU, lambda ly: build(name, ly)), name


def write_all(outdir: Path) -> dict[str, tuple[Path, str]]:
    return {n: write_case(n, outdir) for n in [*CASES, *DECK_ONLY, *OTHER]}


if __name__ == "__main__":
    casegds.main(write_all, sys.argv)
