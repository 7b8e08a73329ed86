"""Kit-cell XOR gate: no project cell holds a kit cell on Activ, GatPoly and Metal1.

    python -m signoff.kit_xor --gds RUN/gds/unleak_hv.gds [--kit-lib sg13g2_stdcell ...] [--out REPORT]

The unleak specification, section "Sign-off": "A KLayout XOR of Activ, GatPoly and Metal1 finds no cell
equal to a kit cell". Kit cells are 3.78 um high (one kit CoreSite row) and project cells 7.56 um (two),
so whole cells never have the same size; the gate compares each kit cell with every window of each
project cell that has the kit cell's size:

  * the kit cell's size is its prBoundary box (189/4); a kit cell without one (sub-cells of sg13g2_io)
    takes the bounding box of its Activ, GatPoly and Metal1 instead;
  * a project cell (each top cell of the GDS) spans its prBoundary box (189/4); windows start at every
    x offset on the template's site grid (template/template.yaml) and at every y offset that is a
    multiple of the kit CoreSite height (kit standard-cell LEF): y = 0 and the half of the row for a
    7.56 um cell; a window lies wholly inside the project cell;
  * in each window the kit cell is compared in the four orientations that map its box onto itself
    (R0, MX, MY, R180); each of the three layers, merged and flattened, is clipped to the window on the
    project side and to the kit cell's box on the kit side; a window whose three layers all XOR to
    nothing is a find. Equal areas on all three layers are checked first (unequal areas make a non-empty
    XOR); the XOR itself decides every window that passes that check.

Verdict PASS only when: every file and cell reads, the kit's CoreSite height and the template's site
width are read, at least one comparison was made, every kit cell that fits inside some project cell was
compared at least once, and no window is a find. Kit cells larger than every project cell make no window:
the report lists them by name and counts them, and does not count them as compared.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from unleak.kit import LAYERS, KitError, core_site, kit_file

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
BOUNDARY = (189, 4)  # prBoundary boundary: the kit's cells and the project's cells draw their size here
KIT_LIBS = ("sg13g2_stdcell", "sg13g2_io")
ORIENTS = ("R0", "MX", "MY", "R180")


class XorError(RuntimeError):
    """The gate could not decide: a missing or unreadable file, cell or kit value."""


def kit_gds(lib: str) -> Path:
    return kit_file(f"libs.ref/{lib}/gds/{lib}.gds")


def orient_trans(name: str, w: int, h: int) -> kdb.Trans:
    """The transformation that maps the box (0, 0; w, h) onto itself in orientation ``name``."""
    return {"R0": kdb.Trans(),
            "MX": kdb.Trans(kdb.Trans.M0, 0, h),       # mirror at the x axis (y -> h - y)
            "MY": kdb.Trans(kdb.Trans.M90, w, 0),      # mirror at the y axis (x -> w - x)
            "R180": kdb.Trans(kdb.Trans.R180, w, h)}[name]


def _read(path: Path) -> kdb.Layout:
    if not Path(path).is_file():
        raise XorError(f"GDS missing: {path}")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise XorError(f"GDS does not read: {path}: {e}") from e
    return ly


def _layers(ly: kdb.Layout, c: kdb.Cell) -> list[kdb.Region]:
    out = []
    for n in XOR_LAYERS:
        li = ly.find_layer(*LAYERS[n])
        out.append(kdb.Region(c.begin_shapes_rec(li)).merged() if li is not None else kdb.Region())
    return out


def _boundary(ly: kdb.Layout, c: kdb.Cell) -> kdb.Box:
    li = ly.find_layer(*BOUNDARY)
    return c.bbox_per_layer(li) if li is not None else kdb.Box()


@dataclass
class KitCell:
    lib: str
    name: str
    box: kdb.Box                 # its size, at the origin
    size_from: str               # "prBoundary" or "layers"
    oriented: dict[str, tuple[list[kdb.Region], tuple[int, ...]]] = field(default_factory=dict)
    comparisons: int = 0
    fits: bool = False


@dataclass
class Find:
    kit_cell: str
    orient: str
    cell: str
    x: int
    y: int


@dataclass
class XorResult:
    gds: Path
    libs: list[str]
    project: dict[str, kdb.Box] = field(default_factory=dict)
    site: int = 0
    row_step: int = 0
    kit_cells: list[KitCell] = field(default_factory=list)
    empty: list[str] = field(default_factory=list)
    finds: list[Find] = field(default_factory=list)
    xored: list[Find] = field(default_factory=list)     # windows with equal areas, decided by the XOR
    errors: list[str] = field(default_factory=list)
    seconds: float = 0.0
    dbu: float = 0.001

    @property
    def comparisons(self) -> int:
        return sum(k.comparisons for k in self.kit_cells)

    @property
    def unfit(self) -> list[KitCell]:
        return [k for k in self.kit_cells if not k.fits]

    @property
    def fit_uncompared(self) -> list[KitCell]:
        return [k for k in self.kit_cells if k.fits and k.comparisons == 0]

    @property
    def passed(self) -> bool:
        return (not self.errors and self.comparisons > 0 and not self.fit_uncompared and not self.finds)

    def um(self, v: int) -> str:
        return f"{v * self.dbu:g}"

    def summary(self) -> str:
        lines = [f"kit_xor: {'PASS' if self.passed else 'FAIL'}",
                 f"gds: {self.gds}",
                 "layers: " + ", ".join(f"{n} {LAYERS[n][0]}/{LAYERS[n][1]}" for n in XOR_LAYERS)
                 + "; orientations " + " ".join(ORIENTS)]
        if self.project:
            lines.append("project cells: " + ", ".join(
                f"{n} {self.um(b.width())} x {self.um(b.height())} um" for n, b in sorted(self.project.items())))
        if self.site and self.row_step:
            lines.append(f"window offsets: x every {self.um(self.site)} um (template site), "
                         f"y every {self.um(self.row_step)} um (kit CoreSite height)")
        for lib in self.libs:
            ks = [k for k in self.kit_cells if k.lib == lib]
            fit = [k for k in ks if k.fits]
            unfit = [k for k in ks if not k.fits]
            no_bnd = [k for k in ks if k.size_from == "layers"]
            lines.append(f"lib {lib}: {len(ks)} cells, {len(fit)} fit a project cell, "
                         f"{sum(k.comparisons for k in ks)} comparisons; "
                         f"{len(unfit)} larger than every project cell (no window)"
                         + (f"; {len(no_bnd)} without a prBoundary (size: Activ/GatPoly/Metal1 bounding box)"
                            if no_bnd else ""))
            if unfit:
                lines.append(f"no window {lib}: " + " ".join(
                    f"{k.name}({self.um(k.box.width())}x{self.um(k.box.height())})" for k in unfit))
        for n in self.empty:
            lines.append(f"empty kit cell (no prBoundary, nothing on the three layers): {n}")
        for k in self.kit_cells:
            if k.fits:
                lines.append(f"cell {k.lib} {k.name} {self.um(k.box.width())}x{self.um(k.box.height())} um: "
                             f"{k.comparisons} comparisons")
        for k in self.fit_uncompared:
            lines.append(f"error: {k.name} fits a project cell but was not compared")
        for f in self.finds:
            lines.append(f"find: {f.kit_cell} {f.orient} equals {f.cell} window at x {self.um(f.x)} um, "
                         f"y {self.um(f.y)} um")
        for e in self.errors:
            lines.append(f"error: {e}")
        lines.append(f"comparisons: {self.comparisons} in {self.seconds:.2f} s "
                     f"({len(self.xored)} with equal areas on all three layers, decided by the XOR)")
        lines.append(f"finds: {len(self.finds)}")
        lines.append(f"verdict: {'PASS' if self.passed else 'FAIL'}")
        return "\n".join(lines) + "\n"


def _kit_cells(lib: str, res: XorResult) -> list[KitCell]:
    ly = _read(kit_gds(lib))
    if abs(ly.dbu - res.dbu) > 1e-12:
        raise XorError(f"{lib}: database unit {ly.dbu} differs from the project's {res.dbu}")
    out = []
    for c in ly.each_cell():
        regs = _layers(ly, c)
        box = _boundary(ly, c)
        size_from = "prBoundary"
        if box.empty():
            size_from = "layers"
            for r in regs:
                box += r.bbox()
        if box.empty():
            res.empty.append(f"{lib} {c.name}")
            continue
        k = KitCell(lib, c.name, kdb.Box(0, 0, box.width(), box.height()), size_from)
        clip = kdb.Region(box)
        to0 = kdb.Trans(-box.left, -box.bottom)
        base = [(r & clip).transformed(to0) for r in regs]
        for o in ORIENTS:
            t = orient_trans(o, box.width(), box.height())
            rr = [r.transformed(t).merged() for r in base]
            k.oriented[o] = (rr, tuple(r.area() for r in rr))
        out.append(k)
    if not out:
        raise XorError(f"{lib}: no cells read from {kit_gds(lib)}")
    return out


def run(gds: Path, libs: tuple[str, ...] | list[str] = KIT_LIBS, site_um: float | None = None) -> XorResult:
    """The gate on the project library ``gds`` against the kit libraries ``libs``."""
    t0 = time.monotonic()
    res = XorResult(gds=Path(gds), libs=list(libs))
    try:
        _run(res, site_um)
    except (XorError, KitError, FileNotFoundError, ValueError, KeyError) as e:
        res.errors.append(f"{type(e).__name__}: {e}")
    res.seconds = time.monotonic() - t0
    return res


def _run(res: XorResult, site_um: float | None) -> None:
    if site_um is None:
        from template.template import load
        site_um = load().site_width
    ly = _read(res.gds)
    res.dbu = ly.dbu
    res.site = round(site_um / ly.dbu)
    res.row_step = round(core_site()[1] / ly.dbu)
    if res.site <= 0 or res.row_step <= 0:
        raise XorError(f"site width {site_um} um or kit CoreSite height {core_site()[1]} um is not positive")
    cells = {}
    for c in ly.top_cells():
        box = _boundary(ly, c)
        if box.empty():
            raise XorError(f"project cell {c.name} has no prBoundary box ({BOUNDARY[0]}/{BOUNDARY[1]})")
        cells[c.name] = (box, _layers(ly, c))
        res.project[c.name] = box
    if not cells:
        raise XorError(f"no top cell in {res.gds}")
    if not res.libs:
        raise XorError("no kit library named")
    windows: dict[tuple, tuple[list[kdb.Region], tuple[int, ...]]] = {}

    def window(name: str, x: int, y: int, w: int, h: int):
        key = (name, x, y, w, h)
        if key not in windows:
            regs = cells[name][1]
            clip = kdb.Region(kdb.Box(x, y, x + w, y + h))
            to0 = kdb.Trans(-x, -y)
            rr = [(r & clip).transformed(to0).merged() for r in regs]
            windows[key] = (rr, tuple(r.area() for r in rr))
        return windows[key]

    for lib in res.libs:
        for k in _kit_cells(lib, res):
            res.kit_cells.append(k)
            w, h = k.box.width(), k.box.height()
            for name, (box, _) in cells.items():
                if w > box.width() or h > box.height():
                    continue
                k.fits = True
                for y in range(box.bottom, box.top - h + 1, res.row_step):
                    for x in range(box.left, box.right - w + 1, res.site):
                        wr, wa = window(name, x, y, w, h)
                        for o in ORIENTS:
                            kr, ka = k.oriented[o]
                            k.comparisons += 1
                            if wa != ka:
                                continue
                            here = Find(k.name, o, name, x - box.left, y - box.bottom)
                            res.xored.append(here)
                            if all((a ^ b).is_empty() for a, b in zip(wr, kr)):
                                res.finds.append(here)
            k.oriented.clear()


def read_report(path: Path) -> dict:
    """Verdict, comparison count and finds of a report this gate wrote (``--out``); raises XorError when
    the file is missing or a line of its verdict, count or finds is missing or does not parse."""
    p = Path(path)
    if not p.is_file():
        raise XorError(f"kit XOR report missing: {p}")
    text = p.read_text(errors="replace")
    head = re.match(r"^kit_xor: (PASS|FAIL)\n", text)
    verdict = re.search(r"^verdict: (PASS|FAIL)$", text, re.M)
    count = re.search(r"^comparisons: (\d+) in [\d.]+ s\b", text, re.M)
    finds = re.search(r"^finds: (\d+)$", text, re.M)
    if not (head and verdict and count and finds):
        raise XorError(f"{p}: not a complete kit XOR report (first line, verdict, comparisons or finds line)")
    named = re.findall(r"^find: (\S+) (\S+) equals (\S+) window", text, re.M)
    if head.group(1) != verdict.group(1) or len(named) != int(finds.group(1)):
        raise XorError(f"{p}: the report contradicts itself (verdict lines or find count)")
    return {"verdict": verdict.group(1), "comparisons": int(count.group(1)), "finds": named}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signoff.kit_xor", description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True, type=Path, help="the project library GDS (its top cells are compared)")
    ap.add_argument("--kit-lib", action="append", help=f"kit library (repeatable; default {' and '.join(KIT_LIBS)})")
    ap.add_argument("--out", type=Path, help="write the report here too")
    a = ap.parse_args(argv)
    res = run(a.gds, a.kit_lib or KIT_LIBS)
    text = res.summary()
    sys.stdout.write(text)
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(text)
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
