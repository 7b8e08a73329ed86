"""Generator of the narrow rule's test layouts (drawn here with klayout.db; the GDS files are not committed).

  python tests/cases/narrow/make_cases.py OUTDIR      writes OUTDIR/<case>.gds for every case below

Each case is a small layout of the project's own: thick-oxide transistors (Activ, a GatPoly gate of
L = kit Gat_a3 for NMOS and Gat_a4 for PMOS, ThickGateOx over the Activ by max(kit TGO_a, TGO_c); a
PMOS has pSD over its Activ and an NWell around it). CASES gives, per case, the verdict and the number
of markers that the unleak specification's rule 3 (section "Rules of the deck") asks for with the
project's rule file (config/unleak.yaml), and what the case shows.

The widths are computed here from the project's rule file (narrow.min_width, the floor) and the kit's
manufacturing grid, read at run time: W at the floor (passes) and one grid below it (fails), for
NMOS and PMOS. Other dimensions are plain drawing sizes of these test layouts, not limits.
"""
from __future__ import annotations

import sys
from pathlib import Path

_REPO = Path(__file__).resolve().parents[3]
if str(_REPO) not in sys.path:
    sys.path.insert(0, str(_REPO))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # tests/cases: casegds

import casegds  # noqa: E402

from unleak import config  # noqa: E402
from unleak.db import kdb  # noqa: E402
from unleak.kit import LAYERS, rule  # noqa: E402

DBU = 0.001

# Drawing sizes of the test layouts (um).
SD = 0.5            # source/drain length beside each gate
NOTCH_IN = 0.1      # fingers_one_narrow: the notch in the Activ reaches this far into the source/drain
PSD_OVER = 0.2      # pSD drawn past a PMOS Activ
NWELL_OVER = 1.0    # NWell drawn past a PMOS Activ
GAP = 3.0           # space between two devices of a case
PMOS_Y = 4.0        # y of the PMOS row in the two-device cases
WIDE_A, WIDE_B = 1.5, 1.0   # pair_*: the two PMOS widths (both above the floor)
NO_SD = 0.5         # no_source_drain: Activ square covered whole by GatPoly
POLY_OVER = 0.2     # no_source_drain: GatPoly past the Activ on every side


def floor_um() -> float:
    return float(config.load(config.DEFAULT_RULES).get("narrow.min_width"))


def _dbu(v_um: float) -> int:
    return int(round(v_um / DBU))


def floor_dbu() -> int:
    return _dbu(floor_um())


def grid_dbu() -> int:
    return _dbu(rule("grid"))


# name -> {"verdict", "markers", "text"}; "narrowest": {kind: W um or "none"} where the test reads it back
CASES: dict[str, dict] = {
    "nmos_at_floor": dict(verdict="pass", markers=0, text="one NMOS, W at the floor (just inside)"),
    "nmos_floor_minus_grid": dict(verdict="fail", markers=1, text="one NMOS, W one kit grid below the floor (just past)"),
    "pmos_at_floor": dict(verdict="pass", markers=0, text="one PMOS, W at the floor (just inside)"),
    "pmos_floor_minus_grid": dict(verdict="fail", markers=1, text="one PMOS, W one kit grid below the floor (just past)"),
    "fingers_at_floor": dict(verdict="pass", markers=0,
                             text="an NMOS of three fingers on one Activ, every finger at the floor"),
    "fingers_one_narrow": dict(verdict="fail", markers=1,
                               text="as fingers_at_floor, the Activ notched under the middle finger so that its W "
                                    "is one grid below the floor (one marker, on the middle finger)"),
    "pair_narrow_left": dict(verdict="fail", markers=1,
                             text="two NMOS, the left one a grid below the floor, the right one at it; two PMOS "
                                  "above them, WIDE_A um left and WIDE_B um right"),
    "pair_narrow_right": dict(verdict="fail", markers=1,
                              text="as pair_narrow_left mirrored: the right NMOS a grid below the floor; PMOS "
                                   "WIDE_B um left and WIDE_A um right"),
    "no_source_drain": dict(verdict="fail", markers=1,
                            text="GatPoly covering an n+ Activ square whole: no source/drain edge, W 0"),
}


class Drawer:
    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell

    def box(self, name, x0, y0, x1, y1):
        """A box in database units."""
        self.cell.shapes(self.ly.layer(*LAYERS[name])).insert(kdb.Box(x0, y0, x1, y1))

    def region(self, name, reg):
        self.cell.shapes(self.ly.layer(*LAYERS[name])).insert(reg)


def _tgo() -> int:
    return max(_dbu(rule("TGO_a")), _dbu(rule("TGO_c")))


def draw_device(d: Drawer, kind: str, x0: int, y0: int, w: int, fingers: int = 1, narrow_finger=None) -> list:
    """A thick-oxide transistor at (x0, y0) (database units): `fingers` gates of width w on one Activ;
    finger `narrow_finger` (0-based) gets an Activ notch from the top that makes its W one grid less.
    Returns the gate boxes (GatPoly over Activ), left to right."""
    length = _dbu(rule("Gat_a3" if kind == "nmos" else "Gat_a4"))
    sd, cap = _dbu(SD), _dbu(rule("Gat_c"))
    x1 = x0 + sd + fingers * (length + sd)
    act = kdb.Region(kdb.Box(x0, y0, x1, y0 + w))
    gates = []
    for i in range(fingers):
        gx = x0 + sd + i * (length + sd)
        d.box("GatPoly", gx, y0 - cap, gx + length, y0 + w + cap)
        top = y0 + w
        if i == narrow_finger:
            top -= grid_dbu()
            act -= kdb.Region(kdb.Box(gx - _dbu(NOTCH_IN), top, gx + length + _dbu(NOTCH_IN), y0 + w))
        gates.append(kdb.Box(gx, y0, gx + length, top))
    d.region("Activ", act)
    t = _tgo()
    d.box("ThickGateOx", x0 - t, y0 - t, x1 + t, y0 + w + t)
    if kind == "pmos":
        p = _dbu(PSD_OVER)
        d.box("pSD", x0 - p, y0 - p, x1 + p, y0 + w + p)
        n = _dbu(NWELL_OVER)
        d.box("NWell", x0 - n, y0 - n, x1 + n, y0 + w + n)
    return gates


def device_width(kind: str, fingers: int = 1) -> int:
    length = _dbu(rule("Gat_a3" if kind == "nmos" else "Gat_a4"))
    return _dbu(SD) + fingers * (length + _dbu(SD))


def build(name: str, layout) -> None:
    """Draw case `name` into `layout` (cell named like the case)."""
    top = layout.create_cell(name)
    d = Drawer(layout, top)
    f, g = floor_dbu(), grid_dbu()
    if name in ("nmos_at_floor", "nmos_floor_minus_grid", "pmos_at_floor", "pmos_floor_minus_grid"):
        draw_device(d, name[:4], 0, 0, f if name.endswith("at_floor") else f - g)
    elif name in ("fingers_at_floor", "fingers_one_narrow"):
        draw_device(d, "nmos", 0, 0, f, fingers=3, narrow_finger=1 if name == "fingers_one_narrow" else None)
    elif name in ("pair_narrow_left", "pair_narrow_right"):
        left_n, right_n = (f - g, f) if name == "pair_narrow_left" else (f, f - g)
        left_p, right_p = (_dbu(WIDE_A), _dbu(WIDE_B)) if name == "pair_narrow_left" else (_dbu(WIDE_B), _dbu(WIDE_A))
        x2 = device_width("nmos") + _dbu(GAP)
        draw_device(d, "nmos", 0, 0, left_n)
        draw_device(d, "nmos", x2, 0, right_n)
        draw_device(d, "pmos", 0, _dbu(PMOS_Y), left_p)
        draw_device(d, "pmos", x2, _dbu(PMOS_Y), right_p)
    elif name == "no_source_drain":
        s, o = _dbu(NO_SD), _dbu(POLY_OVER)
        d.box("Activ", 0, 0, s, s)
        d.box("GatPoly", -o, -o, s + o, s + o)
        t = _tgo()
        d.box("ThickGateOx", -o - t, -o - t, s + o + t, s + o + t)
    else:
        raise KeyError(f"no narrow case '{name}'")


def write_case(name: str, outdir: Path) -> tuple[Path, str]:
    """Write the GDS of a case; return (path, cell name)."""
    return casegds.write_layout(outdir / f"{name}.gds", DBU, lambda ly: build(name, ly)), name


def write_all(outdir: Path) -> dict[str, tuple[Path, str]]:
    return {n: write_case(n, outdir) for n in CASES}


if __name__ == "__main__":
    casegds.main(write_all, sys.argv)
