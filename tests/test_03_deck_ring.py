"""Level 3, deck: rule ring on the project's own generated cases (tests/cases/ring/make_cases.py).

The unleak specification, section "Proof": every deck rule has generated cases, one just inside and
one just past each limit. For ring the limit is the bridge bound of partial mode (kit Gat_d):
poly_break_at_bound (ring ends at Gat_d from the crossing poly) passes partial mode, and
poly_break_past_bound (one end at Gat_d + the kit grid) fails it. The terms of the verdict have
their pairs too: the ground tie through Via1 and Metal2 only (ring_via1_metal2 passes; without the
Via1, or with the Metal2 label on a signal, it fails); a ground net with a second label of the same
cell (fails, naming the other net) against the same two labels placed by parent and placed cell
(passes); an NMOS drain one kit grid inside an NWell on another net (fails: partly inside NWell)
against the drain edge on the NWell edge (fails only because the ring encloses that NWell). A ring
corner removed reports the gap's box, as a side cut does. Two planted faults on a copy of the built
hv_inv_1 (tests/faults/ring_corner_deleted.py, ring_label_short.py) must fail in both modes.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from unleak import cli, report, rules
from unleak.db import kdb
from unleak.kit import LAYERS, rule
from cells_support import env, ring_cases, setup_env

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
        if rid in rules.BUILT:
            want = ("not asked", None, "not among the rules asked: ring, by command line --rules-only ring")
        else:
            want = ("not built", None, "not built in this release; not asked")
        assert (r["verdict"], r["markers"], r["reason"]) == want, rid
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
    import xml.etree.ElementTree as ET
    from unleak.kit import RUN_DRC
    from signoff.proc import kit_script, run_kit_script
    run_dir.mkdir(parents=True, exist_ok=True)
    py, script = kit_script(RUN_DRC)   # PYTHON_EXE, the kit's run_drc.py, klayout on PATH: one line when missing
    # under the kit DRC's hang guard (signoff/proc.py HANG_GUARD_S): a run that does not end fails here
    code, _, err = run_kit_script([py, str(script), f"--path={gds}", f"--topcell={cell}", "--table=gatpoly",
                                   "--no_density", f"--run_dir={run_dir}"], run_dir, "run_drc.out")
    assert err is None, err
    dbs = list(run_dir.glob("*.lyrdb"))
    out = (run_dir / "run_drc.out").read_text(errors="replace")
    assert len(dbs) == 1, f"kit DRC wrote {len(dbs)} report databases (exit {code}): {out[-500:]}"
    root = ET.parse(dbs[0]).getroot()
    cats = {c.findtext("name").strip("'") for c in root.find("categories").findall("category")}
    assert "Gat.d" in cats, f"the kit's Gat.d rule did not run (categories: {sorted(cats)[:10]} ...)"
    n = sum(1 for it in root.find("items").findall("item") if it.findtext("category").strip("'") == "Gat.d")
    if n:
        assert code != 0, "the kit's DRC found Gat.d markers but exited 0"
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
    ("hier_two_placements_one_shorted", "(10.0, 1.0)-(12.0, 2.4) um",
     "is on ground net VSS, which is shorted to A (labels of cell hier_two_placements_one_shorted_1 on one net)"),
    ("two_rings_one_straddles", "(10.0, 1.0)-(12.0, 2.4) um", "it lies partly inside NWell on net VDD"),
])
@pytest.mark.parametrize("mode", ["full", "partial"])
def test_one_of_two_guarded_regions_fails_for_its_own_term(case, box, why, mode, ring_case_dir, tmp_path):
    """Two n+ regions, each in its own closed ring: the left one meets every term of the verdict, the
    right one fails one term (ring tied to a signal net; NWell of another net inside the ring; ring's
    ground net shorted to a signal in its own placed cell; drain partly inside NWell on another net).
    Exactly one marker, on the right region, for that term."""
    gds, cell = CASES.write_case(case, ring_case_dir)
    rc, summ, _ = run_deck(gds, cell, mode, tmp_path)
    assert rc == 1 and summ["rules"]["ring"]["markers"] == 1
    text = (tmp_path / "run.summary.txt").read_text()
    assert "n+ regions judged=2" in text and "n+ regions guarded=1" in text, text
    markers = [ln for ln in text.splitlines() if ln.strip().startswith("marker ")]
    assert len(markers) == 1 and f"n+ Activ at {box}" in markers[0] and why in markers[0], markers


# --- marker text and boxes of the terms added for issue 5 ------------------------------------------

def _markers(out: Path, name: str = "run") -> list[str]:
    text = (out / f"{name}.summary.txt").read_text()
    return [ln.strip() for ln in text.splitlines() if ln.strip().startswith("marker ")]


def _marker_boxes(lyrdb: Path) -> list[list]:
    """Per marker item of the .lyrdb, the boxes of its polygons (um)."""
    db = kdb_rdb(lyrdb)
    return [[v.polygon().bbox() for v in it.each_value() if v.is_polygon()] for it in db.each_item()]


@pytest.mark.parametrize("mode", ["full", "partial"])
@pytest.mark.parametrize("case,cell_of_labels,other", [
    ("ring_vss_and_signal", "ring_vss_and_signal", "A"),
    ("ring_extra_label", "ring_extra_label", "VSS0"),
    ("ring_vss_joined_to_signal", "ring_vss_joined_to_signal", "A"),
    ("ring_via1_metal2_vss_and_signal", "ring_via1_metal2_vss_and_signal", "A"),
    ("hier_short_in_child", "hier_short_in_child_ring", "A"),
])
def test_ground_ring_shorted_names_the_other_net(case, cell_of_labels, other, mode, ring_case_dir, tmp_path):
    """A ring whose ground net carries another label of the same cell placement fails; the marker
    names the other net and the cell that placed both labels, and holds the ring piece."""
    gds, cell = CASES.write_case(case, ring_case_dir)
    rc, summ, lyrdb = run_deck(gds, cell, mode, tmp_path)
    assert rc == 1 and summ["rules"]["ring"] == {"verdict": "fail", "markers": 1, "reason": ""}
    [m] = _markers(tmp_path)
    assert ("n+ Activ at (2.0, 1.0)-(4.0, 2.4) um: ring piece at (0.0, 0.0)-(6.0, 4.0) um is on ground net VSS, "
            f"which is shorted to {other} (labels of cell {cell_of_labels} on one net)") in m, m
    [boxes] = _marker_boxes(lyrdb)
    assert kdb.DBox(*CASES.RING) in boxes


def _texts(gds: Path, layer: str) -> list[str]:
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(kdb.LayerInfo(*LAYERS[layer]))
    if li is None:
        return []
    out = []
    it = ly.top_cell().begin_shapes_rec(li)
    it.shape_flags = kdb.Shapes.STexts
    while not it.at_end():
        out.append(it.shape().text.string)
        it.next()
    return sorted(out)


@pytest.mark.parametrize("mode", ["full", "partial"])
def test_ground_tie_through_via1_and_metal2_only(mode, ring_case_dir, tmp_path):
    """ring_via1_metal2: the ring's Metal1 has no label (the Metal1 texts are the NMOS's VSS and Y,
    the well tie's VDD), one Via1 joins it to Metal2 labelled VSS: it passes. Its twins fail: no
    Via1 (the ring's net has no label), and the Metal2 label A (a signal)."""
    gds, cell = CASES.write_case("ring_via1_metal2", ring_case_dir)
    assert _texts(gds, "Metal1.text") == ["VDD", "VSS", "Y"] and _texts(gds, "Metal2.text") == ["VSS"]
    rc, summ, _ = run_deck(gds, cell, mode, tmp_path / "tie")
    assert rc == 0 and summ["rules"]["ring"] == {"verdict": "pass", "markers": 0, "reason": ""}
    for case, why in (("ring_via1_metal2_no_via1", "is not tied to any named net"),
                      ("ring_via1_metal2_on_signal", "is tied to A, not to a ground net (VSS)")):
        gds, cell = CASES.write_case(case, ring_case_dir)
        rc, summ, _ = run_deck(gds, cell, mode, tmp_path / case)
        assert rc == 1 and summ["rules"]["ring"]["markers"] == 1
        [m] = _markers(tmp_path / case)
        assert f"ring piece at (0.0, 0.0)-(6.0, 4.0) um {why}" in m, m


@pytest.mark.parametrize("mode", ["full", "partial"])
@pytest.mark.parametrize("case,gap", [
    ("corner_break", (0.0, 0.0, 0.36, 0.36)),
    ("corner_break_wide", (0.0, 0.0, 0.66, 0.66)),
    ("segment_deleted", (0.0, 1.5, 0.36, 2.5)),
])
def test_ring_break_reports_the_gap_box(case, gap, mode, ring_case_dir, tmp_path):
    """A ring with its corner removed reports the gap's box as a side cut does, never the text of a
    missing ring; the gap is a polygon of the marker."""
    gds, cell = CASES.write_case(case, ring_case_dir)
    rc, _, lyrdb = run_deck(gds, cell, mode, tmp_path)
    assert rc == 1
    [m] = _markers(tmp_path)
    x0, y0, x1, y1 = gap
    assert f"the p+ ring around it is open at ({x0}, {y0})-({x1}, {y1}) um;" in m, m
    assert "no closed p+ ring encloses it" not in m
    [boxes] = _marker_boxes(lyrdb)
    assert kdb.DBox(x0, y0, x1, y1) in boxes, boxes


@pytest.mark.parametrize("mode", ["full", "partial"])
def test_missing_ring_keeps_its_own_text(mode, ring_case_dir, tmp_path):
    gds, cell = CASES.write_case("no_ring", ring_case_dir)
    rc, _, lyrdb = run_deck(gds, cell, mode, tmp_path)
    assert rc == 1
    [m] = _markers(tmp_path)
    assert "n+ Activ at (2.0, 1.0)-(4.0, 2.4) um: no closed p+ ring encloses it" in m and "open at" not in m, m


@pytest.mark.parametrize("mode", ["full", "partial"])
def test_nmos_partly_inside_nwell(mode, ring_case_dir, tmp_path):
    """The unleak specification, section "Rules of the deck", rule 1: n+ Activ and an NWell on a
    different net are separated by a p+ ring. An NMOS drain (net Y) reaching into an NWell (net VDD)
    has no ring between them: the marker says so and holds the overlap. Just past: the NWell edge one
    kit grid inside the drain. Just inside: the NWell edge on the drain edge (the n+ lies wholly
    outside; the case fails only because its ring also encloses that NWell)."""
    grid = rule("grid")
    right = CASES.NMOS[2]
    for case, left in (("nmos_straddles_nwell", round(right - 0.4, 4)), ("nmos_nwell_one_grid_in", round(right - grid, 4))):
        gds, cell = CASES.write_case(case, ring_case_dir)
        rc, summ, lyrdb = run_deck(gds, cell, mode, tmp_path / case)
        assert rc == 1 and summ["rules"]["ring"]["markers"] == 1
        text = (tmp_path / case / "run.summary.txt").read_text()
        assert "n+ regions partly inside NWell (judged)=1" in text
        [m] = _markers(tmp_path / case)
        assert (f"n+ Activ at (2.0, 1.0)-(4.0, 2.4) um: it lies partly inside NWell on net VDD (overlap at "
                f"({left}, 1.0)-({right}, 2.4) um), so no p+ ring separates it from that NWell") in m, m
        assert "its ring also encloses NWell" not in m
        [boxes] = _marker_boxes(lyrdb)
        assert kdb.DBox(left, 1.0, right, 2.4) in boxes, boxes
    gds, cell = CASES.write_case("nmos_abuts_nwell", ring_case_dir)
    rc, summ, _ = run_deck(gds, cell, mode, tmp_path / "abuts")
    assert rc == 1 and summ["rules"]["ring"]["markers"] == 1
    assert "n+ regions partly inside NWell (judged)=0" in (tmp_path / "abuts" / "run.summary.txt").read_text()
    [m] = _markers(tmp_path / "abuts")
    assert "its ring also encloses NWell on another net" in m and "partly inside" not in m, m


# --- planted faults on a copy of the built hv_inv_1 ------------------------------------------------

def _fault(script: str, built: Path, tmp_path: Path) -> tuple[Path, str]:
    copy = tmp_path / "hv_inv_1.copy.gds"
    shutil.copyfile(built / "hv_inv_1.gds", copy)
    out = tmp_path / f"hv_inv_1.{script}.gds"
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / f"{script}.py"), str(copy), "hv_inv_1",
                        str(out)], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 0 and out.is_file(), p.stdout + p.stderr
    return out, p.stdout


@pytest.mark.parametrize("mode", ["full", "partial"])
def test_fault_ring_corner_deleted(mode, built, tmp_path):
    gds, said = _fault("ring_corner_deleted", built, tmp_path)
    x0, y0, x1, y1 = re.search(r"cut \(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\) um", said).groups()
    rc, summ, lyrdb = run_deck(gds, "hv_inv_1", mode, tmp_path / "deck")
    assert rc == 1 and summ["rules"]["ring"]["verdict"] == "fail"
    ms = _markers(tmp_path / "deck")
    assert ms and all(f"the p+ ring around it is open at ({x0}, {y0})-({x1}, {y1}) um" in m for m in ms), ms
    assert all("no closed p+ ring encloses it" not in m for m in ms)


@pytest.mark.parametrize("mode", ["full", "partial"])
def test_fault_ring_label_short(mode, built, tmp_path):
    gds, _ = _fault("ring_label_short", built, tmp_path)
    rc, summ, _ = run_deck(gds, "hv_inv_1", mode, tmp_path / "deck")
    assert rc == 1 and summ["rules"]["ring"]["verdict"] == "fail"
    ms = _markers(tmp_path / "deck")
    assert ms and all("is on ground net VSS, which is shorted to A (labels of cell hv_inv_1 on one net)" in m
                      for m in ms), ms


def test_docs_list_every_case_with_its_verdicts():
    """docs/deck_rules.md, section ring: one table row per case of make_cases.py, with the verdict of
    each mode that the tests judge (and the marker count where the row gives one)."""
    text = (ROOT / "docs" / "deck_rules.md").read_text()
    section = text.split("\n## ring\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for ln in section.splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cols) >= 4 and cols[0] in CASES.CASES:
            rows[cols[0]] = cols[1:3]
    assert sorted(rows) == sorted(CASES.CASES)
    for case, (full, partial) in rows.items():
        for mode, cell in (("full", full), ("partial", partial)):
            verdict, markers = CASES.CASES[case][mode]
            m = re.fullmatch(r"(pass|fail)(?: \((\d+) markers?\))?", cell)
            assert m and m.group(1) == verdict, (case, mode, cell)
            assert m.group(2) is None or int(m.group(2)) == markers, (case, mode, cell)


def test_labels_the_short_check_cannot_place_are_an_error(ring_case_dir, tmp_path, monkeypatch):
    """The short check reads labels per cell placement; when that reading and the extraction disagree
    on a ring net's labels the rule cannot judge the short: an error (exit 3), never a pass. The
    disagreement is made in this test's process only, by replacing the per-placement reading with one
    that finds no label."""
    from unleak.rules import ring
    monkeypatch.setattr(ring._Nets, "_labels_by_cell", lambda self, cv, conductor_of: [])
    gds, cell = CASES.write_case("ring_vss_and_signal", ring_case_dir)
    rc, summ, _ = run_deck(gds, cell, "full", tmp_path)
    assert rc == 3
    assert summ["rules"]["ring"]["verdict"] == "error", summ["rules"]["ring"]
    assert "the ground short check cannot judge it" in (tmp_path / "run.summary.txt").read_text()


def test_corner_cases_straddle_the_ring_width(ring_case_dir):
    """corner_break removes the ring's corner square of the ring width (the sides meet at a point:
    fails); corner_cut_one_grid_short removes it one kit grid smaller each way (the sides overlap:
    passes). The cut is read back from the written GDS."""
    grid = rule("grid")
    x0, y0, x1, y1 = CASES.RING
    w = CASES.RING_W
    for case, side in (("corner_break", w), ("corner_cut_one_grid_short", w - grid)):
        ly = kdb.Layout()
        ly.read(str(CASES.write_case(case, ring_case_dir)[0]))
        act = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*LAYERS["Activ"])))
        um = 1 / ly.dbu
        band = kdb.Region(kdb.DBox(x0, y0, x1, y1).to_itype(ly.dbu)) - kdb.Region(
            kdb.DBox(x0 + w, y0 + w, x1 - w, y1 - w).to_itype(ly.dbu))
        cut = (band - act).merged()
        assert cut.count() == 1
        assert cut.bbox() == kdb.Box(int(round(x0 * um)), int(round(y0 * um)), int(round((x0 + side) * um)),
                                     int(round((y0 + side) * um))), (case, cut.bbox())
