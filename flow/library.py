"""Build the library and run the deck on it, into one run folder.

    python -m flow.library --run runs/main [--jobs 8]

Phases, each after the one before; the steps of a phase run in parallel:
  1. cells:   generators.build -> RUN/gds (cells, arrays)
  2. views:   signoff.lef -> RUN/lef/unleak_hv.lef; signoff.charlib assembles RUN/lib (per corner);
              signoff.kit_xor: no cell equal to a kit cell -> RUN/kit_xor.txt
  3. deck:    unleak, asked for the rules built in this release (--rules-only, from
              unleak.rules.BUILT), rule modes full and partial: on the whole unleak_hv.gds with no
              --cell (every cell whose tree holds Activ; the fill cells, which hold none, listed as
              not judged) -> RUN/deck/unleak_hv.<mode>.{lyrdb,summary.txt}; on each fill cell's own GDS
              (nothing to judge: a pass with 0 n+ regions stated) -> RUN/deck/<fill>.<mode>.{...};
              unleak on every Activ cell of the kit's sg13g2_stdcell and sg13g2_io GDS ->
              RUN/deck/kit_<lib>.{lyrdb,summary.txt} (the unleak specification, section "Proof": those
              findings are reported, not required to be zero, so exit 1 (violations) is accepted
              there; a bad input or rule error is not);
              block.run: the routed block with its DRC, LVS and STA -> RUN/block, RUN/block_summary.txt;
              signoff.balance: the clock buffers' balance gate on RUN/lib -> RUN/balance.txt (fails while
              config/library.yaml marks no cell clock: true: a gate with nothing to judge is not a pass);
              signoff.cell_table: the README cell table from RUN/lib and RUN/lef -> RUN/cell_table.md
  4. reports: flow.kit_findings: the deck's findings on the two kit libraries per rule and per cell,
              from RUN/deck/kit_<lib>.summary.txt -> RUN/deck/kit_findings.md
Writes RUN/library_summary.txt: one line per step with its verdict, exit code and seconds.
A step that fails, or whose outputs are missing, fails the run (exit 1).
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from unleak import library

ROOT = Path(__file__).resolve().parent.parent
CELLS = library.names()            # config/library.yaml
MODES = ("full", "partial")
# Cells that hold no Activ: judged on their own GDS (RUN/gds/<cell>.gds), where they have nothing to judge.
FILL_CELLS = library.names("fill")


@dataclass
class Step:
    name: str
    cmd: list[str]
    outputs: list[Path] = field(default_factory=list)
    ok_codes: tuple[int, ...] = (0,)
    accepted: str = "findings reported, not required to be zero"   # what an accepted non-zero exit means


def phases(run: Path) -> list[list[Step]]:
    py = sys.executable
    gds = run / "gds"
    lef = run / "lef" / "unleak_hv.lef"
    lib = run / "lib"
    deck = run / "deck"
    cells = [
        Step("cells", [py, "-m", "generators.build", "--out", str(gds)],
             [gds / "unleak_hv.gds", gds / "arrays.gds"] + [gds / f"{c}.gds" for c in CELLS]),
    ]
    views = [
        Step("lef", [py, "-m", "signoff.lef", "--gds", str(gds / "unleak_hv.gds"), "--out", str(lef)], [lef]),
        Step("liberty", [py, "-m", "signoff.charlib", "--assemble", "--out", str(lib)], []),
        Step("kit_xor", [py, "-m", "signoff.kit_xor", "--gds", str(gds / "unleak_hv.gds"),
                         "--out", str(run / "kit_xor.txt")], [run / "kit_xor.txt"]),
    ]
    decks = []
    asked = ",".join(built_rules())
    rules_file = str(ROOT / "config" / "unleak.yaml")
    for m in MODES:
        name = f"unleak_hv.{m}"
        decks.append(Step(
            f"deck {name}",
            [py, "-m", "unleak", "--gds", str(gds / "unleak_hv.gds"), "--rules", rules_file, "--rules-only", asked,
             "--mode", m, "--out", str(deck), "--name", name, "--lef", str(lef)]
            + [a for c in CELLS for a in ("--cdl", str(ROOT / "cells" / c / f"{c}.cdl"))],
            [deck / f"{name}.lyrdb", deck / f"{name}.summary.txt"]))
        for c in FILL_CELLS:
            name = f"{c}.{m}"
            decks.append(Step(
                f"deck {name}",
                [py, "-m", "unleak", "--gds", str(gds / f"{c}.gds"), "--rules", rules_file, "--rules-only", asked,
                 "--mode", m, "--out", str(deck), "--name", name, "--lef", str(lef),
                 "--cdl", str(ROOT / "cells" / c / f"{c}.cdl")],
                [deck / f"{name}.lyrdb", deck / f"{name}.summary.txt"]))
    decks.insert(0, Step("block", [py, "-m", "block.run", "--run", str(run)], [run / "block_summary.txt"]))
    # after the Liberty step (RUN/lib is written in the views phase)
    # exit 1 (points out of balance) is a finding reported in RUN/balance.txt and judged per cell and
    # corner by tests/test_06_balance.py; exit 2 (nothing judged, a missing or garbled file) fails here
    decks.append(Step("balance", [py, "-m", "signoff.balance", "--lib-dir", str(lib), "--out", str(run / "balance.txt")],
                      [run / "balance.txt"], ok_codes=(0, 1),
                      accepted="points out of balance reported in balance.txt, judged per clock cell and corner "
                               "by tests/test_06_balance.py"))
    decks.append(Step("cell_table", [py, "-m", "signoff.cell_table", "--lib-dir", str(lib), "--lef", str(lef),
                                     "--out", str(run / "cell_table.md")], [run / "cell_table.md"]))
    for lib, rel in KIT_LIBS.items():
        kgds = kit_gds(rel)
        name = f"kit_{lib}"
        decks.append(Step(
            f"deck {name} (report)",
            [py, "-m", "unleak", "--gds", str(kgds), "--rules", rules_file, "--rules-only", asked,
             "--out", str(deck), "--name", name],
            [deck / f"{name}.lyrdb", deck / f"{name}.summary.txt"], ok_codes=(0, 1)))
    # after the deck runs on the kit's libraries (phase 3), whose summaries it reads
    reports = [Step("kit_findings", [py, "-m", "flow.kit_findings", "--deck", str(deck), "--rules", asked],
                    [deck / "kit_findings.md"])]
    return [cells, views, decks, reports]


KIT_LIBS = {
    "sg13g2_stdcell": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "sg13g2_io": "libs.ref/sg13g2_io/gds/sg13g2_io.gds",
}


def kit_gds(rel: str) -> Path:
    from unleak.kit import kit_file
    return kit_file(rel)


def built_rules() -> list[str]:
    """The rules the deck runs are asked for by name: those built in this release."""
    from unleak.rules import BUILT
    return list(BUILT)


def run_step(step: Step, logdir: Path) -> tuple[Step, int, float, str]:
    t0 = time.monotonic()
    log = logdir / (step.name.replace(" ", "_") + ".log")
    with log.open("w") as fh:
        rc = subprocess.call(step.cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)
    missing = [str(p) for p in step.outputs if not p.is_file()]
    note = ""
    if rc in step.ok_codes and rc != 0:
        note = f"exit {rc} accepted: {step.accepted}; "
        rc = 0
    if rc == 0 and missing:
        rc, note = 3, "missing output: " + ", ".join(missing) + "; "
    return step, rc, time.monotonic() - t0, note + f"log {log}"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, type=Path)
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    run = a.run.resolve()
    logdir = run / "logs"
    logdir.mkdir(parents=True, exist_ok=True)
    lines, ok = [], True
    for phase in phases(run):
        with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            results = list(ex.map(lambda s: run_step(s, logdir), phase))
        for step, rc, secs, note in results:
            verdict = "pass" if rc == 0 else "FAIL"
            ok &= rc == 0
            line = f"{verdict:4}  {step.name:24} exit {rc:3}  {secs:7.1f} s  {note}"
            lines.append(line)
            print(line, flush=True)
        if not ok:
            lines.append("stopped: a step of this phase failed; later phases not run")
            print(lines[-1])
            break
    (run / "library_summary.txt").write_text("\n".join(lines) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
