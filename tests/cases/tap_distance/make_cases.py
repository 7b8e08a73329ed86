"""Generator of the tap_distance rule's test layouts (drawn here with klayout.db; the GDS files are not committed).

  python tests/cases/tap_distance/make_cases.py OUTDIR [DISTANCE_UM]
      writes OUTDIR/<case>.gds for every case below, drawn for DISTANCE_UM (default: the project's
      rule file value tap_distance.max_distance)

Two kinds of judged Activ, each with a tie of its own well:
  n  an NMOS-like n+ Activ (Activ with a GatPoly strip, no pSD) outside NWell, and a p+ substrate tie
     (Activ under pSD, with a Cont) outside NWell; an NWell holding only an n+ well tie lies on the far
     side of the substrate tie (it keeps NWell in the GDS, which the rule needs, and judges nothing);
  p  a PMOS-like p+ Activ (Activ under pSD with a GatPoly strip) inside NWell, and an n+ well tie
     (Activ, no pSD, with a Cont) in the same NWell, drawn as the box around both enlarged by NW_MARGIN.
The tie is a TIE x TIE box at the origin; the judged Activ (ACT_W x ACT_H, smaller than the tie both
ways) is placed to its right (along x, centred on the tie in y), above it (along y, centred in x) or
up and to the right (diagonal, its corner on the diagonal from the tie's corner). Its offset t is the
distance from the tie's edge (or corner) to the Activ's far edge (or far corner).

Placements are found from the measure, at run time: the tie is grown as the rule grows it
(unleak.rules.tap_distance.reach with the kit's LU.b or LU.a step and sizing mode, read from the kit's
rule decks by unleak.rules.tap_distance.measures), and t runs on the kit's grid (kit `grid`):
  *_in     the largest t whose Activ lies wholly inside the reach (just inside)
  *_past   t + grid (just past: a sliver of the Activ is beyond the reach)
  *_clear_at / *_clear_past (n kind): the Activ's NEAR edge (or corner) at the largest offset whose
           Activ still touches the reach, and one grid farther. The kit's LU.b (which flags only an n+
           region not touching the grown ties at all) flips between these two; the deck fails both
           (most of the Activ lies beyond the reach).
Along x and y the search gives t = the distance itself; on the diagonal it gives the octagon's cut
(LU.b) or the square corner (LU.a) as KLayout sizes them. The tests check the x and y offsets.

CASES gives per case the deck's verdict and marker count with the rule file's distance set to the
distance the case was drawn for: `project` (the rule file's tap_distance.max_distance, 10 um) and
`kit_value` (the kit's LU_a = LU_b, 20 um); `kit` is the kit's own LU.a/LU.b verdict on the cases drawn
for the kit value (tests/test_03_deck_tap_distance.py runs the kit once on all of them), and
`kit_departs` marks the cases where the kit's LU.b code departs from its own text ("any portion"):
the deck fails them and the kit's LU.b passes them (UNMET.md lists them).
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
from unleak.rules import tap_distance as rulemod  # noqa: E402

DBU = 0.001
KIT = "ihp-sg13g2"

# Drawing sizes of the test layouts (um).
TIE = 2.0            # tie box side
ACT_W, ACT_H = 1.2, 0.8   # judged Activ box
POLY_W, POLY_OVER = 0.45, 0.3  # GatPoly strip across the judged Activ, and its extension past it
PSD_OVER = 0.18      # pSD drawn past its Activ
CONT = 0.16          # Cont square
NW_MARGIN = 1.0      # NWell drawn past the shapes it holds
AUX_NWELL = (0.0, -7.0, 2.0, -3.0)   # n kind: NWell holding only a well tie, below the substrate tie
AUX_TIE = (0.4, -5.6, 1.6, -4.4)
PARTLY = 2.0         # *_partly_beyond: the Activ runs PARTLY past the distance and starts PARTLY inside it

_N = ("n", "an NMOS-like n+ Activ outside NWell", "p+ substrate tie")
_P = ("p", "a PMOS-like p+ Activ inside NWell", "n+ well tie of its NWell")


def _entry(verdict: str, markers: int, kit: str, text: str, departs: bool = False) -> dict:
    return dict(project=(verdict, markers), kit_value=(verdict, markers), kit=kit, kit_departs=departs, text=text)


CASES: dict[str, dict] = {}
for _k, _what, _tie in (_N, _P):
    for _dir, _how in (("x", "to the right of"), ("y", "above"), ("diag", "diagonally up and right of")):
        CASES[f"{_k}_{_dir}_in"] = _entry("pass", 0, "pass",
                                          f"{_what} {_how} a {_tie}, its far edge at the farthest offset the "
                                          "measure reaches (just inside)")
        CASES[f"{_k}_{_dir}_past"] = _entry("fail", 1, "pass" if _k == "n" else "fail",
                                            f"as {_k}_{_dir}_in, one kit grid farther (just past)", departs=_k == "n")
for _dir in ("x", "y", "diag"):
    CASES[f"n_{_dir}_clear_at"] = _entry("fail", 1, "pass",
                                         f"the n+ Activ's near edge (corner) at the farthest offset along {_dir} "
                                         "where it still touches the grown substrate tie: nearly all of it lies "
                                         "beyond the distance", departs=True)
    CASES[f"n_{_dir}_clear_past"] = _entry("fail", 1, "fail",
                                           f"as n_{_dir}_clear_at, one kit grid farther: the Activ lies wholly beyond")
CASES.update({
    "n_wrong_tie": _entry("fail", 1, "fail",
                          "an NMOS beside an NWell holding an n+ well tie and a PMOS, no p+ substrate tie: the well "
                          "tie is of the wrong kind for the NMOS (the PMOS passes)"),
    "p_wrong_tie": _entry("fail", 1, "fail",
                          "a PMOS in an NWell holding no n+ Activ, a p+ substrate tie beside the NWell: the "
                          "substrate tie is of the wrong kind for the PMOS"),
    "n_partly_beyond": _entry("fail", 1, "pass",
                              f"an n+ Activ running along x from {PARTLY} um inside the distance to {PARTLY} um past "
                              "it (near end within, far end past)", departs=True),
    "p_partly_beyond": _entry("fail", 1, "fail",
                              f"a p+ Activ in NWell running along x from {PARTLY} um inside the distance to {PARTLY} "
                              "um past it"),
    "n_two_fail_left": _entry("fail", 1, "pass",
                              "two NMOS on either side of one substrate tie, the left one one grid past the "
                              "distance, the right one just inside (one marker: the left)", departs=True),
    "n_two_fail_right": _entry("fail", 1, "pass",
                               "as n_two_fail_left, mirrored: the right one past (one marker: the right)",
                               departs=True),
    "p_two_fail_left": _entry("fail", 1, "fail",
                              "two PMOS on either side of one well tie in one NWell, the left one one grid past, "
                              "the right one just inside (one marker: the left)"),
    "p_two_fail_right": _entry("fail", 1, "fail", "as p_two_fail_left, mirrored (one marker: the right)"),
})

# Cases the rule cannot judge (a cell holding Activ in a GDS with no pSD or no NWell): an error.
ERROR_CASES = {
    "no_psd": "an n+ Activ and an n+ well tie in NWell, no pSD anywhere in the GDS",
    "no_nwell": "an n+ Activ and an Activ under pSD, no NWell anywhere in the GDS",
}


def kind_of(name: str) -> str:
    return name.split("_", 1)[0]


def _um(v: float) -> int:
    return int(round(v / DBU))


def _box(x0, y0, x1, y1) -> "kdb.Box":
    return kdb.Box(_um(x0), _um(y0), _um(x1), _um(y1))


class Drawer:
    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell

    def box(self, name: str, b: "kdb.Box") -> None:
        self.cell.shapes(self.ly.layer(*LAYERS[name])).insert(b)

    def tie(self, b: "kdb.Box", p: bool) -> None:
        """A tie: Activ with one Cont at its centre, under pSD when `p` (a p+ substrate tie; else n+)."""
        self.box("Activ", b)
        if p:
            self.box("pSD", b.enlarged(_um(PSD_OVER), _um(PSD_OVER)))
        c = b.center()
        h = _um(CONT) // 2
        self.box("Cont", kdb.Box(c.x - h, c.y - h, c.x + h, c.y + h))

    def device(self, b: "kdb.Box", p: bool) -> None:
        """A judged Activ: the box with a GatPoly strip across it (under pSD when `p`)."""
        self.box("Activ", b)
        if p:
            self.box("pSD", b.enlarged(_um(PSD_OVER), _um(PSD_OVER)))
        cx, w = b.center().x, _um(POLY_W) // 2
        self.box("GatPoly", kdb.Box(cx - w, b.bottom - _um(POLY_OVER), cx + w, b.top + _um(POLY_OVER)))


TIE_BOX = _box(0, 0, TIE, TIE)


def _activ_at(direction: str, t: int, near: bool = False, sign: int = 1) -> "kdb.Box":
    """The judged Activ box at offset t (dbu) from the tie along `direction` (x, y, diag): its far edge
    (corner) at t from the tie's edge (corner), or its near edge (corner) with `near`. sign -1: the
    mirror image to the left of the tie (x only)."""
    w, h = _um(ACT_W), _um(ACT_H)
    tb = TIE_BOX
    cx, cy = tb.center().x, tb.center().y
    if direction == "x":
        x1 = tb.right + t + (w if near else 0)
        b = kdb.Box(x1 - w, cy - h // 2, x1, cy - h // 2 + h)
        if sign < 0:
            b = kdb.Box(tb.left - (b.right - tb.right), b.bottom, tb.left - (b.left - tb.right), b.top)
        return b
    if direction == "y":
        y1 = tb.top + t + (h if near else 0)
        return kdb.Box(cx - w // 2, y1 - h, cx - w // 2 + w, y1)
    x1 = tb.right + t + (w if near else 0)
    y1 = tb.top + t + (h if near else 0)
    return kdb.Box(x1 - w, y1 - h, x1, y1)


def _reach(kind: str, distance_um: float) -> "kdb.Region":
    """The tie box grown as the rule grows it (the p kind inside an NWell box holding every placement)."""
    m = rulemod.measures(KIT)["substrate" if kind == "n" else "well"]
    clip = None
    if kind == "p":
        big = _um(3 * distance_um + 10)
        clip = kdb.Region(TIE_BOX.enlarged(big, big))
    grown, _ = rulemod.reach(kdb.Region(TIE_BOX), _um(distance_um), _um(m.step_um), m.mode, clip)
    return grown


def _search(ok, lo: int, hi: int, step: int) -> int:
    """The largest t = lo + k*step (t <= hi) with ok(t), for ok true at lo and false at hi (monotone)."""
    if not ok(lo) or ok(hi):
        raise RuntimeError(f"placement search: the measure is not bracketed by {lo} and {hi} dbu")
    a, b = 0, (hi - lo) // step
    while b - a > 1:
        mid = (a + b) // 2
        if ok(lo + mid * step):
            a = mid
        else:
            b = mid
    return lo + a * step


def offsets(kind: str, direction: str, distance_um: float) -> dict[str, int]:
    """{'in': t, 'clear': u} in dbu: the farthest offset (on the kit grid) whose Activ lies wholly inside
    the reach, and the farthest whose Activ (placed by its near edge) still touches it."""
    grid = _um(rule("grid", KIT))
    grown = _reach(kind, distance_um)
    hi = _um(3 * distance_um)
    hi -= hi % grid

    def inside(t):
        return (kdb.Region(_activ_at(direction, t)) - grown).is_empty()

    def touches(u):
        return not kdb.Region(_activ_at(direction, u, near=True)).interacting(grown).is_empty()

    return {"in": _search(inside, 0, hi, grid), "clear": _search(touches, 0, hi, grid)}


def build(name: str, layout, distance_um: float) -> None:
    """Draw case `name`, for the distance `distance_um`, into `layout` (cell named like the case)."""
    grid = _um(rule("grid", KIT))
    top = layout.create_cell(name)
    d = Drawer(layout, top)
    kind = kind_of(name)
    p = kind == "p"
    dist = _um(distance_um)
    acts: list = []
    if name == "no_psd":
        d.device(_activ_at("x", dist // 2), False)
        d.box("NWell", kdb.Box(_um(-4), _um(-1), _um(-1), _um(3)))
        d.tie(_box(-3, 0.5, -2, 1.5), False)
        return
    if name == "no_nwell":
        d.tie(TIE_BOX, True)
        d.device(_activ_at("x", dist // 2), False)
        return
    parts = name.split("_")
    if parts[1] in ("x", "y", "diag"):
        direction = parts[1]
        off = offsets(kind, direction, distance_um)
        if parts[2] == "in":
            acts = [_activ_at(direction, off["in"])]
        elif parts[2] == "past":
            acts = [_activ_at(direction, off["in"] + grid)]
        elif parts[2] == "clear":
            acts = [_activ_at(direction, off["clear"] + (grid if parts[3] == "past" else 0), near=True)]
        d.tie(TIE_BOX, not p)
    elif parts[1] == "partly":
        acts = [kdb.Box(TIE_BOX.right + dist - _um(PARTLY), TIE_BOX.center().y - _um(ACT_H) // 2,
                        TIE_BOX.right + dist + _um(PARTLY), TIE_BOX.center().y - _um(ACT_H) // 2 + _um(ACT_H))]
        d.tie(TIE_BOX, not p)
    elif parts[1] == "two":
        t_in = offsets(kind, "x", distance_um)["in"]
        left_past = parts[3] == "left"
        acts = [_activ_at("x", t_in + (grid if left_past else 0), sign=-1),
                _activ_at("x", t_in + (0 if left_past else grid))]
        d.tie(TIE_BOX, not p)
    elif parts[1] == "wrong":
        t_in = offsets(kind, "x", distance_um)["in"]
        acts = [_activ_at("x", t_in)]
        d.tie(TIE_BOX, p)    # the tie of the other well: n+ for an NMOS, p+ for a PMOS
        if not p:
            # the n+ tie lies in an NWell, which also holds a PMOS (so that the GDS holds pSD); the NMOS
            # lies outside that NWell
            pmos = kdb.Box(TIE_BOX.left, TIE_BOX.top + _um(1.0), TIE_BOX.left + _um(ACT_W),
                           TIE_BOX.top + _um(1.0 + ACT_H))
            d.device(pmos, True)
            well = (TIE_BOX + pmos).enlarged(_um(NW_MARGIN), _um(NW_MARGIN))
            d.box("NWell", well)
            for a in acts:
                d.device(a, False)
            return
        # p: the PMOS's NWell holds it alone; the p+ substrate tie lies outside it
        for a in acts:
            d.device(a, True)
        d.box("NWell", acts[0].enlarged(_um(NW_MARGIN), _um(NW_MARGIN)))
        return
    else:
        raise KeyError(name)
    for a in acts:
        d.device(a, p)
    if p:
        well = TIE_BOX.dup()
        for a in acts:
            well += a
        d.box("NWell", well.enlarged(_um(NW_MARGIN), _um(NW_MARGIN)))
    else:
        d.box("NWell", _box(*AUX_NWELL))
        d.tie(_box(*AUX_TIE), False)


def write_case(name: str, outdir: Path, distance_um: float) -> tuple[Path, str]:
    """Write the GDS of a case drawn for `distance_um`; return (path, cell name)."""
    return casegds.write_layout(outdir / f"{name}.gds", DBU, lambda ly: build(name, ly, distance_um)), name


def write_all(outdir: Path, distance_um: float) -> dict[str, tuple[Path, str]]:
    return {n: write_case(n, outdir, distance_um) for n in [*CASES, *ERROR_CASES]}


def project_distance() -> float:
    from unleak import config
    return float(config.load(config.DEFAULT_RULES).get(rulemod.DISTANCE_KEY))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: make_cases.py OUTDIR [DISTANCE_UM]")
    dist = float(sys.argv[2]) if len(sys.argv) == 3 else project_distance()
    for n, (p, c) in write_all(Path(sys.argv[1]), dist).items():
        print(f"{n}: {p} cell {c}")
