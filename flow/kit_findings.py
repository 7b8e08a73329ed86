"""The deck's findings on the kit's own cell libraries, per rule and per cell, as one markdown file.

    python -m flow.kit_findings --deck RUN/deck [--rules ring,...] [--out FILE]

The unleak specification, section "Proof": "The decks also run on the kit's sg13g2_stdcell and
sg13g2_io; those findings are reported, not required to be zero." flow/library.py runs the deck on
both kit GDS files into RUN/deck/kit_<lib>.{lyrdb,summary.txt}; this step, run after those, reads
both summaries with unleak.report.read_summary and writes RUN/deck/kit_findings.md (or FILE):
  - per library, a table: rule | verdict | markers | cells with markers | cells judged;
  - per library and rule, the cells with markers, one line each with its marker count
    (`- CELL: markers=N`; `- none` when no cell has one).
The rules are those asked (--rules, ids separated by commas; default: unleak.rules.BUILT, the rules
built in this release, in the specification's order).

It stops with one line on stdout and exit 2, writing nothing (an earlier file of the same name is
removed first), when a summary is missing or does not parse, or a rule asked did not run in it (not
listed as run, or its verdict is ERROR: a rule that could not judge the kit cells has no findings to
report). The marker counts themselves are reported, never judged: exit 0 whatever they are.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from flow.library import KIT_LIBS
from unleak import report, rules

LIBS = tuple(KIT_LIBS)     # the kit libraries flow/library.py runs the deck on
OUT_NAME = "kit_findings.md"
EXIT_FAIL = 2


class FindingsError(RuntimeError):
    """The findings cannot be written in full; the message is one line."""


def summary_path(deck: Path, lib: str) -> Path:
    return deck / f"kit_{lib}.summary.txt"


def read_lib(deck: Path, lib: str, asked: list[str]) -> dict:
    """The summary of the deck on `lib`, checked to hold every rule of `asked` as run (PASS or FAIL)."""
    p = summary_path(deck, lib)
    try:
        s = report.read_summary(p, rules.RULE_IDS)
    except report.ReportError as e:
        raise FindingsError(report.one_line(e)) from None
    for rid in asked:
        r = s["rules"].get(rid)
        if r is None or r["verdict"] not in ("pass", "fail"):
            state = "not listed" if r is None else r["verdict"].upper()
            raise FindingsError(f"{p}: rule '{rid}' asked but not run there ({state})")
    return s


def lib_table(lib: str, s: dict, asked: list[str], summary_name: str) -> list[str]:
    lines = [f"## {lib}", "",
             f"From {summary_name}: GDS {s['header']['gds']}; {s['header']['version']}; "
             f"rule file {s['header']['rule file']}; cells not judged: {s['cells_not_judged']}.", "",
             "| rule | verdict | markers | cells with markers | cells judged |",
             "|---|---|---:|---:|---:|"]
    for rid in asked:
        r, cells = s["rules"][rid], s["cells_of"][rid]
        hit = sum(1 for c in cells.values() if c["markers"])
        lines.append(f"| {rid} | {r['verdict'].upper()} | {r['markers']} | {hit} | {len(cells)} |")
    lines.append("")
    for rid in asked:
        cells = s["cells_of"][rid]
        hit = [(c, v["markers"]) for c, v in cells.items() if v["markers"]]
        lines.append(f"### {lib}, rule {rid}: cells with markers ({len(hit)} of {len(cells)})")
        lines.append("")
        lines += [f"- {c}: markers={n}" for c, n in hit] or ["- none"]
        lines.append("")
    return lines


def findings_text(deck: Path, asked: list[str]) -> str:
    summaries = {lib: read_lib(deck, lib, asked) for lib in LIBS}
    lines = ["# The deck on the kit's cell libraries: findings per rule and per cell", "",
             'The unleak specification, section "Proof": the decks also run on the kit\'s sg13g2_stdcell and '
             "sg13g2_io; those findings are reported, not required to be zero.", "",
             f"Run folder: {deck.resolve().parent}. Rules: {', '.join(asked)}. Written by flow/kit_findings.py "
             f"from {', '.join(summary_path(deck, lib).name for lib in LIBS)} (unleak.report.read_summary); "
             "cells in the order of each summary.", ""]
    for lib, s in summaries.items():
        lines += lib_table(lib, s, asked, summary_path(deck, lib).name)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--deck", required=True, type=Path, help="the run folder's deck folder (RUN/deck)")
    ap.add_argument("--rules", help="rule ids separated by commas (default: the rules built, unleak.rules.BUILT)")
    ap.add_argument("--out", type=Path, help=f"output file (default: DECK/{OUT_NAME})")
    a = ap.parse_args(argv)
    out = a.out or a.deck / OUT_NAME
    try:
        if out.exists():
            out.unlink()
        try:
            asked = rules.parse_names(a.rules, "--rules") if a.rules is not None else list(rules.BUILT)
        except Exception as e:
            raise FindingsError(report.one_line(e)) from None
        if not asked:
            raise FindingsError("no rule asked (unleak.rules.BUILT is empty)")
        text = findings_text(a.deck, asked)
        tmp = out.with_name(out.name + ".part")
        tmp.write_text(text)
        tmp.replace(out)
    except (FindingsError, OSError) as e:
        print(f"kit_findings: error: {report.one_line(e)}")
        return EXIT_FAIL
    print(f"kit_findings: {out} ({', '.join(asked)} on {', '.join(LIBS)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
