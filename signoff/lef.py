"""LEF view of the unleak row cells, written from the drawn GDS, and its checks.

    python -m signoff.lef --gds DIR/unleak_hv.gds --out DIR/unleak_hv.lef [--cells-dir cells]
                          [--update-cells] [--check]

writes the library LEF (SITE of the template + one MACRO per top cell of the GDS) to --out and
one LEF per cell (header + MACRO) beside it as DIR/<cell>.lef. ``--update-cells`` also writes those
into cells/<cell>/<cell>.lef (the committed copies); ``--check`` compares the regenerated per-cell
LEF with the committed one and runs the LEF-vs-GDS and LEF-vs-template checks; any difference or
finding is exit 1.

What a MACRO holds: CLASS CORE (CLASS CORE SPACER for a cell that draws no Activ and no GatPoly, a
fill cell; its CDL must then hold no device, and a cell that draws them must have devices in its
CDL), SIZE from the cell's prBoundary (189/4, else 189/0), SYMMETRY X Y,
the template's SITE; one PIN per Metal1 label (8/25) with DIRECTION from the cell CDL's *.PININFO
(I INPUT, O OUTPUT, B INOUT) and USE POWER/GROUND for the template's supply/ground nets (the rule
file's nets.supply / nets.ground), SIGNAL otherwise; PORT rectangles = the Metal1 pin shapes (8/2)
that hold the label, merged and cut into rectangles; OBS = the rest of the drawn Metal1.
Antenna figures are measured on the drawn shapes through Metal1-Cont connectivity:
ANTENNAGATEAREA (inputs) = area of GatPoly & Activ on GatPoly connected to the pin;
ANTENNADIFFAREA (outputs) = area of Activ not under GatPoly connected to the pin through Cont.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from template.template import load as load_template
from unleak.cdl import cell_cdl
from unleak.config import DEFAULT_RULES, load as load_rules
from unleak.layers import layer

ROOT = Path(__file__).resolve().parent.parent
RULE_FILE = DEFAULT_RULES
DBU = 0.001


class LefError(RuntimeError):
    pass


def fmt(v_nm: int | float) -> str:
    s = f"{v_nm * DBU:.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def fmt_area(um2: float) -> str:
    s = f"{um2:.6f}".rstrip("0").rstrip(".")
    return s or "0"


# ---------------------------------------------------------------------------------------------
# measuring the GDS
# ---------------------------------------------------------------------------------------------
@dataclass
class PinData:
    name: str
    rects: list[tuple[int, int, int, int]]
    direction: str = "INOUT"
    use: str = "SIGNAL"
    gate_area: float = 0.0
    diff_area: float = 0.0


@dataclass
class MacroData:
    name: str
    width: int
    height: int
    cls: str = "CORE"
    pins: list[PinData] = field(default_factory=list)
    obs: list[tuple[int, int, int, int]] = field(default_factory=list)


def _rects(region) -> list[tuple[int, int, int, int]]:
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            if t.area() != b.area():
                raise LefError(f"non-rectangular Metal1 piece {t}")
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def measure(gds: Path, cells_dir: Path = ROOT / "cells") -> list[MacroData]:
    # the rule file through the deck's loader: a rule file the deck refuses stops the writer with its line
    rules = load_rules(RULE_FILE)
    supply, ground = set(rules.get("nets.supply")), set(rules.get("nets.ground"))
    if not Path(gds).is_file():
        raise LefError(f"GDS missing: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - DBU) > 1e-12:
        raise LefError(f"database unit {ly.dbu} um, expected {DBU}")
    macros = []
    for top in sorted(ly.top_cells(), key=lambda c: c.name):
        macros.append(_measure_cell(ly, top, layer, cell_cdl(top.name, cells_dir)[1], supply, ground))
    if not macros:
        raise LefError(f"no cell in {gds}")
    return macros


def _measure_cell(ly, cell, layer, sub, supply, ground) -> MacroData:
    def region(name):
        li = ly.find_layer(*layer(name))
        r = kdb.Region()
        if li is not None:
            r = kdb.Region(cell.begin_shapes_rec(li))
        return r

    bnd = region("prBoundary.boundary")
    if bnd.is_empty():
        bnd = region("prBoundary")
    if bnd.count() != 1:
        raise LefError(f"{cell.name}: expected one prBoundary shape, found {bnd.count()}")
    bb = bnd.bbox()
    if bb.left != 0 or bb.bottom != 0:
        raise LefError(f"{cell.name}: prBoundary does not start at the origin: {bb}")
    m1 = region("Metal1")
    pin_r = region("Metal1.pin")
    li_txt = ly.find_layer(*layer("Metal1.text"))
    labels = []
    if li_txt is not None:
        for s in cell.shapes(li_txt).each():
            if s.is_text():
                labels.append((s.text.string, s.text.trans.disp))
    if not labels:
        raise LefError(f"{cell.name}: no Metal1 labels (8/25)")
    # connectivity for antenna areas
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lm1 = l2n.make_layer(ly.find_layer(*layer("Metal1")), "m1")
    lcont = l2n.make_layer(ly.find_layer(*layer("Cont")), "cont")
    lpoly = l2n.make_layer(ly.find_layer(*layer("GatPoly")), "poly")
    lact = l2n.make_layer(ly.find_layer(*layer("Activ")), "activ")
    lsd = lact - lpoly
    l2n.register(lsd, "sd")
    ltxt = l2n.make_text_layer(li_txt, "m1txt")
    for a in (lm1, lcont, lpoly, lsd):
        l2n.connect(a)
    l2n.connect(lm1, lcont)
    l2n.connect(lcont, lpoly)
    l2n.connect(lcont, lsd)
    l2n.connect(lm1, ltxt)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell.name)
    act_all = region("Activ")

    macro = MacroData(cell.name, bb.width(), bb.height())
    drawn = not (act_all.is_empty() and region("GatPoly").is_empty())
    if not drawn and sub.lines:
        raise LefError(f"{cell.name}: draws no Activ or GatPoly, but its CDL holds devices")
    if drawn and not sub.lines:
        raise LefError(f"{cell.name}: draws Activ or GatPoly, but its CDL holds no device")
    macro.cls = "CORE" if drawn else "CORE SPACER"
    covered = kdb.Region()
    for name, disp in sorted(labels):
        pt = kdb.Point(disp.x, disp.y)
        mine = kdb.Region([p for p in pin_r.merged().each() if p.inside(pt) or p.sized(1).inside(pt)])
        if mine.is_empty():
            raise LefError(f"{cell.name}: label {name} lies on no Metal1 pin shape (8/2)")
        covered += mine
        pd = PinData(name, _rects(mine))
        if name not in sub.pin_dirs:
            raise LefError(f"{cell.name}: label {name} is not a port in the CDL's *.PININFO")
        pd.direction = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}[sub.pin_dirs[name]]
        pd.use = "POWER" if name in supply else "GROUND" if name in ground else "SIGNAL"
        net = circ.net_by_name(name) if circ else None
        if net is None:
            raise LefError(f"{cell.name}: no net named {name} in the Metal1 connectivity")
        poly_net = l2n.shapes_of_net(net, lpoly, True)
        sd_net = l2n.shapes_of_net(net, lsd, True)
        pd.gate_area = (poly_net & act_all).area() * DBU * DBU
        pd.diff_area = sd_net.area() * DBU * DBU
        macro.pins.append(pd)
    names = [p.name for p in macro.pins]
    if len(set(names)) != len(names):
        raise LefError(f"{cell.name}: a pin label appears twice: {names}")
    missing = [p for p in sub.ports if p not in names and p not in ("VNW", "VSUB")]
    if missing:
        raise LefError(f"{cell.name}: CDL ports without a Metal1 label: {missing}")
    macro.obs = _rects(m1 - covered)
    return macro


# ---------------------------------------------------------------------------------------------
# writing
# ---------------------------------------------------------------------------------------------
HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def site_text(tpl) -> str:
    return (f"SITE {tpl.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {fmt(round(tpl.site_width / DBU))} BY {fmt(round(tpl.height / DBU))} ;\n"
            f"END {tpl.site_name}\n")


def macro_text(m: MacroData, site: str) -> str:
    o = [f"MACRO {m.name}", f"  CLASS {m.cls} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {m.name} 0 0 ;",
         f"  SIZE {fmt(m.width)} BY {fmt(m.height)} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for p in m.pins:
        o += [f"  PIN {p.name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if p.use in ("POWER", "GROUND"):
            o.append("    SHAPE ABUTMENT ;")
        if p.direction == "INPUT":
            o.append(f"    ANTENNAGATEAREA {fmt_area(p.gate_area)} LAYER Metal1 ;")
        if p.direction == "OUTPUT":
            o.append(f"    ANTENNADIFFAREA {fmt_area(p.diff_area)} LAYER Metal1 ;")
        o += ["    PORT", "      LAYER Metal1 ;"]
        o += [f"        RECT {fmt(a)} {fmt(b)} {fmt(c)} {fmt(d)} ;" for a, b, c, d in p.rects]
        o += ["    END", f"  END {p.name}"]
    if m.obs:
        o += ["  OBS", "    LAYER Metal1 ;"]
        o += [f"      RECT {fmt(a)} {fmt(b)} {fmt(c)} {fmt(d)} ;" for a, b, c, d in m.obs]
        o.append("  END")
    o.append(f"END {m.name}")
    return "\n".join(o) + "\n"


def write(gds: Path, out: Path, cells_dir: Path = ROOT / "cells", update_cells: bool = False) -> dict[str, Path]:
    tpl = load_template()
    macros = measure(gds, cells_dir)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = HEADER + "\n" + site_text(tpl) + "\n" + "\n".join(macro_text(m, tpl.site_name) for m in macros) + "\nEND LIBRARY\n"
    out.write_text(lib)
    written = {"library": out}
    for m in macros:
        text = cell_lef_text(m, tpl.site_name)
        p = out.parent / f"{m.name}.lef"
        p.write_text(text)
        written[m.name] = p
        if update_cells:
            (Path(cells_dir) / m.name / f"{m.name}.lef").write_text(text)
    return written


def cell_lef_text(m: MacroData, site: str) -> str:
    return (f"# {m.name}: written by signoff/lef.py from the drawn GDS; do not edit by hand.\n"
            + HEADER + "\n" + macro_text(m, site) + "\nEND LIBRARY\n")


# ---------------------------------------------------------------------------------------------
# reading and checking
# ---------------------------------------------------------------------------------------------
@dataclass
class LefMacro:
    name: str
    size: tuple[float, float] | None = None
    site: str | None = None
    cls: str | None = None
    pins: dict[str, list[tuple[str, tuple[float, float, float, float]]]] = field(default_factory=dict)


@dataclass
class LefLib:
    sites: dict[str, tuple[float, float]] = field(default_factory=dict)
    macros: dict[str, LefMacro] = field(default_factory=dict)


def parse_lef(text: str, origin: str = "LEF") -> LefLib:
    lib = LefLib()
    toks = re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()
    i, n = 0, len(toks)

    def need(k):
        if k >= n:
            raise LefError(f"{origin}: unexpected end of file")
        return toks[k]

    while i < n:
        t = toks[i]
        if t == "SITE":
            name = need(i + 1)
            j = i + 2
            size = None
            while need(j) != "END":
                if toks[j] == "SIZE":
                    try:
                        size = (float(need(j + 1)), float(need(j + 3)))
                    except ValueError as e:
                        raise LefError(f"{origin}: bad SITE SIZE") from e
                j += 1
            if need(j + 1) != name:
                raise LefError(f"{origin}: SITE {name} not closed")
            if size is None:
                raise LefError(f"{origin}: SITE {name} has no SIZE")
            lib.sites[name] = size
            i = j + 2
        elif t == "MACRO":
            m = LefMacro(need(i + 1))
            j = i + 2
            while not (need(j) == "END" and need(j + 1) == m.name):
                if toks[j] == "SIZE":
                    try:
                        m.size = (float(need(j + 1)), float(need(j + 3)))
                    except ValueError as e:
                        raise LefError(f"{origin}: bad SIZE in {m.name}") from e
                    if need(j + 2) != "BY":
                        raise LefError(f"{origin}: bad SIZE in {m.name}")
                    j += 4
                    continue
                if toks[j] == "SITE":
                    m.site = need(j + 1)
                    j += 2
                    continue
                if toks[j] == "CLASS":
                    k = j + 1
                    while need(k) != ";":
                        k += 1
                    m.cls = " ".join(toks[j + 1:k])
                    j = k + 1
                    continue
                if toks[j] == "PIN":
                    pname = need(j + 1)
                    rects = []
                    layer_name = None
                    k = j + 2
                    while not (need(k) == "END" and need(k + 1) == pname):
                        if toks[k] == "LAYER":
                            layer_name = need(k + 1)
                        if toks[k] == "RECT":
                            try:
                                r = tuple(float(need(k + q)) for q in range(1, 5))
                            except ValueError as e:
                                raise LefError(f"{origin}: bad RECT in pin {pname} of {m.name}") from e
                            if need(k + 5) != ";":
                                raise LefError(f"{origin}: bad RECT in pin {pname} of {m.name}")
                            rects.append((layer_name, r))
                            k += 5
                        k += 1
                    m.pins[pname] = rects
                    j = k + 2
                    continue
                j += 1
            lib.macros[m.name] = m
            i = j + 2
        else:
            i += 1
    if not lib.macros:
        raise LefError(f"{origin}: no MACRO")
    return lib


def check_against_template(lib: LefLib, tpl, require_site: bool = True) -> list[str]:
    """The SITE and each MACRO SIZE agree with the template (height, site width, whole sites)."""
    errs = []
    H, S = tpl.height, tpl.site_width
    if require_site:
        if tpl.site_name not in lib.sites:
            errs.append(f"SITE {tpl.site_name} missing")
        else:
            w, h = lib.sites[tpl.site_name]
            if abs(w - S) > 1e-6 or abs(h - H) > 1e-6:
                errs.append(f"SITE {tpl.site_name} SIZE {w} BY {h}, template {S} BY {H}")
    for m in lib.macros.values():
        if m.size is None:
            errs.append(f"MACRO {m.name}: no SIZE")
            continue
        w, h = m.size
        if abs(h - H) > 1e-6:
            errs.append(f"MACRO {m.name}: height {h}, template {H}")
        k = w / S
        if abs(k - round(k)) > 1e-6 or round(k) < 1:
            errs.append(f"MACRO {m.name}: width {w} is not a whole number of sites of {S}")
        if m.site != tpl.site_name:
            errs.append(f"MACRO {m.name}: SITE {m.site}, template {tpl.site_name}")
    return errs


def check_against_gds(lib: LefLib, gds: Path) -> list[str]:
    """Every LEF pin RECT lies on drawn Metal1 of that pin's net in the GDS (the Metal1 shapes
    connected to the pin's 8/25 label), each MACRO SIZE equals the cell's prBoundary, and each MACRO
    CLASS is CORE SPACER exactly when the cell draws no Activ and no GatPoly (else CORE)."""
    errs = []
    if not Path(gds).is_file():
        return [f"GDS missing: {gds}"]
    ly = kdb.Layout()
    ly.read(str(gds))
    for m in lib.macros.values():
        cell = ly.cell(m.name)
        if cell is None:
            errs.append(f"MACRO {m.name}: no such cell in {gds}")
            continue
        li_m1 = ly.find_layer(*layer("Metal1"))
        li_t = ly.find_layer(*layer("Metal1.text"))
        drawn = False
        for nm_ in ("Activ", "GatPoly"):
            li = ly.find_layer(*layer(nm_))
            if li is not None and not kdb.Region(cell.begin_shapes_rec(li)).is_empty():
                drawn = True
        want = "CORE" if drawn else "CORE SPACER"
        if m.cls != want:
            errs.append(f"MACRO {m.name}: CLASS {m.cls}, the GDS wants {want} "
                        f"({'Activ or GatPoly drawn' if drawn else 'no Activ, no GatPoly'})")
        m1 = kdb.Region(cell.begin_shapes_rec(li_m1)).merged() if li_m1 is not None else kdb.Region()
        bnd = kdb.Region()
        for nm_ in ("prBoundary.boundary", "prBoundary"):
            li = ly.find_layer(*layer(nm_))
            if li is not None and bnd.is_empty():
                bnd = kdb.Region(cell.begin_shapes_rec(li))
        if m.size and not bnd.is_empty():
            bb = bnd.bbox()
            if abs(bb.width() * ly.dbu - m.size[0]) > 1e-6 or abs(bb.height() * ly.dbu - m.size[1]) > 1e-6:
                errs.append(f"MACRO {m.name}: SIZE {m.size} differs from prBoundary {bb.width() * ly.dbu} x {bb.height() * ly.dbu}")
        labels = {}
        if li_t is not None:
            for s in cell.shapes(li_t).each():
                if s.is_text():
                    d = s.text.trans.disp
                    labels.setdefault(s.text.string, []).append(kdb.Point(d.x, d.y))
        for pin, rects in m.pins.items():
            if pin not in labels:
                errs.append(f"MACRO {m.name} PIN {pin}: no label {pin} on Metal1 in the GDS")
                continue
            net = kdb.Region([p for p in m1.each() if any(p.inside(pt) for pt in labels[pin])])
            if net.is_empty():
                errs.append(f"MACRO {m.name} PIN {pin}: label lies on no drawn Metal1")
                continue
            if not rects:
                errs.append(f"MACRO {m.name} PIN {pin}: no PORT RECT")
            for lname, r in rects:
                if lname != "Metal1":
                    errs.append(f"MACRO {m.name} PIN {pin}: RECT on layer {lname}, expected Metal1")
                    continue
                box = kdb.Region(kdb.Box(*(int(round(v / ly.dbu)) for v in r)))
                if not (box - net).is_empty():
                    errs.append(f"MACRO {m.name} PIN {pin}: RECT {r} is not covered by drawn Metal1 of net {pin}")
    return errs


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="unleak LEF writer and checks")
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    ap.add_argument("--update-cells", action="store_true")
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    try:
        written = write(a.gds, a.out, a.cells_dir, a.update_cells)
    except Exception as e:
        print(f"signoff.lef: error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for k, v in written.items():
        print(f"{k}: {v}")
    if not a.check:
        return 0
    errs = []
    lib = parse_lef(a.out.read_text(), str(a.out))
    errs += check_against_template(lib, load_template())
    errs += check_against_gds(lib, a.gds)
    for name, p in written.items():
        if name == "library":
            continue
        committed = Path(a.cells_dir) / name / f"{name}.lef"
        if not committed.is_file():
            errs.append(f"committed LEF missing: {committed}")
        elif committed.read_text() != p.read_text():
            errs.append(f"committed LEF differs from the regenerated one: {committed}")
    for e in errs:
        print(f"lef check: {e}")
    print(f"lef check: {'PASS' if not errs else 'FAIL'} ({len(errs)} findings)")
    return 0 if not errs else 1


if __name__ == "__main__":
    sys.exit(main())
