"""Level 3, deck: the deck on the kit's own cell libraries.

The unleak specification, section "Proof": "The decks also run on the kit's sg13g2_stdcell and
sg13g2_io; those findings are reported, not required to be zero." `python -m flow.library` runs the
deck on every top cell of both kit GDS files into RUN/deck/kit_<lib>.{lyrdb,summary.txt}. These tests
read those reports: each must be complete (every rule listed, a verdict and a marker count for each
rule that ran, a readable .lyrdb with one category per rule that ran); the marker counts are printed,
not judged.
"""
from __future__ import annotations

import pytest

from unleak import report, rules

LIBS = ("sg13g2_stdcell", "sg13g2_io")


@pytest.mark.parametrize("lib", LIBS)
def test_kit_library_report_complete(lib, run_dir):
    summ = run_dir / "deck" / f"kit_{lib}.summary.txt"
    s = report.read_summary(summ, rules.RULE_IDS)
    assert s["result"] in ("pass", "fail"), f"{summ}: result {s['result']}: a rule could not judge the kit cells"
    ran = {rid: r for rid, r in s["rules"].items() if r["verdict"] in ("pass", "fail")}
    assert "ring" in ran, f"{summ}: rule ring did not run on the kit cells"
    db = report.read_lyrdb(run_dir / "deck" / f"kit_{lib}.lyrdb")
    for rid, r in ran.items():
        cat = db.categories.get(rid)
        assert cat is not None, f"{lib}: the .lyrdb has no category for rule {rid}"
        assert cat["items"] == r["markers"], f"{lib}: rule {rid}: .lyrdb holds {cat['items']} markers, summary says {r['markers']}"
    print(f"kit {lib}: " + ", ".join(f"{rid} {r['verdict']} markers={r['markers']}" for rid, r in ran.items()))


def test_kit_report_line_in_library_summary(run_dir):
    text = (run_dir / "library_summary.txt").read_text()
    for lib in LIBS:
        assert f"deck kit_{lib} (report)" in text, f"library_summary.txt has no line for the deck on {lib}"
