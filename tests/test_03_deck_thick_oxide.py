"""Level 3, deck: rule thick_oxide (unleak/rules/thick_oxide.py) on its generated cases
(tests/cases/thick_oxide/make_cases.py), on the library's built cells, and against the kit's DRC.

The unleak specification, section "Rules of the deck", rule 5: every gate in a thick-oxide row is
covered by ThickGateOx with L at or above the kit's Gat.a3 (NMOS) or Gat.a4 (PMOS). Section "Proof":
every limit has a case just inside and one just past (one kit grid step): L at Gat_a3 / Gat_a3 -
grid, at Gat_a4 / Gat_a4 - grid, ThickGateOx TGO_c / TGO_c - grid from a gate across its
source/drain (along x and along y), TGO_a / TGO_a - grid past its Activ at the gate's end (along y
and along x). Where the deck shares a kit spacing its verdict agrees with run_drc.py on the same
shapes: test_cases_agree_with_the_kit runs the kit once on all cases and asserts, per case, deck
fails == the kit flags it in Gat.a3, Gat.a4 or a TGO.* category, except the disagreements listed in
make_cases.KIT_DISAGREES (and in UNMET.md), which it asserts as they are.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

import deck_support
import kit_agreement
from unleak import cli, library, report, rules
from unleak.db import kdb
from unleak.kit import LAYERS, rule
from unleak.rules import thick_oxide
from cells_support import env, load_module, setup_env

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "config" / "unleak.yaml"

setup_env()
CASES = load_module(ROOT / "tests" / "cases" / "thick_oxide" / "make_cases.py", "thick_oxide_make_cases")
JUDGED = {**CASES.CASES, **CASES.DECK_ONLY}
# wider than the farthest any kit rule compared here reaches (LU.a/LU.b grow ties by 20 um)
ATLAS_GAP_UM = 25.0


@pytest.fixture(scope="module")
def case_dir(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("thick_oxide_cases")
    CASES.write_all(d)
    return d


def run_deck(gds: Path, cells, out: Path, name: str = "run", rules_file: Path = RULES,
             only: str = "thick_oxide") -> tuple[int, dict | None]:
    return deck_support.run_deck(gds, cells, out, rules_file=rules_file, rules_only=only, name=name)[:2]

markers = deck_support.markers

marker_boxes = deck_support.marker_boxes

def rows_file(tmp_path: Path, rows) -> Path:
    d = yaml.safe_load(RULES.read_text())
    d["thick_oxide"]["rows"] = rows
    p = tmp_path / "rules.yaml"
    p.write_text(yaml.safe_dump(d))
    return p


# --- the cases ------------------------------------------------------------------------------------

@pytest.mark.parametrize("case", list(JUDGED))
def test_thick_oxide_case(case, case_dir, tmp_path):
    want = JUDGED[case]
    gds, cell = CASES.write_case(case, case_dir)
    rc, s = run_deck(gds, [cell], tmp_path)
    assert s is not None, "no summary written"
    r = s["rules"]["thick_oxide"]
    assert (r["verdict"], r["markers"]) == (want["verdict"], want["markers"]), want["text"]
    assert rc == (0 if want["verdict"] == "pass" else 1)
    db = report.read_lyrdb(tmp_path / "run.lyrdb")
    assert db.categories["thick_oxide"]["items"] == want["markers"]
    assert db.categories["thick_oxide"]["verdict"] == want["verdict"]


def test_drawing_sizes_meet_the_kit_rules():
    """The plain drawing sizes of the cases lie at or above the kit rules they meet (read here)."""
    for name, key in CASES.DRAWN_MINIMA.items():
        assert getattr(CASES, name) >= rule(key), (name, key)
    assert CASES.NW_OVER >= rule("NW_e1") and CASES.CONT == rule("Cnt_a")


def _counts(s: dict, cell: str) -> dict:
    return s["cells_of"]["thick_oxide"][cell]["counts"]


@pytest.mark.parametrize("case,kind,length", [
    ("nmos_at_a3", "NMOS", lambda a3, a4, g: a3),
    ("nmos_below_a3", "NMOS", lambda a3, a4, g: a3 - g),
    ("pmos_at_a4", "PMOS", lambda a3, a4, g: a4),
    ("pmos_below_a4", "PMOS", lambda a3, a4, g: a4 - g),
])
def test_length_cases_straddle_the_kit_values(case, kind, length, case_dir, tmp_path):
    """The just-inside and just-past lengths are drawn from the kit's Gat_a3/Gat_a4 and grid, read at
    run time; the deck measures them back as its L."""
    a3, a4, grid = rule("Gat_a3"), rule("Gat_a4"), rule("grid")
    gds, cell = CASES.write_case(case, case_dir)
    _, s = run_deck(gds, [cell], tmp_path)
    assert _counts(s, cell)[f"shortest {kind} L"] == f"{round(length(a3, a4, grid), 6)} um"


def test_nmos_between_the_two_minima(case_dir, tmp_path):
    """An NMOS at a length legal for a PMOS (Gat_a4 <= L < Gat_a3) fails, with the NMOS limit named."""
    a3, a4 = rule("Gat_a3"), rule("Gat_a4")
    gds, cell = CASES.write_case("nmos_between_a4_a3", case_dir)
    rc, s = run_deck(gds, [cell], tmp_path)
    length = float(_counts(s, cell)["shortest NMOS L"].split()[0])
    assert a4 < length < a3
    [m] = markers(tmp_path)
    assert m.endswith(f"NMOS gate at (0.5, 0.0)-({round(0.5 + length, 6)}, 1.0) um: L = {length} um, "
                      f"below Gat.a3 = {a3} um"), m


@pytest.mark.parametrize("case,text", [
    ("nmos_below_a3", "NMOS gate at (0.5, 0.0)-({x1}, 1.0) um: L = {a3m} um, below Gat.a3 = {a3} um"),
    ("pmos_below_a4", "PMOS gate at (0.5, 0.0)-({x1p}, 1.0) um: L = {a4m} um, below Gat.a4 = {a4} um"),
    ("tgo_sd_below_c_x", "NMOS gate at (0.5, 0.0)-({x1c}, 1.0) um: ThickGateOx extends {cm} um past it "
                         "across its source/drain, below TGO.c = {c} um"),
    ("tgo_sd_below_c_y", "NMOS gate at (0.0, 0.5)-(1.0, {x1c}) um: ThickGateOx extends {cm} um past it "
                         "across its source/drain, below TGO.c = {c} um"),
    ("tgo_end_below_a_y", "NMOS gate at (0.5, 0.0)-({x1c}, 1.0) um: ThickGateOx extends {am} um past its "
                          "Activ (at (0.0, 1.0)-({xa}, {ya}) um), below TGO.a = {a} um"),
    ("tgo_end_below_a_x", "NMOS gate at (0.0, 0.5)-(1.0, {x1c}) um: ThickGateOx extends {am} um past its "
                          "Activ (at (1.0, 0.0)-({ya}, {xa}) um), below TGO.a = {a} um"),
    ("tgo_sd_end_below_a", "NMOS gate at (0.5, 0.0)-({x1c}, 1.0) um: ThickGateOx extends {am} um past its "
                           "Activ (at ({xa}, 0.0)-({xs}, 1.0) um), below TGO.a = {a} um"),
    ("tgo_edge_on_gate_end", "NMOS gate at (0.5, 0.0)-({x1c}, 1.0) um: ThickGateOx extends 0.0 um past its "
                             "Activ (at (0.0, 1.0)-({xa}, 1.0) um), below TGO.a = {a} um"),
    ("no_tgo", "NMOS gate at (0.5, 0.0)-({x1c}, 1.0) um: not covered by ThickGateOx"),
    ("tgo_crosses_gate", "NMOS gate at (0.5, 0.0)-({x1c}, 1.0) um: only partly covered by ThickGateOx "
                         "(the part at (0.5, 0.5)-({x1c}, 1.0) um lies outside it)"),
    ("gate_covers_activ", "NMOS gate at (0.0, 0.0)-({a3}, 1.0) um: it has no source/drain edge (GatPoly covers "
                          "its Activ whole), so its L cannot be measured"),
])
def test_marker_text(case, text, case_dir, tmp_path):
    """Each kind of failure has its own message: the kind, the gate's box, L with the limit and its
    kit key, or what is missing."""
    a3, a4, c, a, g = rule("Gat_a3"), rule("Gat_a4"), rule("TGO_c"), rule("TGO_a"), rule("grid")
    r6 = lambda v: round(v, 6)  # noqa: E731
    xa = r6(CASES.SD + a3 + CASES.SD)   # right end of a one-finger device's Activ
    want = text.format(a3=a3, a4=a4, c=c, a=a, a3m=r6(a3 - g), a4m=r6(a4 - g), cm=r6(c - g), am=r6(a - g),
                       x1=r6(0.5 + a3 - g), x1p=r6(0.5 + a4 - g), x1c=r6(0.5 + a3), xa=xa,
                       ya=r6(CASES.W + a - g), xs=r6(xa + a - g))
    gds, cell = CASES.write_case(case, case_dir)
    rc, _ = run_deck(gds, [cell], tmp_path)
    assert rc == 1
    [m] = markers(tmp_path)
    assert m == f"marker 1: {want}", m


def test_partly_covered_marker_holds_the_uncovered_part(case_dir, tmp_path):
    gds, cell = CASES.write_case("tgo_crosses_gate", case_dir)
    run_deck(gds, [cell], tmp_path)
    x1 = round(0.5 + rule("Gat_a3"), 6)
    [boxes] = marker_boxes(tmp_path / "run.lyrdb")
    assert kdb.DBox(0.5, 0.0, x1, 1.0) in boxes and kdb.DBox(0.5, 0.5, x1, 1.0) in boxes, boxes


@pytest.mark.parametrize("case,area", [
    ("tgo_sd_below_c_x", lambda a3, c, a, g, xa: (0.5 + a3, 0.0, 0.5 + a3 + c - g, 1.0)),
    ("tgo_end_below_a_y", lambda a3, c, a, g, xa: (0.0, 1.0, xa, 1.0 + a - g)),
])
def test_extension_marker_holds_the_short_area(case, area, case_dir, tmp_path):
    """The marker of an extension below TGO_c (across the source/drain) or TGO_a (past the Activ at the
    gate's end) holds the gate and the area between the gate or its Activ and the ThickGateOx edge."""
    a3, c, a, g = rule("Gat_a3"), rule("TGO_c"), rule("TGO_a"), rule("grid")
    xa = CASES.SD + a3 + CASES.SD
    gds, cell = CASES.write_case(case, case_dir)
    run_deck(gds, [cell], tmp_path)
    [boxes] = marker_boxes(tmp_path / "run.lyrdb")
    assert kdb.DBox(0.5, 0.0, round(0.5 + a3, 6), 1.0) in boxes
    assert kdb.DBox(*(round(v, 6) for v in area(a3, c, a, g, xa))) in boxes, boxes


@pytest.mark.parametrize("case,box,why", [
    ("two_nmos_short_left", (0.5, 0.0, "a3m", 1.0), "L = "),
    ("two_nmos_short_right", (4.5, 0.0, "a3m", 1.0), "L = "),
    ("two_nmos_partly_left", (0.5, 0.0, "a3", 1.0), "only partly covered"),
    ("two_nmos_partly_right", (4.5, 0.0, "a3", 1.0), "only partly covered"),
    ("multi_finger_one_short", ("mid", 0.0, "a3m", 1.0), "L = "),
])
def test_one_of_several_gates_fails(case, box, why, case_dir, tmp_path):
    """Several gates, one failing (left or right, or the middle finger of three): one marker, on the
    failing gate, and the other gates counted as passed."""
    a3, g = rule("Gat_a3"), rule("grid")
    x0 = {"mid": round(0.5 + a3 + 0.5, 6)}.get(box[0], box[0])
    x1 = round(x0 + (a3 - g if box[2] == "a3m" else a3), 6)
    gds, cell = CASES.write_case(case, case_dir)
    rc, s = run_deck(gds, [cell], tmp_path)
    assert rc == 1 and s["rules"]["thick_oxide"]["markers"] == 1
    counts = _counts(s, cell)
    assert counts["gates passed"] == counts["NMOS gates judged"] - 1 >= 1, counts
    [m] = markers(tmp_path)
    assert f"NMOS gate at ({x0}, 0.0)-({x1}, 1.0) um: {why}" in m, m
    [boxes] = marker_boxes(tmp_path / "run.lyrdb")
    assert kdb.DBox(x0, 0.0, x1, 1.0) in boxes, boxes


@pytest.mark.parametrize("case", ["unequal_short_first", "unequal_short_last"])
def test_shortest_length_per_kind_in_both_orders(case, case_dir, tmp_path):
    """Two NMOS (Gat_a3 and Gat_a3 + 0.1 um) and two PMOS (Gat_a4 and Gat_a4 + 0.1 um), drawn in
    both orders: the count reports the least L of each kind (a swapped min and max, or the first or
    last gate taken, fails one of the two orders)."""
    gds, cell = CASES.write_case(case, case_dir)
    rc, s = run_deck(gds, [cell], tmp_path)
    assert rc == 0
    counts = _counts(s, cell)
    assert counts["shortest NMOS L"] == f"{rule('Gat_a3')} um"
    assert counts["shortest PMOS L"] == f"{rule('Gat_a4')} um"
    assert counts["NMOS gates judged"] == 2 and counts["PMOS gates judged"] == 2


def test_corner_cut_is_measured_with_the_kits_projection_metric(case_dir, tmp_path):
    """tgo_corner_cut_diagonal: the ThickGateOx corner lies diagonally nearer than TGO_c to the gate's
    corner (a Euclidean check flags it, run here on the case's shapes), but no ThickGateOx edge faces
    a gate edge nearer than TGO_c: the kit's TGO.c (projection metric) and the deck pass it."""
    gds, cell = CASES.write_case("tgo_corner_cut_diagonal", case_dir)
    ly = kdb.Layout()
    ly.read(str(gds))
    reg = {n: kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*LAYERS[n]))) for n in ("Activ", "GatPoly",
                                                                                          "ThickGateOx")}
    gate = reg["Activ"] & reg["GatPoly"]
    limit = int(round(rule("TGO_c") / ly.dbu))
    euclid = gate.enclosed_check(reg["ThickGateOx"].merged(), limit, False, kdb.Region.Euclidian, 90, None, None,
                                 True)
    assert not euclid.is_empty()
    rc, s = run_deck(gds, [cell], tmp_path)
    assert rc == 0 and s["rules"]["thick_oxide"]["verdict"] == "pass"


def test_summary_states_the_values(case_dir, tmp_path):
    gds, cell = CASES.write_case("nmos_at_a3", case_dir)
    rc, s = run_deck(gds, [cell], tmp_path)
    assert rc == 0
    text = (tmp_path / "run.summary.txt").read_text()
    assert "  value: rows = all (rule file thick_oxide.rows: every cell is in a thick-oxide row)" in text
    assert f"  value: NMOS L minimum = {rule('Gat_a3')} um (kit Gat_a3," in text
    assert f"  value: PMOS L minimum = {rule('Gat_a4')} um (kit Gat_a4," in text
    assert f"  value: ThickGateOx extension past a gate = {rule('TGO_c')} um (kit TGO_c," in text
    assert f"  value: ThickGateOx extension past the gate's Activ = {rule('TGO_a')} um (kit TGO_a," in text
    assert s["could_not_see"]["thick_oxide"] == "nothing (every layer it reads holds shapes in the GDS)"
    counts = _counts(s, cell)
    assert counts["in a thick-oxide row"] == "yes" and counts["NMOS gates judged"] == 1
    assert counts["PMOS gates judged"] == 0 and counts["shortest PMOS L"] == "none"


# --- rows -------------------------------------------------------------------------------------------

@pytest.mark.parametrize("rows,judged", [
    ("all", {"hv_row_a", "lv_row_b"}),
    (["hv_*"], {"hv_row_a"}),
    (["lv_row_b"], {"lv_row_b"}),
    (["xx_*", "hv_row_?"], {"hv_row_a"}),
])
def test_rows_select_the_cells_judged(rows, judged, case_dir, tmp_path):
    """rows: `all`, or cell-name patterns (fnmatch). hv_row_a (L = Gat_a3 - grid) and lv_row_b (no
    ThickGateOx) both fail when judged; a cell whose name matches no entry is not judged by this rule:
    it passes with 0 gates and its counts say it is in no thick-oxide row."""
    gds, _ = CASES.write_case("rows", case_dir)
    rc, s = run_deck(gds, ["hv_row_a", "lv_row_b"], tmp_path, rules_file=rows_file(tmp_path, rows))
    assert rc == 1
    cells = s["cells_of"]["thick_oxide"]
    for cell in ("hv_row_a", "lv_row_b"):
        if cell in judged:
            assert cells[cell]["verdict"] == "fail" and cells[cell]["markers"] == 1, cells[cell]
            assert cells[cell]["counts"]["in a thick-oxide row"] == "yes"
        else:
            assert cells[cell] == {"verdict": "pass", "markers": 0, "counts": {
                "in a thick-oxide row": "no (not judged by this rule)", "gates judged": 0}}, cells[cell]
    text = (tmp_path / "run.summary.txt").read_text()
    shown = "all" if rows == "all" else ", ".join(rows)
    assert f"  value: rows = {shown} (rule file thick_oxide.rows: " in text


def test_in_row():
    assert thick_oxide.in_row("hv_inv_1", "all")
    assert thick_oxide.in_row("hv_inv_1", ["hv_*"]) and not thick_oxide.in_row("sg13g2_inv_1", ["hv_*"])
    assert not thick_oxide.in_row("HV_INV_1", ["hv_*"])   # case-sensitive
    assert thick_oxide.in_row("b", ["a", "b"]) and not thick_oxide.in_row("c", ["a", "b"])


# --- input the rule cannot judge, and a layer absent -------------------------------------------------

def test_gatpoly_without_activ_is_an_error(case_dir, tmp_path):
    """A cell holding GatPoly in a GDS with no Activ: no gate can be found, which is never a pass. The
    cell gets the verdict ERROR with one line (exit 3)."""
    gds, cell = CASES.write_case("gatpoly_no_activ", case_dir)
    rc, s = run_deck(gds, [cell], tmp_path)
    assert rc == 3
    assert s["rules"]["thick_oxide"]["verdict"] == "error"
    assert s["cells_of"]["thick_oxide"][cell]["verdict"] == "error"
    text = (tmp_path / "run.summary.txt").read_text()
    [err] = [ln for ln in text.splitlines() if ln.startswith("    error: ")]
    assert "holds GatPoly but the GDS holds no Activ (1/0): no gate can be found to judge" in err
    assert "Activ (1/0) absent: no gate to judge" in s["could_not_see"]["thick_oxide"]


def test_no_thick_gate_oxide_in_the_gds_fails_every_gate(built, tmp_path):
    """A copy of the built hv_inv_1 with every ThickGateOx shape removed (tests/faults/
    deck_remove_layer.py): each gate fails as not covered, and the summary says the GDS holds
    no ThickGateOx and what the rule could not see without it."""
    copy = tmp_path / "hv_inv_1.copy.gds"
    shutil.copyfile(built / "hv_inv_1.gds", copy)
    out = tmp_path / "hv_inv_1.notgo.gds"
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "deck_remove_layer.py"), str(copy),
                        "hv_inv_1", str(out), "ThickGateOx"], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 0 and out.is_file(), p.stdout + p.stderr
    rc, s = run_deck(out, ["hv_inv_1"], tmp_path)
    assert rc == 1
    counts = _counts(s, "hv_inv_1")
    gates = counts["NMOS gates judged"] + counts["PMOS gates judged"]
    assert gates >= 2 and counts["gates not covered by ThickGateOx"] == gates
    assert s["rules"]["thick_oxide"]["markers"] == gates
    assert all(m.endswith("not covered by ThickGateOx") for m in markers(tmp_path))
    assert "ThickGateOx (44/0)" in s["header"]["layers absent"]
    assert (f"ThickGateOx (44/0) absent: {thick_oxide.BLIND['ThickGateOx']}"
            in s["could_not_see"]["thick_oxide"])
    # the same cell with its ThickGateOx passes
    rc, s = run_deck(built / "hv_inv_1.gds", ["hv_inv_1"], tmp_path, name="intact")
    assert rc == 0 and s["could_not_see"]["thick_oxide"].startswith("nothing")


# --- the library's cells ---------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["full", "partial"])
def test_library_cells_pass_every_built_rule(mode, built, tmp_path):
    """Every cell of the library (config/library.yaml) holding Activ, in unleak_hv.gds, and the
    abutment arrays pass every rule built in this release (unleak.rules.BUILT, as flow.library asks
    them) with the project's rule file; thick_oxide judges each gate of each comb cell."""
    asked = ",".join(rules.BUILT)
    rc, s = run_deck(built / "unleak_hv.gds", [], tmp_path, name=f"cells.{mode}", only=asked)
    assert rc == 0, (tmp_path / f"cells.{mode}.summary.txt").read_text()
    assert s["rules_asked"] == rules.BUILT and s["result"] == "pass"
    for c in library.names("comb"):
        counts = _counts(s, c)
        assert counts["NMOS gates judged"] >= 1 and counts["PMOS gates judged"] >= 1, (c, counts)
        assert counts["gates passed"] == counts["NMOS gates judged"] + counts["PMOS gates judged"], (c, counts)
        assert counts["shortest NMOS L"] == f"{rule('Gat_a3')} um" or float(
            counts["shortest NMOS L"].split()[0]) > rule("Gat_a3")
    argv = ["--gds", str(built / "arrays.gds"), "--rules", str(RULES), "--rules-only", asked, "--mode", mode,
            "--out", str(tmp_path), "--name", f"arrays.{mode}"]
    assert cli.main(argv) == 0, (tmp_path / f"arrays.{mode}.summary.txt").read_text()
    s = report.read_summary(tmp_path / f"arrays.{mode}.summary.txt", rules.RULE_IDS)
    assert s["rules"]["thick_oxide"] == {"verdict": "pass", "markers": 0, "reason": ""}


@pytest.mark.parametrize("fill", library.names("fill"))
def test_fill_cell_own_gds_has_nothing_to_judge(fill, built, tmp_path):
    rc, s = run_deck(built / f"{fill}.gds", [], tmp_path)
    assert rc == 0
    counts = _counts(s, fill)
    assert counts["NMOS gates judged"] == 0 and counts["PMOS gates judged"] == 0


# --- agreement with the kit ------------------------------------------------------------------------

def test_cases_agree_with_the_kit(case_dir, tmp_path):
    """The unleak specification, section "Proof": every case of CASES placed in one atlas
    (tests/kit_agreement.py), one run of the kit's run_drc.py (full rule set, density off). Per case:
    the kit flags exactly the categories CASES lists and no other category at all (the cases are drawn
    clean for every other kit rule); deck fails == the kit flags it in Gat.a3, Gat.a4 or a TGO.*
    category (the deck run here on each case's own GDS), except the cases of KIT_DISAGREES, where the
    deck fails and the kit flags none (asserted as they are; each has a row in UNMET.md)."""
    cases = [(n, *CASES.write_case(n, case_dir)) for n in CASES.CASES]
    gds, frames = kit_agreement.atlas(cases, tmp_path / "atlas.gds", ATLAS_GAP_UM)
    found = kit_agreement.kit_markers(gds, tmp_path / "kit")
    every = kit_agreement.verdicts(frames, found, list(found))
    compared = [c for c in found if c in CASES.L_RULES or c.startswith("TGO.")]
    kit = kit_agreement.verdicts(frames, found, compared)
    problems = []
    for name, want in CASES.CASES.items():
        if every[name] != sorted(want["kit"]):
            problems.append(f"{name}: the kit flags {every[name]}, the case expects {sorted(want['kit'])}")
        case_gds, cell = CASES.write_case(name, case_dir)
        rc, s = run_deck(case_gds, [cell], tmp_path / "deck" / name)
        deck_fails = rc == 1 and s["rules"]["thick_oxide"]["verdict"] == "fail"
        kit_fails = bool(kit[name])
        if name in CASES.KIT_DISAGREES:
            if not (deck_fails and not kit_fails):
                problems.append(f"{name}: listed as a disagreement (deck fails, kit passes), but deck fails "
                                f"{deck_fails}, kit flags {kit[name]}")
        elif deck_fails != kit_fails:
            problems.append(f"{name}: deck {'fails' if deck_fails else 'passes'}, kit flags {kit[name]}")
    agreed = len(CASES.CASES) - len(CASES.KIT_DISAGREES)
    print(f"thick_oxide cases: {agreed} agree with the kit, {len(CASES.KIT_DISAGREES)} disagree as listed")
    assert not problems, "\n".join(problems)


def test_every_disagreement_has_an_unmet_row():
    unmet = (ROOT / "UNMET.md").read_text()
    section = unmet.split("\n## Rules of the deck", 1)[1].split("\n## ", 1)[0]
    for name in CASES.KIT_DISAGREES:
        assert re.search(rf"^\| thick_oxide case {name} \|", section, re.M), f"UNMET.md has no row for {name}"


def test_docs_list_every_case_with_its_verdict():
    """docs/deck_rules.md, section thick_oxide: one table row per case with its verdict and marker
    count, and the kit's verdict for the compared cases."""
    text = (ROOT / "docs" / "deck_rules.md").read_text()
    section = text.split("\n## thick_oxide\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for ln in section.splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cols) >= 4 and cols[0] in JUDGED:
            rows[cols[0]] = cols[1:3]
    assert sorted(rows) == sorted(JUDGED)
    for case, (deck, kit) in rows.items():
        want = JUDGED[case]
        m = re.fullmatch(r"(pass|fail)(?: \((\d+) markers?\))?", deck)
        assert m and m.group(1) == want["verdict"], (case, deck)
        assert m.group(2) is None or int(m.group(2)) == want["markers"], (case, deck)
        if case in CASES.CASES:
            assert kit == (", ".join(want["kit"]) or "clean"), (case, kit)
