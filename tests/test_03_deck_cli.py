"""Level 3, deck: the command line, the KLayout-side entry, bad inputs and the report readers.

The unleak specification, sections "Inputs" and "Outputs": bad input (missing file, a cell missing
from the GDS, a layer missing) gets a one-line error and a non-zero exit; a rule that cannot judge
is an error, never a pass; the report database and summary are read back and fail when cut short.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from unleak import cli, report, rules
from unleak.rules import ring
from cells_support import ring_cases, setup_env

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "config" / "unleak.yaml"

setup_env()
CASES = ring_cases()


def args(gds, cell, out, *more):
    return ["--gds", str(gds), "--cell", cell, "--rules", str(RULES), "--rules-only", "ring", "--out", str(out),
            "--name", "r", *more]


def bad(capsys, argv, needle):
    rc = cli.main(argv)
    err = capsys.readouterr().err
    assert rc == 2, err
    assert err.startswith("unleak: error: ") and err.count("\n") == 1, err
    assert needle in err, err
    return err


# --- bad input -> exit 2, one line, no report --------------------------------------------------------

def test_missing_gds(tmp_path, capsys):
    bad(capsys, args(tmp_path / "none.gds", "closed", tmp_path), "GDS file not found")
    assert not list(tmp_path.glob("r.*"))


def test_garbled_gds(tmp_path, capsys):
    g = tmp_path / "garbled.gds"
    g.write_bytes(bytes(range(256)) * 4)
    bad(capsys, args(g, "closed", tmp_path), "cannot be read")


def test_truncated_gds(ring_case_dir, tmp_path, capsys):
    src = (ring_case_dir / "closed.gds").read_bytes()
    g = tmp_path / "cut.gds"
    g.write_bytes(src[: len(src) // 2])
    bad(capsys, args(g, "closed", tmp_path), "cannot be read")


def test_missing_cell(ring_case_dir, tmp_path, capsys):
    bad(capsys, args(ring_case_dir / "closed.gds", "no_such_cell", tmp_path), "cell 'no_such_cell' is not in")


def test_one_missing_cell_of_two(ring_case_dir, tmp_path, capsys):
    bad(capsys, args(ring_case_dir / "closed.gds", "closed", tmp_path, "--cell", "ghost"), "cell 'ghost'")
    assert not list(tmp_path.glob("r.*"))


def test_absent_psd_layer_is_judged(ring_case_dir, tmp_path):
    """A layer absent from the GDS is not by itself bad input (the unleak specification, section
    "Inputs"): with no pSD every Activ is n+ and there is no ring, so rule ring fails, and the summary
    names the absent layer with what the rule could not see."""
    assert cli.main(args(ring_case_dir / "no_psd_layer.gds", "no_psd_layer", tmp_path)) == 1
    s = report.read_summary(tmp_path / "r.summary.txt")
    assert s["rules"]["ring"]["verdict"] == "fail"
    assert s["header"]["layers absent"].startswith("pSD (14/0)")
    assert "pSD (14/0) absent: no p+ Activ, so every Activ is taken as n+ and no ring exists" in \
        s["could_not_see"]["ring"]


def test_missing_cdl_and_lef(ring_case_dir, tmp_path, capsys):
    bad(capsys, args(ring_case_dir / "closed.gds", "closed", tmp_path, "--cdl", str(tmp_path / "x.cdl")), "not found")
    bad(capsys, args(ring_case_dir / "closed.gds", "closed", tmp_path, "--lef", str(tmp_path / "x.lef")), "not found")


def test_bad_command_line(ring_case_dir, tmp_path, capsys):
    bad(capsys, args(ring_case_dir / "closed.gds", "closed", tmp_path, "--mode", "half"), "invalid choice")
    bad(capsys, ["--cell", "closed", "--out", str(tmp_path)], "the following arguments are required: --gds")


# --- a rule that cannot judge is an error, never a pass ------------------------------------------------

def test_rule_crash_is_an_error(ring_case_dir, tmp_path, monkeypatch, capsys):
    def boom(*a, **k):
        raise RuntimeError("deliberate crash for this test")
    monkeypatch.setattr(ring, "check", boom)
    rc = cli.main(args(ring_case_dir / "closed.gds", "closed", tmp_path))
    assert rc == 3
    s = report.read_summary(tmp_path / "r.summary.txt", rules.RULE_IDS)
    assert s["result"] == "error" and s["rules"]["ring"]["verdict"] == "error"
    assert "deliberate crash for this test" in (tmp_path / "r.summary.txt").read_text()
    db = report.read_lyrdb(tmp_path / "r.lyrdb")
    assert db.categories["ring"]["verdict"] == "error"


def test_rule_values_unreadable_is_an_error(ring_case_dir, tmp_path, monkeypatch):
    def no_values(*a, **k):
        raise KeyError("Gat_d")
    monkeypatch.setattr(ring, "values", no_values)
    assert cli.main(args(ring_case_dir / "closed.gds", "closed", tmp_path)) == 3
    assert report.read_summary(tmp_path / "r.summary.txt")["rules"]["ring"]["verdict"] == "error"


# --- the report readers fail on damaged files ---------------------------------------------------------

@pytest.fixture()
def one_report(ring_case_dir, tmp_path):
    assert cli.main(args(ring_case_dir / "one_guarded.gds", "one_guarded", tmp_path)) == 1
    return tmp_path / "r.lyrdb", tmp_path / "r.summary.txt"


def test_reader_reads_a_whole_report(one_report):
    lyrdb, summ = one_report
    db = report.read_lyrdb(lyrdb)
    assert db.categories["ring"]["items"] == 1 and db.categories["ring"]["verdict"] == "fail"
    assert set(db.categories) == {"ring"}  # one category per rule that ran
    assert "the unleak specification, section \"Rules of the deck\", rule 1" in db.categories["ring"]["description"]
    assert db.cells == ["one_guarded"]
    assert report.read_summary(summ, rules.RULE_IDS)["rules"]["ring"] == {"verdict": "fail", "markers": 1, "reason": ""}


@pytest.mark.parametrize("cut", [0.5, 0.9, 0.99])
def test_reader_fails_on_truncated_lyrdb(one_report, cut):
    lyrdb, _ = one_report
    text = lyrdb.read_bytes()
    lyrdb.write_bytes(text[: int(len(text) * cut)])
    with pytest.raises(report.ReportError):
        report.read_lyrdb(lyrdb)


def test_reader_fails_on_garbled_or_missing_lyrdb(one_report, tmp_path):
    lyrdb, _ = one_report
    lyrdb.write_text("this is not a report database\n")
    with pytest.raises(report.ReportError):
        report.read_lyrdb(lyrdb)
    with pytest.raises(report.ReportError):
        report.read_lyrdb(tmp_path / "absent.lyrdb")


def test_reader_fails_when_a_marker_is_removed(one_report):
    lyrdb, _ = one_report
    text = lyrdb.read_text()
    start, end = text.index("<item>"), text.index("</item>") + len("</item>")
    lyrdb.write_text(text[:start] + text[end:])
    with pytest.raises(report.ReportError, match="holds 0 markers"):
        report.read_lyrdb(lyrdb)


def test_reader_fails_on_cut_or_garbled_summary(one_report):
    _, summ = one_report
    lines = summ.read_text().splitlines()
    summ.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(report.ReportError, match="not a complete"):
        report.read_summary(summ)
    summ.write_text("\n".join(l for l in lines if not l.startswith("rule antenna")) + "\n")
    with pytest.raises(report.ReportError, match="'antenna' is not listed"):
        report.read_summary(summ, rules.RULE_IDS)
    with pytest.raises(report.ReportError, match="'antenna' is not listed"):
        report.read_summary(summ)  # by default every rule of the deck must be listed
    summ.write_text("\n".join(l.replace("rule ring: FAIL markers=1", "rule ring: FINE") for l in lines) + "\n")
    with pytest.raises(report.ReportError, match="not understood"):
        report.read_summary(summ)


# --- the real entry points: python -m unleak and klayout -b -r ------------------------------------

ENV = {**os.environ, "PDK": "ihp-sg13g2"}


@pytest.mark.parametrize("case,mode,code", [("closed", "full", 0), ("segment_deleted", "partial", 1),
                                            ("poly_break_at_bound", "partial", 0), ("poly_break_at_bound", "full", 1)])
def test_python_m_unleak(case, mode, code, ring_case_dir, tmp_path):
    p = subprocess.run([sys.executable, "-m", "unleak", *args(ring_case_dir / f"{case}.gds", case, tmp_path, "--mode", mode)],
                       cwd=ROOT, env=ENV, capture_output=True, text=True)
    assert p.returncode == code, p.stdout + p.stderr
    assert (tmp_path / "r.lyrdb").is_file() and (tmp_path / "r.summary.txt").is_file()
    assert report.read_summary(tmp_path / "r.summary.txt", rules.RULE_IDS)["result"] == ("pass" if code == 0 else "fail")


def test_python_m_unleak_bad_kit(ring_case_dir, tmp_path):
    bad_rules = tmp_path / "nokit.yaml"
    bad_rules.write_text(RULES.read_text().replace("kit: ihp-sg13g2", "kit: nokit"))
    p = subprocess.run([sys.executable, "-m", "unleak", "--gds", str(ring_case_dir / "closed.gds"), "--cell", "closed",
                        "--rules", str(bad_rules), "--rules-only", "ring", "--out", str(tmp_path)], cwd=ROOT, env=ENV,
                       capture_output=True,
                       text=True)
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and "nokit" in p.stderr


KLAYOUT = shutil.which("klayout")


@pytest.mark.parametrize("case,extra,code", [
    ("closed", [], 0),
    ("segment_deleted", ["-rd", "mode=partial"], 1),
    ("poly_break_at_bound", ["-rd", "mode=partial"], 0),
    ("poly_break_at_bound", ["-rd", "mode=full"], 1),
    ("missing", [], 2),
])
def test_klayout_batch_entry(case, extra, code, ring_case_dir, tmp_path):
    """`klayout -b -r unleak/run_deck.py` runs the same deck with KLayout's own Python."""
    assert KLAYOUT, "klayout is not on PATH: this check cannot run"
    gds = ring_case_dir / f"{case}.gds"
    cmd = [KLAYOUT, "-b", "-r", str(ROOT / "unleak" / "run_deck.py"), "-rd", f"gds={gds}", "-rd", f"cell={case}",
           "-rd", f"rules={RULES}", "-rd", "rules_only=ring", "-rd", f"out={tmp_path}", "-rd", "name=k", *extra]
    p = subprocess.run(cmd, cwd=tmp_path, env=ENV, capture_output=True, text=True)
    assert p.returncode == code, p.stdout + p.stderr
    if code == 2:
        assert "GDS file not found" in p.stderr and not (tmp_path / "k.summary.txt").exists()
        return
    s = report.read_summary(tmp_path / "k.summary.txt", rules.RULE_IDS)
    assert s["rules"]["ring"]["verdict"] == ("pass" if code == 0 else "fail")
    report.read_lyrdb(tmp_path / "k.lyrdb")
