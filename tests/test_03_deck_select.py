"""Level 3, deck: which rules a run judges, which cells, and what it does with absent layers.

Rules asked (unleak/rules/__init__.py, unleak/cli.py): --rules-only or the rule file's `run` key. A
run that did not run a rule asked is never a pass: asking for a rule not built stops with one line
(exit 2) before judging; the summary lists every other rule as NOT ASKED (built) or NOT BUILT; exit
0 only when every rule asked ran and passed. Rule lvs_taps (rule 6, not built in this release) is the
example of a rule not built. The NOT ASKED and one-of-two-rules cases put a stand-in module for rule
narrow into the catalogue of this test's own process (monkeypatch; the product's catalogue on disk is
unchanged), so that its verdict is set by the test.
Cells (the unleak specification, section "Inputs"; unleak/layout.py): with no --cell, every cell whose
tree holds Activ (tests/cases/deck/make_cases.py, case tree); a GDS whose cells hold no Activ has
its top cells judged with nothing to judge. A layer absent from the GDS is stated with what each
rule could not see; a GDS holding none of the kit's device layers is bad input (one line, exit 2).
The summary reader refuses a summary with a rule missing or a line it does not understand.
"""
from __future__ import annotations

import copy
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from unleak import cli, report, rules
from unleak.db import kdb
from unleak.layout import DEVICE_LAYERS
from unleak.result import ERROR, FAIL, PASS, CellOutcome, Marker, RuleOutcome, Value
from unleak.rules.ring import NO_TEXT
from cells_support import load_module, ring_cases, setup_env

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "config" / "unleak.yaml"
FAULTS = ROOT / "tests" / "faults"

setup_env()
CASES = ring_cases()
DECK_CASES = load_module(ROOT / "tests" / "cases" / "deck" / "make_cases.py")
NOT_BUILT = [rid for rid in rules.RULE_IDS if rid not in rules.BUILT]


@pytest.fixture(scope="module")
def deck_cases(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("deck_cases")
    for name in DECK_CASES.CASES:
        DECK_CASES.write_case(name, d)
    return d


def run(capsys, *argv) -> tuple[int, str]:
    rc = cli.main([str(a) for a in argv])
    return rc, capsys.readouterr().err


def one_line_error(rc: int, err: str, needle: str) -> None:
    assert rc == 2, err
    assert err.startswith("unleak: error: ") and err.count("\n") == 1, err
    assert needle in err, err


def rule_file(tmp_path: Path, **changes) -> Path:
    d = yaml.safe_load(RULES.read_text())
    d.update(copy.deepcopy(changes))
    p = tmp_path / "rules.yaml"
    p.write_text(yaml.safe_dump(d))
    return p


def closed(ring_case_dir) -> Path:
    return CASES.write_case("closed", ring_case_dir)[0]


# --- rules asked ------------------------------------------------------------------------------------

def test_default_run_is_not_a_pass(ring_case_dir, tmp_path, capsys):
    """Nothing asked: the project's rule file says `run: all`, which asks for rules not built; the run
    stops with one line naming them, before reading the GDS, and writes no report."""
    assert yaml.safe_load(RULES.read_text())["run"] == "all"
    rc, err = run(capsys, "--gds", closed(ring_case_dir), "--rules", RULES, "--out", tmp_path, "--name", "r")
    one_line_error(rc, err, "rules asked but not built in this release: " + ", ".join(NOT_BUILT))
    assert "rule file run: all" in err
    assert not list(tmp_path.glob("r.*"))
    # before judging anything: the same line for a GDS that does not exist
    rc, err = run(capsys, "--gds", tmp_path / "absent.gds", "--rules", RULES, "--out", tmp_path)
    one_line_error(rc, err, "rules asked but not built")


def test_default_run_through_python_m_unleak(ring_case_dir, tmp_path):
    p = subprocess.run([sys.executable, "-m", "unleak", "--gds", str(closed(ring_case_dir)), "--out", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and "not built" in p.stderr, p.stdout + p.stderr


@pytest.mark.parametrize("asked,unbuilt", [("ring,lvs_taps", "lvs_taps"), ("lvs_taps", "lvs_taps"),
                                           ("all", ", ".join(NOT_BUILT)), ("antenna,ring", "antenna")])
def test_asking_a_rule_not_built_exits_with_one_line(asked, unbuilt, ring_case_dir, tmp_path, capsys):
    rc, err = run(capsys, "--gds", closed(ring_case_dir), "--rules-only", asked, "--out", tmp_path, "--name", "r")
    one_line_error(rc, err, f"rules asked but not built in this release: {unbuilt} (asked by command line --rules-only")
    assert not list(tmp_path.glob("r.*"))


@pytest.mark.parametrize("asked,needle", [
    ("ring,rings", "unknown rule 'rings'"),
    ("RING", "unknown rule 'RING'"),
    ("ring,,narrow", "unknown rule ''"),
    ("", "the rules asked must be 'all' or a non-empty list"),
    ("ring,ring", "rule 'ring' is given twice"),
])
def test_rules_only_unknown_or_malformed(asked, needle, ring_case_dir, tmp_path, capsys):
    rc, err = run(capsys, "--gds", closed(ring_case_dir), "--rules-only", asked, "--out", tmp_path, "--name", "r")
    one_line_error(rc, err, f"command line --rules-only: {needle}")
    assert not list(tmp_path.glob("r.*"))


def test_rule_file_run_key_selects(ring_case_dir, tmp_path, capsys):
    rc, err = run(capsys, "--gds", closed(ring_case_dir), "--rules", rule_file(tmp_path, run=["ring"]),
                  "--out", tmp_path, "--name", "r")
    assert rc == 0, err
    s = report.read_summary(tmp_path / "r.summary.txt")
    assert s["header"]["rules asked"] == "ring (rule file run: ring)"
    assert s["rules"]["ring"]["verdict"] == "pass"


@pytest.mark.parametrize("value,needle", [
    (["ring", "lvs_taps"], "rules asked but not built in this release: lvs_taps (asked by rule file run: ring, lvs_taps"),
    (["rings"], "rule file key 'run': unknown rule 'rings'"),
    ([], "rule file key 'run': the rules asked must be 'all' or a non-empty list"),
    ("ring", "rule file key 'run': the rules asked must be 'all' or a non-empty list"),
    (["ring", "ring"], "rule file key 'run': rule 'ring' is given twice"),
    ([3], "rule file key 'run': unknown rule 3"),
])
def test_rule_file_run_key_refused(value, needle, ring_case_dir, tmp_path, capsys):
    rc, err = run(capsys, "--gds", closed(ring_case_dir), "--rules", rule_file(tmp_path, run=value),
                  "--out", tmp_path, "--name", "r")
    one_line_error(rc, err, needle)


def test_rule_file_without_run_key_is_refused(tmp_path, capsys):
    d = yaml.safe_load(RULES.read_text())
    del d["run"]
    p = tmp_path / "rules.yaml"
    p.write_text(yaml.safe_dump(d))
    rc, err = run(capsys, "--gds", tmp_path / "g.gds", "--rules", p, "--rules-only", "ring", "--out", tmp_path)
    one_line_error(rc, err, "missing key 'run'")


def test_command_line_overrides_the_rule_file(ring_case_dir, tmp_path, capsys):
    """The rule file asks for a rule not built; --rules-only ring replaces that selection."""
    rc, err = run(capsys, "--gds", closed(ring_case_dir), "--rules", rule_file(tmp_path, run=["lvs_taps"]),
                  "--rules-only", "ring", "--out", tmp_path, "--name", "r")
    assert rc == 0, err
    s = report.read_summary(tmp_path / "r.summary.txt")
    assert s["header"]["rules asked"] == "ring (command line --rules-only ring)"


def test_not_built_rules_listed_with_reason(ring_case_dir, tmp_path, capsys):
    rc, _ = run(capsys, "--gds", closed(ring_case_dir), "--rules-only", "ring", "--out", tmp_path, "--name", "r")
    assert rc == 0
    s = report.read_summary(tmp_path / "r.summary.txt")
    assert list(s["rules"]) == rules.RULE_IDS
    for rid in NOT_BUILT:
        assert s["rules"][rid]["verdict"] == "not built"
        assert s["rules"][rid]["reason"] == "not built in this release; not asked"
    assert s["header"]["result"].startswith(f"PASS (rules asked: 1, run: 1, passed: 1, failed: 0, errors: 0; "
                                            f"not asked: {len(rules.BUILT) - 1}, not built: {len(NOT_BUILT)})")


# --- a stand-in for a second built rule (this process only) -------------------------------------------

def stand_in(verdict: str):
    """A module-like stand-in for rule narrow that passes or fails every cell with one marker."""
    def check(cv, cfg, mode):
        if verdict == PASS:
            return CellOutcome(cv.name, PASS, [], {"stand-in items": 0})
        return CellOutcome(cv.name, FAIL, [Marker("stand-in marker", [cv.bbox()])], {"stand-in items": 1})
    return SimpleNamespace(
        TEXT="test stand-in for a built rule", READS=("Activ", "GatPoly"),
        blind=lambda absent: [f"{n} absent: stand-in sees nothing" for n in ("Activ", "GatPoly") if n in absent],
        values=lambda cfg, mode, src: [Value("floor", cfg.get("narrow.min_width"), "rule file narrow.min_width")],
        check=check)


@pytest.fixture()
def narrow_built(monkeypatch):
    def install(verdict: str):
        cat = [(rid, n, stand_in(verdict) if rid == "narrow" else mod) for rid, n, mod in rules.CATALOGUE]
        monkeypatch.setattr(rules, "CATALOGUE", cat)
        monkeypatch.setattr(rules, "BUILT", [rid for rid, _, mod in cat if mod is not None])
    return install


def test_built_rule_not_asked_is_listed_not_asked(narrow_built, ring_case_dir, tmp_path, capsys):
    narrow_built(PASS)
    rc, err = run(capsys, "--gds", closed(ring_case_dir), "--rules-only", "ring", "--out", tmp_path, "--name", "r")
    assert rc == 0, err
    s = report.read_summary(tmp_path / "r.summary.txt")
    assert s["rules"]["narrow"]["verdict"] == "not asked"
    assert s["rules"]["narrow"]["reason"] == "not among the rules asked: ring, by command line --rules-only ring"
    assert s["rules"]["nwell_distance"]["verdict"] == "not built"
    assert set(report.read_lyrdb(tmp_path / "r.lyrdb").categories) == {"ring"}


@pytest.mark.parametrize("case,narrow,code,result", [
    ("closed", PASS, 0, "pass"),           # both asked rules pass
    ("closed", FAIL, 1, "fail"),           # ring passes, narrow fails
    ("one_guarded", PASS, 1, "fail"),      # ring fails, narrow passes
])
def test_exit_0_only_when_every_rule_asked_passed(case, narrow, code, result, narrow_built, ring_case_dir, tmp_path,
                                                  capsys):
    narrow_built(narrow)
    gds, cell = CASES.write_case(case, ring_case_dir)
    rc, err = run(capsys, "--gds", gds, "--rules-only", "narrow,ring", "--out", tmp_path, "--name", "r")
    assert rc == code, err
    s = report.read_summary(tmp_path / "r.summary.txt")
    assert s["result"] == result and s["rules_asked"] == ["ring", "narrow"]
    assert {s["rules"]["ring"]["verdict"], s["rules"]["narrow"]["verdict"]} == ({"pass"} if code == 0 else {"pass", "fail"})
    db = report.read_lyrdb(tmp_path / "r.lyrdb")
    assert set(db.categories) == {"ring", "narrow"}


def test_overall_a_rule_asked_that_did_not_run_is_an_error():
    ran = RuleOutcome("ring", 1, "s", cells=[CellOutcome("c", PASS)])
    assert report.overall([ran]) == PASS
    assert report.overall([ran, RuleOutcome("narrow", 3, "s", not_run_reason="x", asked=True)]) == ERROR
    assert report.overall([RuleOutcome("narrow", 3, "s", not_run_reason="x", asked=True), ran]) == ERROR
    assert report.overall([ran, RuleOutcome("narrow", 3, "s", not_run_reason="x", asked=False)]) == PASS
    assert report.overall([RuleOutcome("narrow", 3, "s", not_run_reason="x", asked=False)]) == ERROR  # nothing ran


# --- the summary reader refuses what it does not understand -------------------------------------------

@pytest.fixture()
def summary_two_cells(narrow_built, ring_case_dir, tmp_path, capsys) -> Path:
    """A summary with rule ring failing one cell (one marker), narrow NOT ASKED (a stand-in), the rest
    NOT ASKED or NOT BUILT."""
    narrow_built(PASS)
    gds, _ = CASES.write_case("two_rings_one_on_signal", ring_case_dir)
    rc, err = run(capsys, "--gds", gds, "--rules-only", "ring", "--out", tmp_path, "--name", "r")
    assert rc == 1, err
    p = tmp_path / "r.summary.txt"
    report.read_summary(p)
    return p


def _edit(p: Path, old: str, new: str, count: int = 1) -> None:
    text = p.read_text()
    assert old in text, old
    p.write_text(text.replace(old, new, count))


@pytest.mark.parametrize("old,new,needle", [
    ("rule narrow: NOT ASKED (", "rule narrow: NOT ASKD (", "line not understood"),
    ("rule narrow: NOT ASKED (not among the rules asked: ring, by command line --rules-only ring)",
     "rule narrow: NOT ASKED", "line not understood"),
    ("rule narrow: NOT ASKED (not among the rules asked: ring, by command line --rules-only ring)",
     "rule narrow: NOT ASKED ()", "line not understood"),
    ("rule narrow: NOT ASKED (", "rule narrow: not asked (", "line not understood"),
    ("rule antenna: NOT BUILT (", "rule antenna: NOT BUILD (", "line not understood"),
    ("rule ring: FAIL markers=1", "rule ring: NOT ASKED (left out)", "a rule that did not run has no rule text"),
    ("rule ring: FAIL markers=1", "rule ring: PASS markers=1", "is PASS but its cells make it FAIL"),
    ("rule ring: FAIL markers=1", "rule ring: FAIL markers=2", "is not the sum over its cells"),
    ("result: FAIL", "result: PASS", "disagrees with the rules' verdicts"),
    ("rules asked: ring (", "rules asked: ring, narrow (", "was asked but is listed as NOT ASKED"),
    ("rules asked: ring (", "rules asked: narrow (", "ran but is not among the rules asked"),
    ("  could not see: ", "  could not sea: ", "line not understood"),
    ("rule narrow: NOT ASKED", "rule widths: NOT ASKED", "'narrow' is not listed"),
    ("  section: the unleak specification, section \"Rules of the deck\", rule 3 (narrow)",
     "  value: mode = full (x)", "a rule that did not run has no value"),
    ("\n    marker 1: ", "\n    note 1: ", "line not understood"),
])
def test_reader_refuses_a_garbled_summary(old, new, needle, summary_two_cells):
    _edit(summary_two_cells, old, new)
    with pytest.raises(report.ReportError, match=needle):
        report.read_summary(summary_two_cells)


@pytest.mark.parametrize("prefix,needle", [
    ("rule narrow: ", "'narrow' is not listed"),
    ("  could not see: ", "has no 'could not see' line"),
    ("    marker 1: ", "markers=1 but 0 marker lines"),
    ("layers absent: ", "header lines"),
    ("rules asked: ", "header lines"),
    ("  cell two_rings_one_on_signal: ", "line not understood"),
])
def test_reader_refuses_a_summary_with_a_line_removed(prefix, needle, summary_two_cells):
    lines = summary_two_cells.read_text().splitlines()
    i = next(i for i, ln in enumerate(lines) if ln.startswith(prefix))
    del lines[i]
    summary_two_cells.write_text("\n".join(lines) + "\n")
    with pytest.raises(report.ReportError, match=needle):
        report.read_summary(summary_two_cells)


def test_reader_refuses_an_extra_line(summary_two_cells):
    _edit(summary_two_cells, "\nend of summary", "\nnote: all fine\nend of summary")
    with pytest.raises(report.ReportError, match="line not understood"):
        report.read_summary(summary_two_cells)


# --- cells judged ----------------------------------------------------------------------------------------

def expected_activ_cells(gds: Path) -> tuple[list[str], list[str]]:
    """Cells with a shape on Activ (1/0) in them or below, by a recursive shape iterator per cell."""
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(1, 0)
    yes = sorted(c.name for c in ly.each_cell() if li is not None and not c.begin_shapes_rec(li).at_end())
    return yes, sorted(c.name for c in ly.each_cell() if c.name not in yes)


def test_no_cell_judges_exactly_the_activ_cells(deck_cases, tmp_path, capsys):
    gds = deck_cases / "tree.gds"
    yes, no = expected_activ_cells(gds)
    assert yes == sorted(c for c, a in DECK_CASES.TREE.items() if a)
    assert no == sorted(c for c, a in DECK_CASES.TREE.items() if not a)
    rc, err = run(capsys, "--gds", gds, "--rules-only", "ring", "--out", tmp_path, "--name", "r")
    assert rc == 0, err
    s = report.read_summary(tmp_path / "r.summary.txt")
    assert s["cells"] == yes
    assert s["cells_not_judged"] == f"{', '.join(no)} (no Activ in the cell or the cells it places)"
    assert s["header"]["cell selection"] == f"every cell of the GDS whose tree holds Activ ({len(yes)} of 5 cells)"
    assert list(s["cells_of"]["ring"]) == yes
    assert sorted(report.read_lyrdb(tmp_path / "r.lyrdb").cells) == yes


def test_cells_named_are_the_only_cells_judged(deck_cases, tmp_path, capsys):
    rc, err = run(capsys, "--gds", deck_cases / "tree.gds", "--cell", "mid", "--cell", "rails", "--rules-only", "ring",
                  "--out", tmp_path, "--name", "r")
    assert rc == 0, err
    s = report.read_summary(tmp_path / "r.summary.txt")
    assert s["cells"] == ["mid", "rails"] and s["header"]["cell selection"] == "command line --cell"
    assert s["cells_of"]["ring"]["rails"]["counts"]["n+ regions judged"] == 0


def test_gds_without_activ_passes_with_nothing_to_judge(deck_cases, tmp_path, capsys):
    rc, err = run(capsys, "--gds", deck_cases / "no_activ.gds", "--rules-only", "ring", "--out", tmp_path, "--name", "r")
    assert rc == 0, err
    s = report.read_summary(tmp_path / "r.summary.txt")
    assert s["cells"] == ["no_activ"] and s["result"] == "pass"
    assert s["header"]["cell selection"].startswith("no cell of the GDS holds Activ: its top cells are judged")
    ring, cells_of, unseen = s["rules"]["ring"], s["cells_of"]["ring"], s["could_not_see"]["ring"]
    assert cells_of["no_activ"]["counts"]["n+ regions judged"] == 0
    assert "Activ (1/0) absent: no n+ region to judge and no p+ ring" in unseen


# --- device layers and absent layers -------------------------------------------------------------------

@pytest.mark.parametrize("layer", DEVICE_LAYERS)
def test_one_device_layer_is_enough_to_judge(layer, deck_cases, tmp_path, capsys):
    """Just inside the refusal: one kit device layer (and a foreign layer) in the GDS is judged."""
    rc, err = run(capsys, "--gds", deck_cases / f"one_device_{layer}.gds", "--rules-only", "ring", "--out", tmp_path,
                  "--name", "r")
    assert rc in (0, 1), err
    s = report.read_summary(tmp_path / "r.summary.txt")
    assert s["cells"] == [f"one_device_{layer}"]
    assert f"{layer} (" not in s["header"]["layers absent"]


def test_no_device_layer_is_bad_input(deck_cases, tmp_path, capsys):
    rc, err = run(capsys, "--gds", deck_cases / "no_device.gds", "--rules-only", "ring", "--out", tmp_path,
                  "--name", "r")
    one_line_error(rc, err, "holds none of the kit's device layers (Activ 1/0, GatPoly 5/0")
    assert "it holds 200/0, 201/0" in err
    assert not list(tmp_path.glob("r.*"))


def fault(script: str, src: Path, cell: str, tmp_path: Path) -> Path:
    copy_ = tmp_path / f"{src.stem}.copy.gds"
    shutil.copyfile(src, copy_)
    out = tmp_path / f"{src.stem}.{script}.gds"
    p = subprocess.run([sys.executable, str(FAULTS / f"{script}.py"), str(copy_), cell, str(out)], cwd=ROOT,
                       capture_output=True, text=True, env={**os.environ})
    assert p.returncode == 0, p.stdout + p.stderr
    return out


def test_wrong_layer_map_is_bad_input(ring_case_dir, tmp_path, capsys):
    gds = fault("deck_wrong_layer_map", closed(ring_case_dir), "closed", tmp_path)
    rc, err = run(capsys, "--gds", gds, "--rules-only", "ring", "--out", tmp_path, "--name", "r")
    one_line_error(rc, err, "holds none of the kit's device layers")
    # the same through the command line with no --cell
    rc, err = run(capsys, "--gds", gds, "--rules-only", "ring", "--cell", "closed", "--out", tmp_path, "--name", "r")
    one_line_error(rc, err, "another layer map?")


@pytest.mark.parametrize("mode", ["full", "partial"])
def test_gds_without_text_fails_ring_with_the_reason(mode, ring_case_dir, tmp_path, capsys):
    """The closed, grounded ring case with its labels deleted: judged, and rule ring fails the n+
    region it guards because no net carries a name (the case with labels passes: see below)."""
    gds = fault("deck_strip_text", closed(ring_case_dir), "closed", tmp_path)
    rc, err = run(capsys, "--gds", gds, "--rules-only", "ring", "--mode", mode, "--out", tmp_path, "--name", "r")
    assert rc == 1, err
    s = report.read_summary(tmp_path / "r.summary.txt")
    ring, cells_of, unseen = s["rules"]["ring"], s["cells_of"]["ring"], s["could_not_see"]["ring"]
    assert ring["verdict"] == "fail" and ring["markers"] == 1
    assert s["header"]["layers absent"].startswith("Metal1.text (8/25)")
    assert "Metal2.text (10/25)" in s["header"]["layers absent"]
    assert "Metal1.text (8/25) absent: no Metal1 net carries a name" in unseen
    assert unseen.endswith(NO_TEXT)
    text = (tmp_path / "r.summary.txt").read_text()
    assert f"is not tied to a named net: {NO_TEXT}" in text


def test_gds_with_metal1_text_only_passes_and_says_so(ring_case_dir, tmp_path, capsys):
    """The same case with its Metal1 labels (no Metal2 at all): passes; the summary states that no
    Metal2 text, Metal2 or Via1 is in the GDS, and does not claim that no net carries a name."""
    rc, err = run(capsys, "--gds", closed(ring_case_dir), "--rules-only", "ring", "--out", tmp_path, "--name", "r")
    assert rc == 0, err
    s = report.read_summary(tmp_path / "r.summary.txt")
    ring, cells_of, unseen = s["rules"]["ring"], s["cells_of"]["ring"], s["could_not_see"]["ring"]
    assert ring["verdict"] == "pass"
    assert "Metal2.text (10/25) absent: no Metal2 net carries a name" in unseen
    assert NO_TEXT not in unseen and "Metal1.text" not in s["header"]["layers absent"]


def test_every_layer_present_says_nothing_unseen(tmp_path, capsys):
    """The kit's sg13g2_stdcell holds every layer rule ring reads: nothing is stated as unseen."""
    from unleak.kit import kit_file
    gds = kit_file("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    rc, err = run(capsys, "--gds", gds, "--cell", "sg13g2_inv_1", "--rules-only", "ring", "--out", tmp_path,
                  "--name", "r")
    assert rc in (0, 1), err
    s = report.read_summary(tmp_path / "r.summary.txt")
    assert s["could_not_see"]["ring"] == "nothing (every layer it reads holds shapes in the GDS)"
    assert s["header"]["layers absent"].startswith("none")


# --- the KLayout-side entry gets the same options ---------------------------------------------------------

KLAYOUT = shutil.which("klayout")


@pytest.mark.parametrize("extra,code,needle", [
    ([], 2, "rules asked but not built"),                     # no rules_only: the rule file's run: all
    (["-rd", "rules_only=ring,lvs_taps"], 2, "not built in this release: lvs_taps"),
    (["-rd", "rules_only=ring,rings"], 2, "unknown rule 'rings'"),
    (["-rd", "rules_only=ring"], 0, ""),                     # no cell: every cell whose tree holds Activ
])
def test_klayout_entry_rules_only_and_no_cell(extra, code, needle, deck_cases, tmp_path):
    assert KLAYOUT, "klayout is not on PATH: this check cannot run"
    gds = deck_cases / "tree.gds"
    cmd = [KLAYOUT, "-b", "-r", str(ROOT / "unleak" / "run_deck.py"), "-rd", f"gds={gds}", "-rd", f"out={tmp_path}",
           "-rd", "name=k", *extra]
    p = subprocess.run(cmd, cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == code, p.stdout + p.stderr
    if code == 2:
        assert needle in p.stderr and p.stderr.count("unleak: error: ") == 1
        assert not (tmp_path / "k.summary.txt").exists()
        return
    s = report.read_summary(tmp_path / "k.summary.txt")
    assert s["cells"] == sorted(c for c, a in DECK_CASES.TREE.items() if a)
    assert s["header"]["rule file"] == str(RULES.resolve())  # the default rule file
