"""The balance gate of the clock buffers: the unleak specification, section "The library": "Clock buffers
are balanced: at every point of their delay tables, at both corners, cell_rise and cell_fall differ by
at most 5 % of their mean or 5 ps, whichever is larger; rise_transition and fall_transition by at most
10 % or 5 ps."

    python -m signoff.balance --lib-dir DIR [--out FILE] [--per-cell] [--library YAML] [--corners YAML]

Judges every cell with ``clock: true`` in the library's cell list (config/library.yaml, read by
unleak.library), at every corner of config/corners.yaml, every timing arc (every timing group of every
output pin) and every point of its tables: |cell_rise - cell_fall| <= max(rel x mean, abs) and
|rise_transition - fall_transition| <= max(rel x mean, abs), the limits read from the `balance`
section of signoff/liberty_limits.yaml. Liberty files: DIR/unleak_hv_<liberty_name>.lib (the flow's
RUN/lib), or with --per-cell DIR/<cell>/<cell>__<liberty_name>.lib (the committed cells/ folder).
Times are converted to ns from each file's own time_unit.

Prints, per cell and corner, the verdict, the number of points judged and the worst point (the one
whose difference is the largest fraction of its allowance: slew, load, both values, the difference,
the allowance) for delay and for transition; `PASS` or `FAIL` last; the same text goes to --out.
Exit 0 only when every point of every clock cell passes; 1 when a point is out of balance; 2 with one
line (also written to --out) on a missing or garbled Liberty file, a missing table, tables of unequal
size or index, no timing arc, a clock cell missing from a file, bad limits, or no clock cell in the
library: the specification requires clock buffers, and a gate with nothing to judge is not a pass.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from unleak.yamlfile import read_mapping
from signoff import libtables as lt
from signoff.charlib import config as chconfig
from unleak import library

ROOT = Path(__file__).resolve().parent.parent
LIMITS = Path(__file__).resolve().parent / "liberty_limits.yaml"
KINDS = {"delay": lt.DELAY, "transition": lt.TRANSITION}


class BalanceError(RuntimeError):
    """The gate cannot judge; the message is one line."""


@dataclass(frozen=True)
class Limit:
    rel: float        # fraction of the mean of the two values
    abs_ns: float     # absolute floor, ns

    def allowed(self, a: float, b: float) -> float:
        """The allowed difference between a and b: rel x their mean or abs, whichever is larger."""
        return max(self.rel * abs((a + b) / 2.0), self.abs_ns)


def limits(path: Path = LIMITS) -> dict[str, Limit]:
    """The `balance` section: {'delay': Limit, 'transition': Limit}; anything missing, unknown or not a
    positive number is an error."""
    d = read_mapping(path, BalanceError, "limits file")
    b = d.get("balance")
    if not isinstance(b, dict):
        raise BalanceError(f"{path}: no 'balance' section")
    if set(b) != set(KINDS):
        raise BalanceError(f"{path}: balance must hold exactly {', '.join(KINDS)}, has {', '.join(map(str, b))}")
    out = {}
    for k in KINDS:
        v = b[k]
        if not isinstance(v, dict) or set(v) != {"rel", "abs_ns"}:
            raise BalanceError(f"{path}: balance.{k} must hold exactly rel and abs_ns")
        for f in ("rel", "abs_ns"):
            x = v[f]
            if isinstance(x, bool) or not isinstance(x, (int, float)) or not x > 0:
                raise BalanceError(f"{path}: balance.{k}.{f} must be a positive number, got {x!r}")
        out[k] = Limit(float(v["rel"]), float(v["abs_ns"]))
    return out


@dataclass(frozen=True)
class Point:
    """One table point of one arc, judged: values in ns."""
    arc: str
    slew: float
    load: float
    rise: float       # cell_rise or rise_transition
    fall: float       # cell_fall or fall_transition
    allowed: float

    @property
    def diff(self) -> float:
        return abs(self.rise - self.fall)

    @property
    def ratio(self) -> float:
        """The difference as a fraction of its allowance (above 1: out of balance)."""
        return self.diff / self.allowed

    @property
    def ok(self) -> bool:
        return self.diff <= self.allowed

    def describe(self, kind: str) -> str:
        a, b = KINDS[kind]
        slower = "rise slower" if self.rise > self.fall else "fall slower" if self.fall > self.rise else "equal"
        return (f"arc {self.arc}, slew {self.slew:g} ns, load {self.load:g} pF: "
                f"{a} {self.rise:.9g} ns, {b} {self.fall:.9g} ns, difference {self.diff:.6g} ns ({slower}), "
                f"allowed {self.allowed:.6g} ns")


def worst(points: list[Point]) -> Point:
    """The point whose difference is the largest fraction of its allowance; the first such in table
    order on a tie."""
    if not points:
        raise BalanceError("no table point to judge")
    best = points[0]
    for p in points[1:]:
        if p.ratio > best.ratio:
            best = p
    return best


@dataclass
class Verdict:
    cell: str
    corner: str
    path: Path
    arcs: int
    points: dict[str, list[Point]]

    @property
    def ok(self) -> bool:
        return all(p.ok for ps in self.points.values() for p in ps)

    def lines(self) -> list[str]:
        n = {k: len(v) for k, v in self.points.items()}
        bad = {k: sum(not p.ok for p in v) for k, v in self.points.items()}
        out = [f"{'pass' if self.ok else 'FAIL'}  {self.cell}  {self.corner}  ({self.path}): {self.arcs} arc(s); "
               f"points judged: delay {n['delay']} ({bad['delay']} out of balance), "
               f"transition {n['transition']} ({bad['transition']} out of balance)"]
        for k in KINDS:
            w = worst(self.points[k])
            out.append(f"      worst {k}: {w.describe(k)}")
        return out


def judge_cell(lib, path: Path, cell: str, corner: str, lim: dict[str, Limit]) -> Verdict:
    """Every arc and table point of one cell in one parsed Liberty file."""
    where = f"{path}: cell {cell}"
    node = lt.cell(lib, cell, path)
    to_ns = lt.time_ns(lib, path)
    to_pf = lt.cap_pf(lib, path)
    arcs = lt.arcs(lib, node, where)
    if not arcs:
        raise BalanceError(f"{where}: no timing arc")
    points: dict[str, list[Point]] = {k: [] for k in KINDS}
    for arc in arcs:
        for kind, (ra, fa) in KINDS.items():
            r, f = arc.table(ra, where), arc.table(fa, where)
            lt.same_grid(r, f, f"arc {arc.label}: {ra} and {fa}", where)
            for i, slew in enumerate(r.index_1):
                for j, load in enumerate(r.index_2):
                    a, b = r.values[i][j] * to_ns, f.values[i][j] * to_ns
                    points[kind].append(Point(arc.label, slew * to_ns, load * to_pf, a, b, lim[kind].allowed(a, b)))
    return Verdict(cell, corner, path, len(arcs), points)


def clock_cells(library_yaml: Path | None) -> list[str]:
    try:
        cells = library.load(library_yaml) if library_yaml else library.load()
    except library.LibraryError as e:
        raise BalanceError(str(e)) from None
    found = [n for n, c in cells.items() if c.clock]
    if not found:
        raise BalanceError(f"no clock cell (clock: true) in {library_yaml or library.LIBRARY_YAML}: the unleak "
                           f"specification, section \"The library\", requires clock buffers; nothing to judge "
                           f"is not a pass")
    return found


def run(lib_dir: Path, per_cell: bool = False, library_yaml: Path | None = None,
        corners_yaml: Path | None = None, limits_yaml: Path = LIMITS) -> tuple[list[str], bool]:
    """(report lines, all passed). BalanceError / TableError when the gate cannot judge."""
    lim = limits(limits_yaml)
    cells = clock_cells(library_yaml)
    try:
        corners = chconfig.corners(corners_yaml) if corners_yaml else chconfig.corners()
    except chconfig.CharError as e:
        raise BalanceError(str(e)) from None
    head = [
        "balance gate of the clock buffers (python -m signoff.balance): the unleak specification, section "
        "\"The library\"",
        f"limits (signoff/liberty_limits.yaml, balance): cell_rise vs cell_fall within max({lim['delay'].rel:g} x mean, "
        f"{lim['delay'].abs_ns:g} ns); rise_transition vs fall_transition within "
        f"max({lim['transition'].rel:g} x mean, {lim['transition'].abs_ns:g} ns); at every table point",
        f"clock cells (clock: true in {library_yaml or 'config/library.yaml'}): {', '.join(cells)}",
        f"corners: {', '.join(c.liberty_name for c in corners.values())}",
    ]
    body, ok = [], True
    loaded: dict[Path, object] = {}
    for c in cells:
        for corner in corners.values():
            path = lt.library_file(lib_dir, corner.liberty_name, c, per_cell)
            if path not in loaded:
                loaded[path] = lt.load(path)
            v = judge_cell(loaded[path], path, c, corner.liberty_name, lim)
            ok &= v.ok
            body.extend(v.lines())
    return head + body + ["PASS" if ok else "FAIL"], ok


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signoff.balance", description=__doc__.splitlines()[0])
    ap.add_argument("--lib-dir", type=Path, required=True,
                    help="folder of unleak_hv_<liberty_name>.lib (the flow's RUN/lib)")
    ap.add_argument("--per-cell", action="store_true",
                    help="read DIR/<cell>/<cell>__<liberty_name>.lib instead (the committed cells/ folder)")
    ap.add_argument("--out", type=Path, help="report file")
    ap.add_argument("--library", type=Path, help="the library's cell list (default config/library.yaml)")
    ap.add_argument("--corners", type=Path, help="corners (default config/corners.yaml)")
    a = ap.parse_args(argv)
    try:
        lines, ok = run(a.lib_dir, a.per_cell, a.library, a.corners)
        code = 0 if ok else 1
    except (BalanceError, lt.TableError) as e:
        lines, code = [" ".join(f"signoff.balance: error: {e}".split())], 2
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(text)
    return code


if __name__ == "__main__":
    sys.exit(main())
