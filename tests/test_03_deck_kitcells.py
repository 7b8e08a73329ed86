"""Level 3, deck: the deck on the kit's own cell libraries.

The unleak specification, section "Proof": "The decks also run on the kit's sg13g2_stdcell and
sg13g2_io; those findings are reported, not required to be zero." `python -m flow.library` runs the
deck with no --cell on both kit GDS files (every cell whose tree holds Activ) into
RUN/deck/kit_<lib>.{lyrdb,summary.txt}, asking for the rules built in this release. These tests read
those reports: each must be complete (every rule listed, the rules asked being the built ones, a
verdict and a marker count for each, a readable .lyrdb with one category per rule that ran), and
its cells judged must be exactly the cells of the kit GDS that hold Activ in their tree (counted here
with a recursive shape iterator per cell), the others listed as not judged; the marker counts are
printed, not judged.
"""
from __future__ import annotations

import pytest

from unleak import report, rules
from unleak.db import kdb
from unleak.kit import kit_file

LIBS = ("sg13g2_stdcell", "sg13g2_io")


def activ_cells(gds) -> tuple[list[str], list[str]]:
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(1, 0)
    yes = sorted(c.name for c in ly.each_cell() if li is not None and not c.begin_shapes_rec(li).at_end())
    return yes, sorted(c.name for c in ly.each_cell() if c.name not in yes)


@pytest.mark.parametrize("lib", LIBS)
def test_kit_library_report_complete(lib, run_dir):
    summ = run_dir / "deck" / f"kit_{lib}.summary.txt"
    s = report.read_summary(summ, rules.RULE_IDS)
    assert s["result"] in ("pass", "fail"), f"{summ}: result {s['result']}: a rule could not judge the kit cells"
    assert s["rules_asked"] == rules.BUILT, f"{summ}: rules asked {s['rules_asked']}, built {rules.BUILT}"
    ran = {rid: r for rid, r in s["rules"].items() if r["verdict"] in ("pass", "fail")}
    assert set(ran) == set(rules.BUILT), f"{summ}: rules run {sorted(ran)}"
    with_activ, without = activ_cells(kit_file(f"libs.ref/{lib}/gds/{lib}.gds"))
    assert s["cells"] == with_activ, f"{lib}: cells judged differ from the cells holding Activ"
    if without:
        assert s["cells_not_judged"] == f"{', '.join(without)} (no Activ in the cell or the cells it places)"
    else:
        assert s["cells_not_judged"].startswith("none")
    db = report.read_lyrdb(run_dir / "deck" / f"kit_{lib}.lyrdb")
    assert sorted(db.cells) == with_activ
    for rid, r in ran.items():
        cat = db.categories.get(rid)
        assert cat is not None, f"{lib}: the .lyrdb has no category for rule {rid}"
        assert cat["items"] == r["markers"], f"{lib}: rule {rid}: .lyrdb holds {cat['items']} markers, summary says {r['markers']}"
        assert set(s["cells_of"][rid]) == set(with_activ)
    print(f"kit {lib}: {len(with_activ)} cells judged, {len(without)} not; "
          + ", ".join(f"{rid} {r['verdict']} markers={r['markers']}" for rid, r in ran.items()))


def test_kit_io_judges_child_cells_and_the_assembly(run_dir):
    """sg13g2_io: one top cell placing the others; the children holding Activ are judged one by one,
    and the top assembly as well (flat, with its children's shapes)."""
    gds = kit_file("libs.ref/sg13g2_io/gds/sg13g2_io.gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = [c.name for c in ly.top_cells()]
    s = report.read_summary(run_dir / "deck" / "kit_sg13g2_io.summary.txt")
    assert set(tops) <= set(s["cells"]) and len(s["cells"]) > len(tops)


def test_kit_report_line_in_library_summary(run_dir):
    text = (run_dir / "library_summary.txt").read_text()
    for lib in LIBS:
        assert f"deck kit_{lib} (report)" in text, f"library_summary.txt has no line for the deck on {lib}"
