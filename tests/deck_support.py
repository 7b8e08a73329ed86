"""Shared helpers of the deck's rule tests: one deck run through the command line's own entry, and
the markers it wrote (summary lines, .lyrdb boxes)."""
from __future__ import annotations

from pathlib import Path

from unleak import cli, report, rules
from unleak.db import rdb


def run_deck(gds: Path, cells, out: Path, *, rules_file: Path, rules_only: str, name: str = "run",
             mode: str | None = None) -> tuple[int, dict | None, Path]:
    """unleak on `cells` of `gds` (in this process): (exit code, parsed summary or None, .lyrdb path)."""
    argv = ["--gds", str(gds), "--rules", str(rules_file), "--rules-only", rules_only, "--out", str(out),
            "--name", name]
    if mode is not None:
        argv += ["--mode", mode]
    for c in cells:
        argv += ["--cell", c]
    rc = cli.main(argv)
    summ = out / f"{name}.summary.txt"
    parsed = report.read_summary(summ, rules.RULE_IDS) if summ.exists() else None
    return rc, parsed, out / f"{name}.lyrdb"


def markers(out: Path, name: str = "run") -> list[str]:
    """The summary's marker lines, stripped."""
    text = (out / f"{name}.summary.txt").read_text()
    return [ln.strip() for ln in text.splitlines() if ln.strip().startswith("marker ")]


def marker_boxes(lyrdb: Path) -> list[list]:
    """Per marker item of the .lyrdb, the boxes (um) of its polygons."""
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    return [[v.polygon().bbox() for v in it.each_value() if v.is_polygon()] for it in db.each_item()]
