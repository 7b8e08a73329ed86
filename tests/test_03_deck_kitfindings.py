"""Level 3, deck: RUN/deck/kit_findings.md, the deck's findings on the kit's libraries per rule and per
cell (flow/kit_findings.py, a step of `python -m flow.library` after the deck runs on the kit's GDS).

The unleak specification, section "Proof": "The decks also run on the kit's sg13g2_stdcell and
sg13g2_io; those findings are reported, not required to be zero." The file is read back here with a
parser of its own and compared with the summaries it came from (unleak.report.read_summary): per
library and rule the verdict, the marker count, the cells with markers and the cells judged; per cell
the marker count; the table's rules are unleak.rules.BUILT in that order. That comparison runs on the
run folder (UNLEAK_RUN) and on summaries written here by the deck's own writer
(unleak.report.summary_text) with unequal counts per rule and per cell, cells with no marker among
them. A missing summary, a garbled one (cut short, a count changed), a rule asked that did not run
and a rule whose verdict is ERROR each stop the module with one line and a non-zero exit, and leave
no kit_findings.md behind.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from cells_support import PY, ROOT, env
from flow import kit_findings as kf
from flow import library as fl
from unleak import report, rules
from unleak.result import ERROR, CellOutcome, Marker, RuleOutcome

CELLS = {"sg13g2_stdcell": ["a_cell", "b_cell", "c_cell", "d_cell"],
         "sg13g2_io": ["pad_in", "pad_out", "pad_vdd"]}


def parse_findings(text: str) -> dict:
    """{lib: {'table': [(rule, verdict, markers, with, judged)], 'cells': {rule: {cell: n}},
    'heads': {rule: (with, judged)}}}"""
    out: dict = {}
    lib = None
    rule = None
    for ln in text.splitlines():
        if m := re.fullmatch(r"## (\S+)", ln):
            lib = m.group(1)
            assert lib not in out, f"library {lib} twice"
            out[lib] = {"table": [], "cells": {}, "heads": {}}
            rule = None
        elif m := re.fullmatch(r"\| (\S+) \| (PASS|FAIL) \| (\d+) \| (\d+) \| (\d+) \|", ln):
            out[lib]["table"].append((m.group(1), m.group(2).lower(), *map(int, m.group(3, 4, 5))))
        elif m := re.fullmatch(r"### (\S+), rule (\S+): cells with markers \((\d+) of (\d+)\)", ln):
            assert m.group(1) == lib
            rule = m.group(2)
            assert rule not in out[lib]["cells"], f"{lib} rule {rule} twice"
            out[lib]["cells"][rule] = {}
            out[lib]["heads"][rule] = (int(m.group(3)), int(m.group(4)))
        elif m := re.fullmatch(r"- (\S+): markers=(\d+)", ln):
            assert rule is not None and m.group(1) not in out[lib]["cells"][rule]
            out[lib]["cells"][rule][m.group(1)] = int(m.group(2))
        elif ln == "- none":
            assert rule is not None and not out[lib]["cells"][rule]
    return out


def assert_agrees(deck: Path, asked: list[str]) -> dict:
    got = parse_findings((deck / kf.OUT_NAME).read_text())
    assert list(got) == list(kf.LIBS) == list(fl.KIT_LIBS)
    for lib in kf.LIBS:
        s = report.read_summary(deck / f"kit_{lib}.summary.txt", rules.RULE_IDS)
        g = got[lib]
        assert [row[0] for row in g["table"]] == asked, f"{lib}: table rules {[r[0] for r in g['table']]}"
        assert list(g["cells"]) == asked
        for rid, verdict, markers, with_m, judged in g["table"]:
            r, cells = s["rules"][rid], s["cells_of"][rid]
            want = {c: v["markers"] for c, v in cells.items() if v["markers"]}
            assert (verdict, markers) == (r["verdict"], r["markers"]), (lib, rid)
            assert (with_m, judged) == (len(want), len(cells)) == g["heads"][rid], (lib, rid)
            assert g["cells"][rid] == want, (lib, rid)
            assert list(g["cells"][rid]) == [c for c in s["cells"] if c in want]
            assert sum(g["cells"][rid].values()) == markers
    return got


# --- summaries written by the deck's own writer --------------------------------------------------------

def marker_counts(lib: str, rid: str) -> dict[str, int]:
    """Unequal counts per rule and per cell, some cells with none: (rule index + 1) x cell index,
    plus one more for the library's last cell."""
    k = rules.RULE_IDS.index(rid) + 1
    cells = CELLS[lib]
    return {c: k * i + (i == len(cells) - 1) for i, c in enumerate(cells)}


def write_summary(deck: Path, lib: str, asked: list[str], error_rule: str | None = None) -> Path:
    outcomes = []
    for rid, number, mod in rules.CATALOGUE:
        sect = rules.section(number, rid)
        if rid not in asked:
            outcomes.append(RuleOutcome(rid, number, sect, not_run_reason="not asked here", asked=False,
                                        built=mod is not None))
            continue
        o = RuleOutcome(rid, number, sect, text=f"text of {rid}")
        for c, n in marker_counts(lib, rid).items():
            if rid == error_rule and c == CELLS[lib][0]:
                o.cells.append(CellOutcome(c, ERROR, error="could not judge"))
                continue
            o.cells.append(CellOutcome(c, "fail" if n else "pass", [Marker(f"marker {i} of {c}") for i in range(n)]))
        outcomes.append(o)
    text = report.summary_text(
        outcomes, gds=deck / f"{lib}.gds", cells=CELLS[lib], cell_selection="every cell", cells_not_judged="none",
        rules_file=ROOT / "config" / "unleak.yaml", rules_asked=f"{', '.join(asked)} (command line)",
        kit="ihp-sg13g2", kit_dir=deck, cdl=[], lef=[], layers_absent="none", blind={},
        lyrdb_name=f"kit_{lib}.lyrdb")
    p = deck / f"kit_{lib}.summary.txt"
    report.write_summary(p, text)
    report.read_summary(p, rules.RULE_IDS)   # the writer's own output reads back
    return p


@pytest.fixture
def deck(tmp_path) -> Path:
    d = tmp_path / "deck"
    d.mkdir()
    for lib in kf.LIBS:
        write_summary(d, lib, list(rules.BUILT))
    return d


def run_module(deck: Path, *more: str) -> subprocess.CompletedProcess:
    return subprocess.run([PY, "-m", "flow.kit_findings", "--deck", str(deck), *more], cwd=ROOT, env=env(),
                          capture_output=True, text=True)


def fails_with_one_line(p: subprocess.CompletedProcess, deck: Path, needle: str) -> None:
    both = p.stdout + p.stderr
    assert p.returncode != 0, both
    assert both.count("\n") == 1 and both.startswith("kit_findings: error: "), both
    assert needle in both, both
    assert not (deck / kf.OUT_NAME).exists(), "a failed run left kit_findings.md"


def test_findings_agree_with_written_summaries(deck):
    p = run_module(deck)
    assert p.returncode == 0, p.stdout + p.stderr
    got = assert_agrees(deck, list(rules.BUILT))
    # the counts are those written, cells with none left out of the per-cell lines
    for lib in kf.LIBS:
        for rid in rules.BUILT:
            want = {c: n for c, n in marker_counts(lib, rid).items() if n}
            assert got[lib]["cells"][rid] == want and len(want) < len(CELLS[lib])


def test_table_rules_are_the_built_ones(deck):
    assert run_module(deck).returncode == 0
    got = parse_findings((deck / kf.OUT_NAME).read_text())
    for lib in kf.LIBS:
        assert [row[0] for row in got[lib]["table"]] == rules.BUILT


@pytest.mark.parametrize("lib", kf.LIBS)
def test_missing_summary_fails(deck, lib):
    (deck / kf.OUT_NAME).write_text("an earlier run's findings\n")
    (deck / f"kit_{lib}.summary.txt").unlink()
    fails_with_one_line(run_module(deck), deck, f"kit_{lib}.summary.txt")


@pytest.mark.parametrize("how", ["cut", "count", "cell"])
def test_garbled_summary_fails(deck, how):
    p = deck / "kit_sg13g2_io.summary.txt"
    text = p.read_text()
    if how == "cut":
        text = text[: len(text) // 2]
    elif how == "count":      # a rule's marker count that is not the sum over its cells
        text = re.sub(r"^(rule \S+: FAIL markers=)(\d+)$", lambda m: m.group(1) + str(int(m.group(2)) + 1), text,
                      count=1, flags=re.M)
    else:                     # a cell line the reader does not understand
        text = re.sub(r"^  cell (\S+): ", r"  cel \1: ", text, count=1, flags=re.M)
    p.write_text(text)
    fails_with_one_line(run_module(deck), deck, "kit_sg13g2_io.summary.txt")


def test_rule_asked_not_run_fails(deck):
    not_built = [r for r in rules.RULE_IDS if r not in rules.BUILT]
    fails_with_one_line(run_module(deck, "--rules", ",".join([*rules.BUILT, not_built[0]])), deck,
                        f"rule '{not_built[0]}' asked but not run there")


def test_rule_with_error_verdict_fails(deck):
    write_summary(deck, "sg13g2_stdcell", list(rules.BUILT), error_rule=rules.BUILT[0])
    fails_with_one_line(run_module(deck), deck, f"rule '{rules.BUILT[0]}' asked but not run there (ERROR)")


def test_flow_step_after_the_kit_deck_runs(tmp_path):
    phases = fl.phases(tmp_path)
    where = {s.name: i for i, phase in enumerate(phases) for s in phase}
    assert all(where["kit_findings"] > where[f"deck kit_{lib} (report)"] for lib in fl.KIT_LIBS)
    step = [s for phase in phases for s in phase if s.name == "kit_findings"][0]
    assert step.outputs == [tmp_path / "deck" / kf.OUT_NAME]
    assert step.cmd[step.cmd.index("--rules") + 1] == ",".join(rules.BUILT)
    assert step.ok_codes == (0,)


# --- the run folder --------------------------------------------------------------------------------

def test_run_folder_findings_agree_with_the_summaries(run_dir):
    got = assert_agrees(run_dir / "deck", list(rules.BUILT))
    for lib in kf.LIBS:
        print(f"kit {lib}: " + ", ".join(f"{r[0]} {r[1]} markers={r[2]} in {r[3]} of {r[4]} cells"
                                         for r in got[lib]["table"]))
