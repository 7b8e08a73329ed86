"""Generator of the nwell_distance rule's test layouts (drawn here with klayout.db; the GDS files are not committed).

  python tests/cases/nwell_distance/make_cases.py OUTDIR      writes OUTDIR/<case>.gds for every case below

Each case is a small layout of the project's own: thick-oxide NMOS devices (n+ Activ, a GatPoly gate of
L = kit Gat_a3 with end caps of kit Gat_c, ThickGateOx over the Activ by max(kit TGO_a, TGO_c) on every
side; no nSD, no DigiBnd) and NWell rectangles. The kit's NW.d1 (n+ Activ inside ThickGateOx, outside
DigiBnd) therefore judges the same n+ shapes as the deck's rule. CASES gives, per case, the verdict and
the number of markers that the unleak specification's rule 2 (section "Rules of the deck") asks for at
nwell_distance.multiple 1 and 2, and what the case shows.

The distances are computed here from the kit's NW_d1 and manufacturing grid, read at run time: the
NWell at exactly multiple x NW_d1 from the n+ Activ (passes) and one grid closer (fails), with the
NWell to the right (along x), above (along y) and at a corner (diagonal: equal dx and dy on the grid;
the smallest such step whose Euclidean distance sqrt(dx^2 + dy^2) reaches the limit passes, the next
grid value down fails). Other dimensions are plain drawing sizes of these test layouts, not limits.
"""
from __future__ import annotations

import math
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
W = 1.0          # NMOS Activ height (gate width)
SD = 0.5         # source/drain length on each side of the gate
WELL = 3.0       # NWell rectangle side
OVERHANG = 1.0   # NWell drawn past the NMOS along the side it faces
INSIDE = 0.2     # partly_inside: NWell edge this far into the NMOS drain
TIE = 0.6        # well tie Activ square
FAR = 3.0        # well_tie_far_nmos: NMOS this far from the NWell
NEAR_A, NEAR_B = 1.5, 2.5   # nearest_*: the two NMOS distances to their NWell (both above 2 x NW_d1)

DIRS = ("right", "above", "corner")


def _dbu(v_um: float) -> int:
    return int(round(v_um / DBU))


def limit_dbu(multiple: int) -> int:
    return multiple * _dbu(rule("NW_d1"))


def grid_dbu() -> int:
    return _dbu(rule("grid"))


def corner_step(limit: int) -> int:
    """The smallest k on the grid (database units) with sqrt(2) k >= limit: NWell at (dx, dy) = (k, k)
    from the n+ corner passes, k - grid fails."""
    g = grid_dbu()
    k = int(math.ceil(limit / math.sqrt(2) / g)) * g
    while 2 * (k - g) ** 2 >= limit ** 2:
        k -= g
    while 2 * k ** 2 < limit ** 2:
        k += g
    return k


def _distance_cases() -> dict:
    # (multiple the distance is drawn at, one grid closer?) -> verdicts at multiple 1 and 2
    expect = {(1, False): (("pass", 0), ("fail", 1)), (1, True): (("fail", 1), ("fail", 1)),
              (2, False): (("pass", 0), ("pass", 0)), (2, True): (("pass", 0), ("fail", 1))}
    out = {}
    for m in (1, 2):
        for d in DIRS:
            how = (" (diagonal: the smallest equal dx = dy on the grid with sqrt(dx^2 + dy^2) >= the limit)"
                   if d == "corner" else "")
            m1, m2 = expect[(m, False)]
            out[f"{d}_at_{m}x"] = dict(m1=m1, m2=m2, text=f"NWell {d} of the NMOS at exactly {m} x NW_d1{how} "
                                                         f"(just inside at multiple {m})")
            m1, m2 = expect[(m, True)]
            out[f"{d}_{m}x_one_grid_closer"] = dict(
                m1=m1, m2=m2, text=f"as {d}_at_{m}x, one kit grid closer" + (" (dx = dy one grid smaller)" if d == "corner"
                                                                            else "") + f" (just past at multiple {m})")
    return out


# name -> {"m1": (verdict, markers), "m2": (verdict, markers), "text": what it shows}
CASES: dict[str, dict] = {
    **_distance_cases(),
    "touching": dict(m1=("fail", 1), m2=("fail", 1),
                     text="NWell's left edge on the NMOS Activ's right edge: distance 0"),
    "corner_touching": dict(m1=("fail", 1), m2=("fail", 1),
                            text="NWell's lower left corner on the NMOS Activ's upper right corner: distance 0"),
    "partly_inside": dict(m1=("fail", 1), m2=("fail", 1),
                          text="NWell covering INSIDE um of the NMOS drain: distance 0, the n+ lies partly inside"),
    "well_tie_far_nmos": dict(m1=("pass", 0), m2=("pass", 0),
                              text="an n+ well tie inside NWell (not judged) and an NMOS FAR um from that NWell"),
    "pair_1x_fail_left": dict(m1=("fail", 1), m2=("fail", 2),
                              text="two NMOS on both sides of one NWell: the left one at NW_d1 - grid, the right "
                                   "one at NW_d1"),
    "pair_1x_fail_right": dict(m1=("fail", 1), m2=("fail", 2),
                               text="as pair_1x_fail_left, the right one at NW_d1 - grid"),
    "pair_2x_fail_left": dict(m1=("pass", 0), m2=("fail", 1),
                              text="two NMOS on both sides of one NWell: the left one at 2 x NW_d1 - grid, the "
                                   "right one at 2 x NW_d1"),
    "pair_2x_fail_right": dict(m1=("pass", 0), m2=("fail", 1),
                               text="as pair_2x_fail_left, the right one at 2 x NW_d1 - grid"),
    "nearest_left": dict(m1=("pass", 0), m2=("pass", 0),
                         text="two NMOS on both sides of one NWell, the left one nearer (NEAR_A um, the right "
                              "NEAR_B um): nearest NEAR_A"),
    "nearest_right": dict(m1=("pass", 0), m2=("pass", 0),
                          text="as nearest_left, the right one nearer: nearest NEAR_A"),
    "nwell_elsewhere": dict(m1=("pass", 0), m2=("pass", 0),
                            text="an NMOS cell with no NWell in it; the GDS's NWell lies in another top cell "
                                 "(nwell_elsewhere_well): nearest none"),
}

# The nearest distance each case reports (um, as the summary prints it), for the cases that test it.
NEAREST = {"nearest_left": NEAR_A, "nearest_right": NEAR_A, "nwell_elsewhere": "none",
           "well_tie_far_nmos": FAR, "touching": 0.0, "partly_inside": 0.0, "corner_touching": 0.0}

# Which n+ region of a two-NMOS case fails (left or right), for the marker-placement tests.
FAILING_SIDE = {"pair_1x_fail_left": "left", "pair_1x_fail_right": "right",
                "pair_2x_fail_left": "left", "pair_2x_fail_right": "right"}


class Drawer:
    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell

    def box(self, name, x0, y0, x1, y1):
        """A box in database units."""
        self.cell.shapes(self.ly.layer(*LAYERS[name])).insert(kdb.Box(x0, y0, x1, y1))


def nmos_box(x0: int, y0: int) -> tuple[int, int, int, int]:
    """The n+ Activ box of an NMOS whose lower left corner is (x0, y0) (database units)."""
    return (x0, y0, x0 + 2 * _dbu(SD) + _dbu(rule("Gat_a3")), y0 + _dbu(W))


def draw_nmos(d: Drawer, x0: int, y0: int) -> tuple[int, int, int, int]:
    """A thick-oxide NMOS: n+ Activ, a GatPoly gate of L = Gat_a3 with Gat_c end caps, ThickGateOx over
    the Activ by max(TGO_a, TGO_c). Returns the Activ box."""
    a = nmos_box(x0, y0)
    d.box("Activ", *a)
    gx = x0 + _dbu(SD)
    cap = _dbu(rule("Gat_c"))
    d.box("GatPoly", gx, a[1] - cap, gx + _dbu(rule("Gat_a3")), a[3] + cap)
    tgo = max(_dbu(rule("TGO_a")), _dbu(rule("TGO_c")))
    d.box("ThickGateOx", a[0] - tgo, a[1] - tgo, a[2] + tgo, a[3] + tgo)
    return a


def build(name: str, layout) -> None:
    """Draw case `name` into `layout` (cell named like the case)."""
    top = layout.create_cell(name)
    d = Drawer(layout, top)
    g, well, over = grid_dbu(), _dbu(WELL), _dbu(OVERHANG)
    for m in (1, 2):
        for dr in DIRS:
            for closer, case in ((0, f"{dr}_at_{m}x"), (g, f"{dr}_{m}x_one_grid_closer")):
                if name != case:
                    continue
                x0, y0, x1, y1 = draw_nmos(d, 0, 0)
                if dr == "right":
                    s = limit_dbu(m) - closer
                    d.box("NWell", x1 + s, y0 - over, x1 + s + well, y1 + over)
                elif dr == "above":
                    s = limit_dbu(m) - closer
                    d.box("NWell", x0 - over, y1 + s, x1 + over, y1 + s + well)
                else:
                    k = corner_step(limit_dbu(m)) - closer
                    d.box("NWell", x1 + k, y1 + k, x1 + k + well, y1 + k + well)
                return
    if name in ("touching", "corner_touching", "partly_inside"):
        x0, y0, x1, y1 = draw_nmos(d, 0, 0)
        if name == "touching":
            d.box("NWell", x1, y0 - over, x1 + well, y1 + over)
        elif name == "corner_touching":
            d.box("NWell", x1, y1, x1 + well, y1 + well)
        else:
            left = x1 - _dbu(INSIDE)
            d.box("NWell", left, y0 - over, left + well, y1 + over)
    elif name == "well_tie_far_nmos":
        x0, y0, x1, y1 = draw_nmos(d, 0, 0)
        wx = x1 + _dbu(FAR)
        d.box("NWell", wx, y0 - over, wx + well, y1 + over)
        # the tie: n+ Activ in the middle of the NWell, under ThickGateOx as the NMOS is
        cx, cy, h = wx + well // 2, (y0 + y1) // 2, _dbu(TIE) // 2
        d.box("Activ", cx - h, cy - h, cx + h, cy + h)
        tgo = max(_dbu(rule("TGO_a")), _dbu(rule("TGO_c")))
        d.box("ThickGateOx", cx - h - tgo, cy - h - tgo, cx + h + tgo, cy + h + tgo)
    elif name in FAILING_SIDE or name in ("nearest_left", "nearest_right"):
        if name in FAILING_SIDE:
            m = 1 if name.startswith("pair_1x") else 2
            bad, good = limit_dbu(m) - g, limit_dbu(m)
            left, right = (bad, good) if FAILING_SIDE[name] == "left" else (good, bad)
        else:
            a, b = _dbu(NEAR_A), _dbu(NEAR_B)
            left, right = (a, b) if name == "nearest_left" else (b, a)
        x0, y0, x1, y1 = draw_nmos(d, 0, 0)
        wx0 = x1 + left
        d.box("NWell", wx0, y0 - over, wx0 + well, y1 + over)
        draw_nmos(d, wx0 + well + right, 0)
    elif name == "nwell_elsewhere":
        draw_nmos(d, 0, 0)
        other = layout.create_cell(f"{name}_well")
        Drawer(layout, other).box("NWell", 0, 0, well, well)
    else:
        raise KeyError(f"no nwell_distance case '{name}'")


def write_case(name: str, outdir: Path) -> tuple[Path, str]:
    """Write the GDS of a case; return (path, cell name)."""
    return casegds.write_layout(outdir / f"{name}.gds", DBU, lambda ly: build(name, ly)), name


def write_all(outdir: Path) -> dict[str, tuple[Path, str]]:
    return {n: write_case(n, outdir) for n in CASES}


if __name__ == "__main__":
    casegds.main(write_all, sys.argv)
