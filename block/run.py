"""The routed block, end to end: `python -m block.run --run DIR`.

Writes DIR/block/ (netlist, SDC, OpenROAD database, DEF, merged GDS, DRC, LVS, SPEF and STA reports) and
DIR/block_summary.txt, one verdict line per step. Inputs, placement and routing, and the merge are
prerequisites: the first of them to fail stops the run. DRC, LVS and STA at each corner then all run
and each gets its own verdict. Exit status 0 only when every step passes.

Inputs (defaults, as python -m flow.library lays them out): cell GDS DIR/gds/unleak_hv.gds, library LEF
DIR/lef/unleak_hv.lef, Liberty DIR/lib/unleak_hv_<liberty_name>.lib per corner of config/corners.yaml,
and the cells' CDL cells/<cell>/<cell>.cdl.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
import time
from pathlib import Path

from template import template as tpl
from unleak import kit
from unleak.library import LibraryError

from . import constraints as cons
from signoff import drc as sdrc

from . import lvs, merge, netlist, pnr, sta

ROOT = Path(__file__).resolve().parent.parent
EXTRACT_TCL = Path(__file__).resolve().parent / "extract.tcl"


class InputError(RuntimeError):
    """An input of the block flow is missing."""


class Summary:
    def __init__(self, path: Path, run_dir: Path):
        self.path = path
        self.lines = ["unleak routed block: python -m block.run", f"run folder: {run_dir}"]
        self.verdicts: list[tuple[str, str]] = []
        self.t0 = time.monotonic()
        self.t_last = self.t0

    def note(self, text: str) -> None:
        self.lines.append(text)
        self.flush()

    def step(self, name: str, verdict: str, detail: str) -> None:
        self.verdicts.append((name, verdict))
        now = time.monotonic()
        self.lines.append(f"step {name}: {verdict} [{now - self.t_last:.1f} s] {detail}".rstrip())
        self.t_last = now
        print(self.lines[-1], flush=True)
        self.flush()

    def flush(self, final: bool = False) -> None:
        lines = list(self.lines)
        if final:
            ok = bool(self.verdicts) and all(v == "PASS" for _, v in self.verdicts)
            lines.append(f"verdict: {'PASS' if ok else 'FAIL'}")
        self.path.write_text("\n".join(lines) + "\n")

    @property
    def ok(self) -> bool:
        return bool(self.verdicts) and all(v == "PASS" for _, v in self.verdicts)


def _file(p: Path, what: str) -> Path:
    p = Path(p).resolve()
    if not p.is_file() or p.stat().st_size == 0:
        raise InputError(f"{what} missing or empty: {p}")
    return p


def block_cells() -> tuple[str, ...]:
    """The cells of the block: those of the netlist, the tap cell and the fill cells (the library's)."""
    return (*sorted(netlist.build().masters()), netlist.tap_cell(), *netlist.fill_cells())


def resolve_inputs(run_dir: Path, a: argparse.Namespace, c: cons.Constraints) -> dict:
    gds = _file(Path(a.gds) if a.gds else run_dir / "gds" / "unleak_hv.gds",
                "cell GDS (python -m generators.build --out RUN/gds writes it)")
    lefs = [_file(Path(x), "LEF") for x in a.lef] if a.lef else \
        [_file(run_dir / "lef" / "unleak_hv.lef", "library LEF (python -m signoff.lef writes it)")]
    lib_dir = Path(a.liberty_dir).resolve() if a.liberty_dir else run_dir / "lib"
    cell_dir = Path(a.cell_dir).resolve() if a.cell_dir else ROOT / "cells"
    cdls = {cell: _file(cell_dir / cell / f"{cell}.cdl", f"CDL of {cell}") for cell in block_cells()}
    libs = {corner.name: [_file(lib_dir / f"unleak_hv_{corner.liberty_name}.lib",
                                f"Liberty at corner {corner.name} (python -m signoff.charlib --assemble writes it)")]
            for corner in c.corners}
    rc = {corner.name: kit.kit_file(corner.rc_rules) for corner in c.corners}
    return {"gds": gds, "lefs": lefs, "cdls": cdls, "libs": libs, "rc_rules": rc, "cell_dir": cell_dir}


def site_lef(lefs: list[Path], work: Path) -> list[Path]:
    """The given LEFs, plus a SITE LEF written from the template when none of them defines the site."""
    t = tpl.load()
    pat = re.compile(rf"^\s*SITE\s+{re.escape(t.site_name)}\s*$", re.M)
    if any(pat.search(Path(p).read_text(errors="replace")) for p in lefs):
        return list(lefs)
    p = work / f"{t.site_name}.lef"
    p.write_text("\n".join([
        "# written by block/run.py from template/template.yaml (site of the 3.3 V row)",
        "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
        f"SITE {t.site_name}", "  CLASS CORE ;", "  SYMMETRY Y ;",
        f"  SIZE {t.site_width} BY {t.height} ;", f"END {t.site_name}", "END LIBRARY", ""]))
    return [p] + list(lefs)


def extract(odb: Path, rules: Path, spef: Path, log: Path, timeout_s: float | None = None) -> None:
    """OpenRCX (openroad, block/extract.tcl) with the RC rule file ``rules``: SPEF ``spef``. Raises
    RuntimeError with one line on a failed run, on a run that meets its hang guard (``timeout_s``,
    default signoff/proc.py HANG_GUARD_S["openroad"]; the run is killed) and on a log without nets."""
    import os
    import subprocess

    from signoff import proc

    env = dict(os.environ, UNLEAK_BLOCK_ODB=str(odb), UNLEAK_RCX_RULES=str(rules), UNLEAK_SPEF=str(spef))
    try:
        with open(log, "w") as fh:
            rc = proc.run_tool("openroad", ["openroad", "-no_init", "-no_splash", "-exit", str(EXTRACT_TCL)],
                               timeout_s, env=env, cwd=Path(log).parent, stdout=fh,
                               stderr=subprocess.STDOUT).returncode
    except proc.ToolError as e:
        raise RuntimeError(f"extraction with {Path(rules).name}: {e}; log {log}") from None
    text = Path(log).read_text(errors="replace")
    if rc != 0 or "unleak: extraction done" not in text or not spef.is_file() or spef.stat().st_size == 0:
        raise RuntimeError(f"extraction with {rules.name} failed (exit {rc}); log {log}")
    m = re.search(r"\[INFO RCX-0045\] Extract (\d+) nets", text)
    if not m or int(m.group(1)) == 0:
        raise RuntimeError(f"extraction log {log} reports no extracted nets")


def worst_counts(counts: dict[str, int], n: int = 8) -> str:
    """The n DRC categories with the most errors, greatest first (ties in category name order)."""
    top = sorted(counts.items(), key=lambda kv: (-kv[1], kv[0]))[:n]
    return ", ".join(f"{k} {v}" for k, v in top if v > 0)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m block.run", description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, help="run folder (inputs and outputs)")
    ap.add_argument("--gds", help="cell GDS (default RUN/gds/unleak_hv.gds)")
    ap.add_argument("--lef", action="append", help="cell or library LEF (repeatable; default RUN/lef/unleak_hv.lef)")
    ap.add_argument("--liberty-dir", help="folder of unleak_hv_<liberty_name>.lib (default RUN/lib)")
    ap.add_argument("--cell-dir", help="folder of cells/<cell>/<cell>.cdl (default cells/)")
    a = ap.parse_args(argv)
    run_dir = Path(a.run).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    work = run_dir / "block"
    if work.exists():
        shutil.rmtree(work)  # no output of an earlier run is read as this run's
    work.mkdir()
    summ = Summary(run_dir / "block_summary.txt", run_dir)
    try:
        status = _main(a, run_dir, work, summ)
    except Exception as e:  # any crash is a failure with its reason in the summary
        summ.step("crash", "FAIL", f"{type(e).__name__}: {e}")
        status = 1
    summ.note(f"elapsed: {time.monotonic() - summ.t0:.1f} s")
    summ.flush(final=True)
    print(f"unleak block: {'PASS' if summ.ok else 'FAIL'} (summary {summ.path})")
    return 0 if (summ.ok and status == 0) else 1


def _main(a, run_dir: Path, work: Path, summ: Summary) -> int:
    # ---- inputs ----
    try:
        c = cons.load()
        inp = resolve_inputs(run_dir, a, c)
    except (cons.ConstraintError, InputError, kit.KitError, netlist.NetlistError, LibraryError) as e:
        summ.step("inputs", "FAIL", str(e))
        return 1
    lefs = site_lef(inp["lefs"], work)
    summ.step("inputs", "PASS", f"gds {inp['gds']}; lef {', '.join(map(str, lefs))}; "
              + "; ".join(f"liberty {k}: {', '.join(map(str, v))}" for k, v in inp["libs"].items()))
    top = netlist.TOP
    # ---- netlist and SDC ----
    b = netlist.write(work / f"{top}.v", c["clock"]["port"])
    fo = netlist.fanout(b)
    cons.write_sdc(work / f"{top}.sdc", c)
    per = ", ".join(f"{n} {m}" for m, n in sorted(b.masters().items()))
    summ.step("netlist", "PASS", f"{len(b.insts)} instances ({per}), {len(b.inputs)} inputs, {len(b.outputs)} "
              f"outputs ({len(b.clock_outputs)} clock outputs), max fanout {max(fo.values())}")
    # ---- place and route ----
    tt = c.corners[0].name
    log = work / "pnr.log"
    try:
        cfg = pnr.config(work, lefs, inp["libs"][tt], work / f"{top}.v", work / f"{top}.sdc")
        placed = pnr.run(work, cfg, log)
        text = log.read_text(errors="replace")
        drc_rpt = work / "route_drc.rpt"
        viol, rpt_n = pnr.route_result(text, drc_rpt)
    except pnr.PnrError as e:
        summ.step("pnr", "FAIL", str(e))
        return 1
    info = pnr.summary(text)
    if viol or rpt_n:
        summ.step("pnr", "FAIL", f"router violations {viol} (log {log}); DRC report {drc_rpt} "
                  f"{'not empty' if rpt_n else 'empty'}")
        return 1
    cover = ", ".join(f"{placed.get(m, 0)} {m}" for m in [*sorted(b.masters()), netlist.tap_cell(),
                                                          *netlist.fill_cells()])
    summ.step("pnr", "PASS", f"{info}; rows covered site by site: {cover}; router violations 0 (log {log})")
    # ---- merge ----
    merged = work / f"{top}.gds"
    try:
        m = merge.merge(work / f"{top}.def", [kit.kit_file(kit.TECH_LEF)] + lefs, inp["gds"], merged)
    except merge.MergeError as e:
        summ.step("merge", "FAIL", str(e))
        return 1
    summ.step("merge", "PASS", f"{merged}: {m['instances']} instances of {', '.join(m['masters'])}, {m['pins']} pins")
    status = 0
    # ---- DRC: the project's kit DRC gate (signoff.drc: run_drc.py --no_density, extra rules on) ----
    d = sdrc.run(merged, top, work / "drc")
    worst = worst_counts(d.counts)
    summ.step("drc", "PASS" if d.passed else "FAIL",
              f"signoff.drc (run_drc.py --no_density, exit code {d.exit_code}): {len(d.categories)} rule categories "
              f"(expected {d.expected_n}, missing {len(d.missing)}), {d.items} errors"
              + (f" ({worst})" if worst else "") + ("; " + "; ".join(d.errors) if d.errors else "")
              + f" (summary {d.run_dir / 'drc_summary.txt'})")
    # ---- LVS ----
    try:
        from template import template as _t

        sch = lvs.schematic(work / f"{top}.def", inp["cell_dir"], round(_t.load().height * 1000),
                            work / f"{top}.lvs.cdl")
        r = lvs.run(merged, top, sch, inp["cell_dir"], work / "lvs")
        bad = [f"{a}/{b}: {s}" for a, b, s in r.circuits if s != "Match"] + r.errors
        summ.step("lvs", "PASS" if r.passed else "FAIL",
                  f"signoff.lvs (run_lvs.py --run_mode=deep, strict ports, exit code {r.exit_code}): "
                  + ("netlists match" if r.passed else "; ".join(bad) or "no match verdict")
                  + f" (summary {r.run_dir / 'lvs_summary.txt'})")
    except (lvs.LvsError, lvs.gate.LvsError, merge.MergeError) as e:
        summ.step("lvs", "FAIL", str(e))
    # ---- extraction and STA per corner ----
    for corner in c.corners:
        name = f"sta_{corner.name}"
        spef = work / f"{top}.{corner.name}.spef"
        try:
            extract(work / f"{top}.odb", inp["rc_rules"][corner.name], spef, work / f"extract_{corner.name}.log")
            slog = work / f"sta_{corner.name}.log"
            text = sta.run(corner.name, inp["libs"][corner.name], work / f"{top}.routed.v", top,
                           work / f"{top}.sdc", spef, slog, clock=(b.clock_port, b.clock_outputs))
            res = sta.judge(text, c["limits"], [pnr.SETTINGS["power_net"], pnr.SETTINGS["ground_net"]],
                            b.clock_port, b.clock_outputs)
            (work / f"sta_{corner.name}_worst.txt").write_text(sta.short_report(text))
            det = (f"RC {Path(corner.rc_rules).name}; worst setup slack {res['worst_setup']:.4f} ns, "
                   f"worst hold slack {res['worst_hold']:.4f} ns, max slew slack "
                   f"{res['limits']['max slew']['slack']:.4f} ns, max cap slack "
                   f"{res['limits']['max capacitance']['slack']:.4f} pF, max fanout slack "
                   f"{res['limits']['max fanout']['slack']:g}")
            clk = res["clock"]
            worst_dcd = max(clk, key=lambda o: (abs(clk[o]["difference"]), o))
            det += (f"; clock arrival (lines below: delay from {b.clock_port}'s rising edge, rise, and falling edge, "
                    f"fall, to each of {len(clk)} clock outputs, latest path with the late cell derate): largest "
                    f"|rise - fall| {abs(clk[worst_dcd]['difference']):.4f} ns at {worst_dcd}")
            summ.step(name, "PASS" if res["pass"] else "FAIL", det + ("" if res["pass"] else "; " + "; ".join(res["fails"])))
            for out in b.clock_outputs:
                summ.note(sta.clock_line(out, corner.name, clk[out]))
        except (sta.StaError, RuntimeError) as e:
            summ.step(name, "FAIL", str(e))
    return status


if __name__ == "__main__":
    sys.exit(main())
