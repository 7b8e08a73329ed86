"""Level 3, deck: rule ring on the project's own generated cases (tests/cases/ring/make_cases.py).

The unleak specification, section "Proof": every deck rule has generated cases, one just inside and
one just past each limit. For ring the limit is the bridge bound of partial mode (kit Gat_d):
poly_break_at_bound (ring ends at Gat_d from the crossing poly) passes partial mode, and
poly_break_past_bound (one end at Gat_d + the kit grid) fails it.
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from unleak import cli, report, rules
from unleak.db import kdb
from unleak.kit import rule
from cells_support import ring_cases, setup_env

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "config" / "unleak.yaml"

setup_env()
CASES = ring_cases()


def run_deck(gds: Path, cell: str, mode: str, out: Path, name: str = "run") -> tuple[int, dict, Path]:
    rc = cli.main(["--gds", str(gds), "--cell", cell, "--rules", str(RULES), "--rules-only", "ring", "--mode", mode,
                   "--out", str(out), "--name", name])
    summ = out / f"{name}.summary.txt"
    parsed = report.read_summary(summ, rules.RULE_IDS) if summ.exists() else None
    return rc, parsed, out / f"{name}.lyrdb"


@pytest.mark.parametrize("mode", ["full", "partial"])
@pytest.mark.parametrize("case", list(CASES.CASES))
def test_ring_case(case, mode, ring_case_dir, tmp_path):
    verdict, markers = CASES.CASES[case][mode]
    gds, cell = CASES.write_case(case, ring_case_dir)
    rc, summ, lyrdb = run_deck(gds, cell, mode, tmp_path)
    assert summ is not None, "no summary written"
    ring = summ["rules"]["ring"]
    assert (ring["verdict"], ring["markers"]) == (verdict, markers), CASES.CASES[case]["text"]
    assert rc == (0 if verdict == "pass" else 1)
    db = report.read_lyrdb(lyrdb)
    assert db.categories["ring"]["items"] == markers
    assert db.categories["ring"]["verdict"] == verdict


def test_bridge_bound_cases_straddle_the_kit_value(ring_case_dir):
    """The just-inside and just-past cases are drawn from the kit's Gat_d and grid, read at run time."""
    gd, grid = rule("Gat_d"), rule("grid")
    ly = kdb.Layout()
    ly.read(str(CASES.write_case("poly_break_past_bound", ring_case_dir)[0]))
    act = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(1, 0)))
    gat = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(5, 0)))
    # the two ring ends beside the crossing poly: Activ edges facing the poly within 2 x Gat_d
    pairs = act.separation_check(gat, int(round(2 * gd / ly.dbu)))
    dists = sorted(round(p.distance() * ly.dbu, 4) for p in pairs.each() if p.distance() > 0)
    assert round(gd, 4) in dists and round(gd + grid, 4) in dists


def test_summary_lists_every_rule(ring_case_dir, tmp_path):
    gds, cell = CASES.write_case("closed", ring_case_dir)
    rc, summ, _ = run_deck(gds, cell, "full", tmp_path)
    assert rc == 0
    assert list(summ["rules"]) == rules.RULE_IDS
    for rid in rules.RULE_IDS[1:]:
        r = summ["rules"][rid]
        assert (r["verdict"], r["markers"], r["reason"]) == ("not built", None, "not built in this release; not asked")
    text = (tmp_path / "run.summary.txt").read_text()
    assert "value: mode = full (command line --mode" in text
    assert "value: ground nets = VSS (rule file nets.ground)" in text
    assert f"value: bridge bound = {rule('Gat_d')} um (kit Gat_d" in text


def test_one_marker_on_the_unguarded_nmos(ring_case_dir, tmp_path):
    gds, cell = CASES.write_case("one_guarded", ring_case_dir)
    rc, summ, lyrdb = run_deck(gds, cell, "full", tmp_path)
    assert rc == 1 and summ["rules"]["ring"]["markers"] == 1
    db = kdb_rdb(lyrdb)
    items = list(db.each_item())
    assert len(items) == 1
    assert db.cell_by_id(items[0].cell_id()).name() == cell
    boxes = [v.polygon().bbox() for v in items[0].each_value() if v.is_polygon()]
    # the unguarded NMOS is the one at x 7..9 um, outside the ring (which ends at x = 6 um)
    assert boxes and boxes[0] == kdb.DBox(7.0, 1.0, 9.0, 2.4)


def test_gap_marker_at_the_deleted_segment(ring_case_dir, tmp_path):
    gds, cell = CASES.write_case("segment_deleted", ring_case_dir)
    rc, _, lyrdb = run_deck(gds, cell, "partial", tmp_path)
    assert rc == 1
    db = kdb_rdb(lyrdb)  # keep the database alive while its items are read
    item = next(db.each_item())
    boxes = [v.polygon().bbox() for v in item.each_value() if v.is_polygon()]
    assert kdb.DBox(CASES.RING[0], 1.5, CASES.RING[0] + CASES.RING_W, 2.5) in boxes


def test_multicell_half_alone_fails_but_the_pair_passes(ring_case_dir, tmp_path):
    gds, _ = CASES.write_case("multicell", ring_case_dir)
    rc = cli.main(["--gds", str(gds), "--cell", "multicell", "--cell", "multicell_half", "--rules", str(RULES),
                   "--rules-only", "ring", "--out", str(tmp_path), "--name", "both"])
    assert rc == 1
    text = (tmp_path / "both.summary.txt").read_text()
    assert "  cell multicell: PASS markers=0" in text
    assert "  cell multicell_half: FAIL markers=1" in text
    db = kdb_rdb(tmp_path / "both.lyrdb")
    assert sorted(c.name() for c in db.each_cell()) == ["multicell", "multicell_half"]
    assert [db.cell_by_id(i.cell_id()).name() for i in db.each_item()] == ["multicell_half"]


def kdb_rdb(path):
    from unleak.db import rdb
    db = rdb.ReportDatabase("")
    db.load(str(path))
    return db


def _kit_gat_d_items(gds: Path, cell: str, run_dir: Path) -> int:
    """Run the kit's run_drc.py (table gatpoly) on one case and count its Gat.d markers."""
    import subprocess
    import xml.etree.ElementTree as ET
    from unleak.kit import RUN_DRC, kit_file
    py = os.environ["PYTHON_EXE"]  # the machine's Python with the klayout module (scripts/check_tools.sh)
    proc = subprocess.run([py, str(kit_file(RUN_DRC)), f"--path={gds}", f"--topcell={cell}", "--table=gatpoly",
                           "--no_density", f"--run_dir={run_dir}"], capture_output=True, text=True, timeout=None)
    dbs = list(run_dir.glob("*.lyrdb"))
    assert len(dbs) == 1, f"kit DRC wrote {len(dbs)} report databases (exit {proc.returncode}): {proc.stderr[-500:]}"
    root = ET.parse(dbs[0]).getroot()
    cats = {c.findtext("name").strip("'") for c in root.find("categories").findall("category")}
    assert "Gat.d" in cats, f"the kit's Gat.d rule did not run (categories: {sorted(cats)[:10]} ...)"
    n = sum(1 for it in root.find("items").findall("item") if it.findtext("category").strip("'") == "Gat.d")
    if n:
        assert proc.returncode != 0, "the kit's DRC found Gat.d markers but exited 0"
    return n


@pytest.mark.xdist_group("kit_drc_gat_d")
def test_bridge_bound_agrees_with_kit_gat_d(ring_case_dir, tmp_path):
    """The unleak specification, section "Proof": where a deck spacing equals a kit rule, its verdict
    agrees with run_drc.py on the same shapes. The bridge bound is the kit's Gat_d: ring ends at Gat_d
    from the crossing poly are legal for the kit's Gat.d and bridged by the deck; Gat_d - grid is
    flagged by the kit's Gat.d; Gat_d + grid is legal for the kit but past the deck's bridge bound."""
    found = {}
    for case in ("poly_break_below_bound", "poly_break_at_bound", "poly_break_past_bound"):
        gds, cell = CASES.write_case(case, ring_case_dir)
        d = tmp_path / case
        d.mkdir()
        found[case] = _kit_gat_d_items(gds, cell, d)
    assert found["poly_break_below_bound"] > 0
    assert found["poly_break_at_bound"] == 0
    assert found["poly_break_past_bound"] == 0


@pytest.mark.parametrize("case,box,why", [
    ("two_rings_one_on_signal", "(10.0, 1.0)-(12.0, 2.4) um", "is tied to A, not to a ground net"),
    ("two_rings_one_holds_nwell", "(9.0, 1.0)-(10.5, 2.4) um", "its ring also encloses NWell on another net"),
])
@pytest.mark.parametrize("mode", ["full", "partial"])
def test_one_of_two_guarded_regions_fails_for_its_own_term(case, box, why, mode, ring_case_dir, tmp_path):
    """Two n+ regions, each in its own closed ring: the left one meets every term of the verdict, the
    right one fails one term (ring tied to a signal net; NWell of another net inside the ring).
    Exactly one marker, on the right region, for that term."""
    gds, cell = CASES.write_case(case, ring_case_dir)
    rc, summ, _ = run_deck(gds, cell, mode, tmp_path)
    assert rc == 1 and summ["rules"]["ring"]["markers"] == 1
    text = (tmp_path / "run.summary.txt").read_text()
    assert "n+ regions judged=2" in text and "n+ regions guarded=1" in text, text
    markers = [ln for ln in text.splitlines() if ln.strip().startswith("marker ")]
    assert len(markers) == 1 and f"n+ Activ at {box}" in markers[0] and why in markers[0], markers
