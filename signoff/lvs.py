"""Kit LVS sign-off gate: the kit's run_lvs.py --run_mode=deep against the cell's CDL (a schematic
not derived from the layout).

    python -m signoff.lvs --gds FILE.gds --cell CELL --run-dir DIR [--cells-dir cells]
    python -m signoff.lvs --gds ARRAYS.gds --cell TOP --parent-cdl TOP.cdl --run-dir DIR

The comparison always runs on a PARENT that instantiates the cells by position, never with
--ignore_top_ports_mismatch (the kit deck then checks the parent's ports strictly):

* one cell: the gate writes DIR/lvs_layout.gds with a parent cell ``CELL_lvs`` that places the cell
  at the origin and carries Metal1 labels (8/25) of the parent's nets on the cell's pins, and a
  parent netlist ``.SUBCKT CELL_lvs <pins>`` / ``X1 <nets in the cell's port order> CELL``. The port
  order is read from the cell CDL's ``*.PININFO`` line (which must name the same ports as the
  ``.SUBCKT`` line), so that two ports swapped in the ``.SUBCKT`` line connect the wrong nets;
* an array: the given parent netlist (written by generators/build.py from the placement list) and
  the array's own top cell, which carries the parent labels.

Cells and bodies. Every row cell has two body ports in its CDL, ``VNW`` (its NWell) and ``VSUB``
(the substrate under its p+ guard ring). The parent ties all VNW ports to one internal net VNW and
all VSUB ports to one internal net VSUB (not ports of the parent: the kit deck cannot name the
substrate in the layout, and a top-level port it cannot name fails its strict port check).
In a row of abutted cells the NWell is one shape, and the kit deck extracts the n+ well ties
(ntap1) of all cells as one device of the parent; to compare that, the gate renames the layout
cells (CELL -> CELL__layout) so that the deck's alignment step flattens the cells on both sides
and the parent is compared flat. Parallel ptap1/ntap1 devices combine (A and P add up) on both
sides.

Verdict PASS only when: run_lvs.py exits 0 within its hang guard (signoff/proc.py; a run that meets it
fails with that one line, nothing else judged); its log says
"Congratulations! Netlists match." and not "Netlists don't match"; the .lvsdb reads, every circuit
pair in it has status Match and it holds no error message. DIR/lvs_summary.txt holds the verdict and
the exit code run_lvs.py returned; ``rejudge(DIR)`` decides a finished run again from them.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from signoff.proc import HANG_GUARD_S, kit_script, read_run_summary, run_kit_script
from unleak.cdl import BODY_PORTS, CdlError, cell_cdl, parse_cdl, port_order
from unleak.kit import RUN_LVS, KitError

ROOT = Path(__file__).resolve().parent.parent
LAYOUT_SUFFIX = "__layout"
TIMEOUT_S = HANG_GUARD_S["run_lvs.py"]  # hang guard (signoff/proc.py): a run that meets it FAILS
MATCH = "Congratulations! Netlists match."
NO_MATCH = "Netlists don't match"
SUMMARY = "lvs_summary.txt"  # the verdict and the exit code of the kit script, per run folder


class LvsError(RuntimeError):
    """The gate could not decide: missing or garbled input, missing tool or report."""


# ---------------------------------------------------------------------------------------------
# parent netlist (the cells' CDL is read by unleak.cdl, strict: every line must be a known form)
# ---------------------------------------------------------------------------------------------
def parent_netlist(parent: str, cell: str, order: list[str]) -> str:
    pins = [p for p in order if p not in BODY_PORTS]
    return (f".SUBCKT {parent} {' '.join(pins)}\n"
            f"X1 {' '.join(order)} {cell}\n.ENDS\n")


# ---------------------------------------------------------------------------------------------
# layout preparation
# ---------------------------------------------------------------------------------------------
def prepare_layout(gds: Path, top: str, out: Path, wrap: bool) -> tuple[str, list[str]]:
    """Write the LVS layout: the cells under ``top`` renamed CELL__layout; with ``wrap``, a parent
    CELL_lvs placing ``top`` with the cell's Metal1/Metal2 labels copied to the parent. Returns the
    top cell name to compare and the original names of the cells below it."""
    import klayout.db as kdb

    if not Path(gds).is_file():
        raise LvsError(f"GDS missing: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise LvsError(f"GDS does not read: {gds}: {e}") from e
    tc = ly.cell(top)
    if tc is None:
        raise LvsError(f"cell {top} not in {gds}")
    if wrap:
        parent = ly.create_cell(f"{top}_lvs")
        parent.insert(kdb.CellInstArray(tc.cell_index(), kdb.Trans()))
        n = 0
        for lname in ((8, 25), (10, 25)):
            li = ly.find_layer(*lname)
            if li is None:
                continue
            for s in tc.shapes(li).each():
                if s.is_text():
                    parent.shapes(ly.layer(*lname)).insert(s.text)
                    n += 1
        if not n:
            raise LvsError(f"cell {top} has no pin labels on 8/25 or 10/25")
        root = parent
    else:
        root = tc
    below = []
    for ci in root.called_cells():
        c = ly.cell(ci)
        below.append(c.name)
    for name in below:
        ly.cell(name).name = name + LAYOUT_SUFFIX
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.add_cell(root.cell_index())
    ly.write(str(out), opt)
    return root.name, below


# ---------------------------------------------------------------------------------------------
# result
# ---------------------------------------------------------------------------------------------
@dataclass
class LvsResult:
    top: str
    run_dir: Path
    exit_code: int | None = None
    seconds: float = 0.0
    log_match: bool = False
    log_nomatch: bool = False
    circuits: list[tuple[str, str, str]] = field(default_factory=list)
    messages: list[str] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)
    lvsdb: Path | None = None
    extracted: Path | None = None

    @property
    def passed(self) -> bool:
        return (not self.errors and self.exit_code == 0 and self.log_match and not self.log_nomatch
                and bool(self.circuits) and all(s == "Match" for _, _, s in self.circuits)
                and not any(m.startswith("E ") for m in self.messages))

    def summary(self) -> str:
        lines = [f"lvs {self.top}: {'PASS' if self.passed else 'FAIL'}",
                 f"  run dir: {self.run_dir}", f"  exit code: {self.exit_code}",
                 f"  seconds: {self.seconds:.1f}",
                 f"  log: {'match' if self.log_match else ''}{' no-match' if self.log_nomatch else ''}"
                 f"{'' if self.log_match or self.log_nomatch else 'no verdict line'}"]
        for a, b, s in self.circuits:
            lines.append(f"  circuit {a} <-> {b}: {s}")
        for m in self.messages:
            lines.append(f"  message {m}")
        for e in self.errors:
            lines.append(f"  error: {e}")
        return "\n".join(lines) + "\n"


def read_lvsdb(res: LvsResult, path: Path) -> None:
    import klayout.db as kdb

    if not path.is_file():
        res.errors.append(f"the run wrote no .lvsdb ({path.name})")
        return
    res.lvsdb = path
    db = kdb.LayoutVsSchematic()
    try:
        db.read(str(path))
    except RuntimeError as e:
        res.errors.append(f".lvsdb does not read: {e}")
        return
    x = db.xref()
    if x is None:
        res.errors.append(".lvsdb holds no cross-reference")
        return
    names = {kdb.NetlistCrossReference.Match: "Match",
             kdb.NetlistCrossReference.MatchWithWarning: "MatchWithWarning",
             kdb.NetlistCrossReference.Mismatch: "Mismatch",
             kdb.NetlistCrossReference.NoMatch: "NoMatch",
             kdb.NetlistCrossReference.Skipped: "Skipped",
             kdb.NetlistCrossReference.None_: "None"}
    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        res.circuits.append((a.name if a else "-", b.name if b else "-", names.get(cp.status(), str(cp.status()))))
    text = path.read_text(errors="replace")
    for m in re.finditer(r"M\(([EWI])\s+B\('((?:[^'\\]|\\.)*)'\)", text):
        res.messages.append(f"{m.group(1)} {m.group(2)}")
    for e in db.each_log_entry():
        res.messages.append(f"{'E' if e.severity == kdb.Severity.Error else 'W'} {e.message}")


def read_kit_outputs(res: LvsResult, kit_dir: Path) -> None:
    """The kit run's log verdict lines and its .lvsdb, into ``res``."""
    log = kit_dir / "lvs_layout.log"
    if log.is_file():
        text = log.read_text(errors="replace")
        res.log_match = MATCH in text
        res.log_nomatch = NO_MATCH in text
    else:
        res.errors.append(f"the run wrote no log ({log.name})")
    read_lvsdb(res, kit_dir / "lvs_layout.lvsdb")


def run(gds: Path, cell: str, run_dir: Path, cells_dir: Path = ROOT / "cells",
        parent_cdl: Path | None = None, timeout_s: float = TIMEOUT_S) -> LvsResult:
    run_dir = Path(run_dir).resolve()
    res = LvsResult(top=cell, run_dir=run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    try:
        exe, script = kit_script(RUN_LVS)
        lay = run_dir / "lvs_layout.gds"
        top, below = prepare_layout(Path(gds), cell, lay, wrap=parent_cdl is None)
        res.top = top
        parts = []
        for name in sorted(set(below)):
            path, _ = cell_cdl(name, cells_dir)
            parts.append(path.read_text())
        if parent_cdl is None:
            path, sub = cell_cdl(cell, cells_dir)
            parts.append(parent_netlist(top, cell, port_order(sub, str(path))))
        else:
            if not Path(parent_cdl).is_file():
                raise LvsError(f"parent netlist missing: {parent_cdl}")
            ptext = Path(parent_cdl).read_text()
            psubs = parse_cdl(ptext, str(parent_cdl))
            if top not in psubs:
                raise LvsError(f"{parent_cdl}: no .SUBCKT {top}")
            parts.append(ptext)
        netlist = run_dir / "lvs_netlist.cdl"
        netlist.write_text("\n".join(parts))
        parse_cdl(netlist.read_text(), str(netlist))
    except (LvsError, CdlError, KitError) as e:
        res.errors.append(str(e))
        _write_summary(res)
        return res

    kit_dir = run_dir / "kit"
    cmd = [exe, str(script), f"--layout={lay}", f"--netlist={netlist}", f"--topcell={top}",
           f"--run_dir={kit_dir}", "--run_mode=deep"]
    res.exit_code, res.seconds, err = run_kit_script(cmd, run_dir, "run_lvs.out", timeout_s)
    if err:
        # the run did not end (hang guard) or did not start: one line naming the script, nothing judged
        res.errors.append(err)
        _write_summary(res)
        return res
    read_kit_outputs(res, kit_dir)
    ext = kit_dir / "lvs_layout_extracted.cir"
    res.extracted = ext if ext.is_file() else None
    _write_summary(res)
    return res


def _write_summary(res: LvsResult) -> None:
    try:
        (res.run_dir / SUMMARY).write_text(res.summary())
    except OSError:
        pass


def read_summary(path: Path) -> dict:
    """What a run recorded in its lvs_summary.txt: top cell, verdict, the exit code of run_lvs.py and the
    error lines. Raises LvsError when the file is missing, the exit code line is missing or duplicated,
    or the exit code is not a whole number (a run that timed out or never started records 'None')."""
    return read_run_summary(path, "lvs", "run_lvs.py", ("exit code",), LvsError)


def rejudge(run_dir: Path) -> LvsResult:
    """The verdict of a finished run, decided again from its folder: the exit code run_lvs.py returned, as
    the gate recorded it in lvs_summary.txt, the kit's log and the .lvsdb. The recorded error lines are
    kept, and a recorded verdict that differs from the new one is an error."""
    run_dir = Path(run_dir)
    rec = read_summary(run_dir / SUMMARY)
    res = LvsResult(top=rec["top"], run_dir=run_dir, exit_code=rec["exit_code"])
    res.errors += [f"recorded: {e}" for e in rec["errors"]]
    read_kit_outputs(res, run_dir / "kit")
    if (rec["verdict"] == "PASS") is not res.passed:
        res.errors.append(f"recorded verdict {rec['verdict']} differs from the re-judged one")
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="unleak kit LVS gate (run_lvs.py --run_mode=deep, parent netlist)")
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--run-dir", required=True, type=Path)
    ap.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    ap.add_argument("--parent-cdl", type=Path)
    a = ap.parse_args(argv)
    res = run(a.gds, a.cell, a.run_dir, a.cells_dir, a.parent_cdl)
    sys.stdout.write(res.summary())
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
