"""Level 3, deck: rule nwell_distance on its generated cases, the built cells and a planted patch.

The unleak specification, section "Rules of the deck", rule 2: the distance from NMOS n+ Activ to NWell
is at least a set multiple (rule file nwell_distance.multiple, 1 or 2) of the kit's NW.d1. Section
"Proof": every deck rule has generated cases, one just inside and one just past each limit
(tests/cases/nwell_distance/make_cases.py: the NWell at exactly the limit and one kit grid closer, to
the right, above and at a corner, at both multiples); where a deck spacing equals a kit rule its
verdict agrees with run_drc.py on the same shapes (multiple 1 against the kit's NW.d1, all cases in
one kit run); a planted patch, an NWell moved just inside twice the minimum
(tests/faults/nwell_moved.py on a copy of a built cell), must fail.
"""
from __future__ import annotations

import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from unleak import cli, library, report, rules
from unleak.db import kdb
from unleak.kit import LAYERS, rule
from cells_support import env, load_module, setup_env
import deck_support
import kit_agreement

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "config" / "unleak.yaml"
FAULTS = ROOT / "tests" / "faults"
RID = "nwell_distance"

setup_env()
CASES = load_module(ROOT / "tests" / "cases" / "nwell_distance" / "make_cases.py", "nwell_distance_cases")

# Where the deck (following the rule text) and the kit's NW.d1 code part: case -> (deck verdict at
# multiple 1, kit NW.d1 flags the case, why). UNMET.md, section "Rules of the deck", has a row for each.
KIT_DISAGREES = {
    "partly_inside": ("fail", False,
                      "the kit's NW.d1 is NWell.ext_separation(NActHV_ana, 0.62.um) without "
                      "consider_overlaps_as_errors (its NW.d sets it): an n+ region across the NWell edge is "
                      "not reported by NW.d1 (the kit's full run flags the case under NW.e1 instead)"),
}


@pytest.fixture(scope="module")
def case_dir(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("nwell_distance_cases")
    CASES.write_all(d)
    return d


@pytest.fixture(scope="module")
def rule_files(tmp_path_factory) -> dict[int, Path]:
    """The project's rule file, and a copy that differs only in nwell_distance.multiple (1)."""
    d = tmp_path_factory.mktemp("nwell_distance_rules")
    text = RULES.read_text()
    out = {}
    for m in (1, 2):
        new, n = re.subn(r"(?m)^(nwell_distance:\n(?:  #.*\n)*  multiple: )\d+$", rf"\g<1>{m}", text)
        assert n == 1, "nwell_distance.multiple not found in config/unleak.yaml"
        (d / f"m{m}.yaml").write_text(new)
        out[m] = d / f"m{m}.yaml"
    assert out[2].read_text() == text, "the project's rule file has nwell_distance.multiple 2"
    return out


def run_deck(gds: Path, cell: str, rules_file: Path, out: Path, name: str = "run") -> tuple[int, dict, Path]:
    return deck_support.run_deck(gds, [cell], out, rules_file=rules_file, rules_only=RID, name=name)

markers = deck_support.markers

lyrdb_boxes = deck_support.marker_boxes

def um(v_dbu: float) -> float:
    return round(v_dbu * CASES.DBU, 6)


# --- the cases ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("multiple", [1, 2])
@pytest.mark.parametrize("case", list(CASES.CASES))
def test_case(case, multiple, case_dir, rule_files, tmp_path):
    verdict, count = CASES.CASES[case][f"m{multiple}"]
    gds, cell = CASES.write_case(case, case_dir)
    rc, summ, lyrdb = run_deck(gds, cell, rule_files[multiple], tmp_path)
    r = summ["rules"][RID]
    assert (r["verdict"], r["markers"]) == (verdict, count), CASES.CASES[case]["text"]
    assert rc == (0 if verdict == "pass" else 1)
    db = report.read_lyrdb(lyrdb)
    assert db.categories[RID]["items"] == count and db.categories[RID]["verdict"] == verdict


def _read_boxes(gds: Path, cell: str, layer: str) -> list:
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*LAYERS[layer])
    return [p.bbox() for p in kdb.Region(ly.cell(cell).begin_shapes_rec(li)).merged().each()] if li is not None else []


@pytest.mark.parametrize("m", [1, 2])
@pytest.mark.parametrize("direction", CASES.DIRS)
def test_cases_straddle_the_limit(direction, m, case_dir):
    """The pairs are drawn from the kit's NW_d1 and grid, read back from the written GDS here: along x
    and y the NWell lies exactly at m x NW_d1 and one grid closer; at the corner dx = dy on the grid,
    the one at the limit reaching it (sqrt(dx^2 + dy^2) >= limit) and one grid less not."""
    limit = m * int(round(rule("NW_d1") / CASES.DBU))
    grid = int(round(rule("grid") / CASES.DBU))
    steps = []
    for case in (f"{direction}_at_{m}x", f"{direction}_{m}x_one_grid_closer"):
        gds, cell = CASES.write_case(case, case_dir)
        [a] = _read_boxes(gds, cell, "Activ")
        [w] = _read_boxes(gds, cell, "NWell")
        dx, dy = w.left - a.right, w.bottom - a.top
        if direction == "right":
            assert dy < 0
            steps.append(dx)
        elif direction == "above":
            assert dx < 0
            steps.append(dy)
        else:
            assert dx == dy and dx % grid == 0
            steps.append(dx)
    at, closer = steps
    assert at - closer == grid
    if direction == "corner":
        assert 2 * at * at >= limit * limit > 2 * closer * closer
    else:
        assert at == limit


@pytest.mark.parametrize("m", [1, 2])
@pytest.mark.parametrize("direction", CASES.DIRS)
def test_nearest_distance_reported(direction, m, case_dir, rule_files, tmp_path):
    """The summary's nearest distance is the drawn one (the Euclidean corner distance for the corner)."""
    limit = m * int(round(rule("NW_d1") / CASES.DBU))
    k = CASES.corner_step(limit) if direction == "corner" else limit
    want = round(math.sqrt(2) * k * CASES.DBU, 4) if direction == "corner" else um(k)
    gds, cell = CASES.write_case(f"{direction}_at_{m}x", case_dir)
    _, summ, _ = run_deck(gds, cell, rule_files[2], tmp_path)
    counts = summ["cells_of"][RID][cell]["counts"]
    assert counts == {"n+ regions judged": 1, "well ties not judged": 0, "nearest NWell distance um": str(want)}


@pytest.mark.parametrize("case", sorted(CASES.NEAREST))
def test_nearest_distance_of_the_other_cases(case, case_dir, rule_files, tmp_path):
    """nearest_left and nearest_right hold two NMOS at unequal distances from one NWell, the nearer one
    on either side: both report the smaller distance. nwell_elsewhere: no NWell in the cell, none."""
    gds, cell = CASES.write_case(case, case_dir)
    _, summ, _ = run_deck(gds, cell, rule_files[2], tmp_path)
    got = summ["cells_of"][RID][cell]["counts"]["nearest NWell distance um"]
    assert got == str(CASES.NEAREST[case]), (case, got)


def test_well_tie_is_counted_not_judged(case_dir, rule_files, tmp_path):
    gds, cell = CASES.write_case("well_tie_far_nmos", case_dir)
    rc, summ, _ = run_deck(gds, cell, rule_files[2], tmp_path)
    assert rc == 0
    assert summ["cells_of"][RID][cell]["counts"] == {"n+ regions judged": 1, "well ties not judged": 1,
                                                     "nearest NWell distance um": str(CASES.FAR)}


@pytest.mark.parametrize("case", sorted(CASES.FAILING_SIDE))
def test_one_marker_on_the_failing_nmos(case, case_dir, rule_files, tmp_path):
    """Two NMOS on both sides of one NWell, one at the limit and one a grid closer: exactly one marker
    at the multiple the case is drawn for, on the n+ polygon a grid closer (left or right)."""
    m = 1 if case.startswith("pair_1x") else 2
    gds, cell = CASES.write_case(case, case_dir)
    acts = sorted(_read_boxes(gds, cell, "Activ"), key=lambda b: b.left)
    [well] = _read_boxes(gds, cell, "NWell")
    bad = acts[0] if CASES.FAILING_SIDE[case] == "left" else acts[1]
    rc, summ, lyrdb = run_deck(gds, cell, rule_files[m], tmp_path)
    assert rc == 1 and summ["rules"][RID]["markers"] == 1
    [msg] = markers(tmp_path)
    limit = m * rule("NW_d1")
    d = um(m * int(round(rule("NW_d1") / CASES.DBU)) - int(round(rule("grid") / CASES.DBU)))
    box = f"({um(bad.left)}, {um(bad.bottom)})-({um(bad.right)}, {um(bad.top)}) um"
    wbox = f"({um(well.left)}, {um(well.bottom)})-({um(well.right)}, {um(well.top)}) um"
    assert msg == f"marker 1: n+ Activ at {box}: {d} um from NWell at {wbox}, below {m} x NW.d1 = {round(limit, 6)} um"
    [boxes] = lyrdb_boxes(lyrdb)
    assert bad.to_dtype(CASES.DBU) in boxes
    assert summ["cells_of"][RID][cell]["counts"]["nearest NWell distance um"] == str(d)


def test_marker_holds_the_nwell_part_and_the_nearest_approach(case_dir, rule_files, tmp_path):
    """right_2x_one_grid_closer at multiple 2: the marker holds the n+ polygon, the part of the NWell
    within the limit of it, and the polygon of the nearest edge pair (between the two facing edges)."""
    gds, cell = CASES.write_case("right_2x_one_grid_closer", case_dir)
    [a] = _read_boxes(gds, cell, "Activ")
    [w] = _read_boxes(gds, cell, "NWell")
    rc, _, lyrdb = run_deck(gds, cell, rule_files[2], tmp_path)
    assert rc == 1
    [boxes] = lyrdb_boxes(lyrdb)
    assert boxes[0] == a.to_dtype(CASES.DBU)
    part = [b for b in boxes[1:] if b.left == um(w.left)]
    assert part and all(b.right <= um(w.right) for b in part)
    gap = [b for b in boxes if b.left == um(a.right) and b.right == um(w.left)]
    assert gap, boxes


@pytest.mark.parametrize("case,word", [("touching", "touches NWell at (1.45, -1.0)-(4.45, 2.0) um"),
                                       ("corner_touching", "touches NWell at (1.45, 1.0)-(4.45, 4.0) um"),
                                       ("partly_inside", "lies partly inside NWell at (1.25, -1.0)-(4.25, 2.0) um "
                                                         "(overlap at (1.25, 0.0)-(1.45, 1.0) um)")])
@pytest.mark.parametrize("multiple", [1, 2])
def test_touch_and_overlap_are_distance_zero(case, word, multiple, case_dir, rule_files, tmp_path):
    gds, cell = CASES.write_case(case, case_dir)
    rc, summ, _ = run_deck(gds, cell, rule_files[multiple], tmp_path)
    assert rc == 1
    [msg] = markers(tmp_path)
    limit = round(multiple * rule("NW_d1"), 6)
    assert msg == (f"marker 1: n+ Activ at (0.0, 0.0)-(1.45, 1.0) um: {word}: distance 0 um, below "
                   f"{multiple} x NW.d1 = {limit} um"), msg
    assert summ["cells_of"][RID][cell]["counts"]["nearest NWell distance um"] == "0.0"


def test_values_in_the_summary(case_dir, rule_files, tmp_path):
    gds, cell = CASES.write_case("right_at_2x", case_dir)
    for m in (1, 2):
        run_deck(gds, cell, rule_files[m], tmp_path, f"m{m}")
        text = (tmp_path / f"m{m}.summary.txt").read_text()
        assert f"value: multiple = {m} (rule file nwell_distance.multiple)" in text
        assert f"value: minimum = {rule('NW_d1')} um (kit NW_d1, NW.d1 NWell space to N+Activ inside ThickGateOx)" in text
        assert f"value: limit = {round(m * rule('NW_d1'), 6)} um (multiple x kit NW_d1)" in text


def test_docs_list_every_case_with_its_verdicts():
    """docs/deck_rules.md, section nwell_distance: one table row per case of make_cases.py, with the
    verdict at multiple 1 and at multiple 2 (and the marker count where the row gives one)."""
    text = (ROOT / "docs" / "deck_rules.md").read_text()
    section = text.split("\n## nwell_distance\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for ln in section.splitlines():
        cols = [c.strip().strip("`") for c in ln.strip().strip("|").split("|")]
        if len(cols) >= 4 and cols[0] in CASES.CASES:
            rows[cols[0]] = cols[1:3]
    assert sorted(rows) == sorted(CASES.CASES)
    for case, cells in rows.items():
        for m, cell in zip((1, 2), cells):
            verdict, count = CASES.CASES[case][f"m{m}"]
            got = re.fullmatch(r"(pass|fail)(?: \((\d+) markers?\))?", cell)
            assert got and got.group(1) == verdict, (case, m, cell)
            assert got.group(2) is None or int(got.group(2)) == count, (case, m, cell)


# --- agreement with the kit's NW.d1 --------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_nw_d1(case_dir, tmp_path_factory) -> dict[str, bool]:
    """One full kit run (signoff.drc.run) on all cases placed side by side: per case, whether the kit's
    NW.d1 flags it."""
    d = tmp_path_factory.mktemp("nwell_distance_kit")
    cases = [(n, *CASES.write_case(n, case_dir)) for n in CASES.CASES]
    # 5 um between cases: far more than NW.d1 (0.62 um) reaches
    gds, frames = kit_agreement.atlas(cases, d / "atlas.gds", 5.0)
    found = kit_agreement.verdicts(frames, kit_agreement.kit_markers(gds, d / "run"), ["NW.d1"])
    return {n: "NW.d1" in cats for n, cats in found.items()}


@pytest.mark.xdist_group("kit_drc_nw_d1")
def test_multiple_1_agrees_with_kit_nw_d1(kit_nw_d1, case_dir, rule_files, tmp_path):
    """The unleak specification, section "Proof": nwell_distance at multiple 1 agrees with run_drc.py's
    NW.d1 on every case, except where the kit's code departs from its own rule text ("Min. NWell space to
    external N+Activ inside ThickGateOx"): there the deck follows the text, and this test asserts both
    verdicts as they are (KIT_DISAGREES; UNMET.md lists them)."""
    assert sorted(kit_nw_d1) == sorted(CASES.CASES)
    assert any(kit_nw_d1.values()) and not all(kit_nw_d1.values())
    agree = 0
    for case in CASES.CASES:
        gds, cell = CASES.write_case(case, case_dir)
        _, summ, _ = run_deck(gds, cell, rule_files[1], tmp_path / case)
        deck = summ["rules"][RID]["verdict"]
        if case in KIT_DISAGREES:
            want_deck, want_kit, _ = KIT_DISAGREES[case]
            assert (deck, kit_nw_d1[case]) == (want_deck, want_kit), case
        else:
            assert (deck == "fail") == kit_nw_d1[case], (case, deck, kit_nw_d1[case])
            agree += 1
    assert agree == len(CASES.CASES) - len(KIT_DISAGREES)


def test_kit_disagreements_are_listed_in_unmet():
    text = (ROOT / "UNMET.md").read_text()
    section = text.split("## Rules of the deck", 1)[1].split("\n## ", 1)[0]
    for case in KIT_DISAGREES:
        assert f"nwell_distance case {case}" in section, case


# --- the built cells and the planted patch ---------------------------------------------------------

def _nearest_drawn(gds: Path, cell: str) -> float:
    """The built cell's n+ to NWell distance read here from its shapes: the cells draw one NWell across
    the top and the NMOS below it, so it is the NWell's bottom less the highest top of n+ Activ
    outside NWell."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    reg = {n: kdb.Region(c.begin_shapes_rec(ly.find_layer(*LAYERS[n]))).merged() for n in ("Activ", "pSD", "NWell")}
    n_act = (reg["Activ"] - reg["pSD"]).merged().not_inside(reg["NWell"])
    [well] = list(reg["NWell"].each())
    assert all(p.bbox().top <= well.bbox().bottom for p in n_act.each())
    return um(well.bbox().bottom - max(p.bbox().top for p in n_act.each()))


def test_built_cells_pass(built, tmp_path):
    """Every cell of the library passes with the project's rule file (multiple 2): the comb cells with
    their NMOS judged and the nearest distance as drawn, hv_tap with its well tie only, the arrays, and
    the fill cells on their own GDS with nothing to judge."""
    cells = library.names()
    with_activ = [c for c in cells if c not in library.names("fill")]
    argv = ["--gds", str(built / "unleak_hv.gds"), "--rules", str(RULES), "--rules-only", RID,
            "--out", str(tmp_path), "--name", "cells"]
    for c in with_activ:
        argv += ["--cell", c]
    assert cli.main(argv) == 0
    s = report.read_summary(tmp_path / "cells.summary.txt")
    assert s["rules"][RID] == {"verdict": "pass", "markers": 0, "reason": ""}
    for c in library.names("comb"):
        counts = s["cells_of"][RID][c]["counts"]
        assert counts["n+ regions judged"] >= 1 and counts["well ties not judged"] >= 1
        assert counts["nearest NWell distance um"] == str(_nearest_drawn(built / f"{c}.gds", c)), (c, counts)
        assert float(counts["nearest NWell distance um"]) >= 2 * rule("NW_d1")
    assert s["cells_of"][RID]["hv_tap"]["counts"] == {"n+ regions judged": 0, "well ties not judged": 1,
                                                       "nearest NWell distance um": "none"}
    assert cli.main(["--gds", str(built / "arrays.gds"), "--rules", str(RULES), "--rules-only", RID,
                     "--out", str(tmp_path), "--name", "arrays"]) == 0
    for fill in library.names("fill"):
        assert cli.main(["--gds", str(built / f"{fill}.gds"), "--rules", str(RULES), "--rules-only", RID,
                         "--out", str(tmp_path), "--name", fill]) == 0
        s = report.read_summary(tmp_path / f"{fill}.summary.txt")
        assert s["cells_of"][RID][fill]["counts"]["n+ regions judged"] == 0


def _fault(script: str, built: Path, cell: str, tmp_path: Path, *extra) -> tuple[Path, str]:
    out = tmp_path / f"{cell}.{script}.gds"
    p = subprocess.run([sys.executable, str(FAULTS / f"{script}.py"), str(built / f"{cell}.gds"), cell, str(out),
                        *extra], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 0 and out.is_file(), p.stdout + p.stderr
    return out, p.stdout


@pytest.mark.parametrize("target,m1,m2", [("2x-grid", "pass", "fail"), ("2x", "pass", "pass"),
                                          ("1x-grid", "fail", "fail")])
def test_fault_nwell_moved(target, m1, m2, built, rule_files, tmp_path):
    """tests/faults/nwell_moved.py on a copy of hv_buf_4: its NWell's lower edge moved down to 2 x NW_d1
    - grid above the NMOS fails at multiple 2 and passes at multiple 1; at exactly 2 x NW_d1 it passes
    at multiple 2; at NW_d1 - grid it fails at both."""
    nw, grid = rule("NW_d1"), rule("grid")
    dist = {"2x-grid": 2 * nw - grid, "2x": 2 * nw, "1x-grid": nw - grid}[target]
    gds, said = _fault("nwell_moved", built, "hv_buf_4", tmp_path, target)
    assert f"nearest n+ Activ now {round(dist, 6)} um from NWell" in said, said
    for m, verdict in ((1, m1), (2, m2)):
        rc, summ, _ = run_deck(gds, "hv_buf_4", rule_files[m], tmp_path / f"m{m}")
        assert summ["rules"][RID]["verdict"] == verdict, (target, m)
        assert rc == (0 if verdict == "pass" else 1)
        counts = summ["cells_of"][RID]["hv_buf_4"]["counts"]
        assert counts["nearest NWell distance um"] == str(round(dist, 6))
        if verdict == "fail":
            ms = markers(tmp_path / f"m{m}")
            assert ms and all(f"{round(dist, 6)} um from NWell" in x and f"below {m} x NW.d1" in x for x in ms), ms


@pytest.mark.parametrize("cell", ["hv_inv_1", "hv_clkbuf_8"])
def test_fault_nwell_moved_other_cells(cell, built, rule_files, tmp_path):
    gds, said = _fault("nwell_moved", built, cell, tmp_path, "2x-grid")
    rc, summ, _ = run_deck(gds, cell, rule_files[2], tmp_path / "m2")
    assert rc == 1 and summ["rules"][RID]["verdict"] == "fail"
    rc, summ, _ = run_deck(gds, cell, rule_files[1], tmp_path / "m1")
    assert rc == 0 and summ["rules"][RID]["verdict"] == "pass"


def test_fault_nwell_moved_refuses_a_move_up(built, tmp_path):
    """A distance above the drawn one would move the NWell edge up: the script stops, writing nothing."""
    out = tmp_path / "up.gds"
    p = subprocess.run([sys.executable, str(FAULTS / "nwell_moved.py"), str(built / "hv_inv_1.gds"), "hv_inv_1",
                        str(out), "5.0"], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode != 0 and "would not move it down" in p.stderr and not out.exists()


def test_no_nwell_in_the_gds_is_an_error(built, rule_files, tmp_path):
    """A built cell's copy with every NWell shape deleted (tests/faults/deck_remove_layer.py): its NMOS
    cannot be measured against NWell, so the cell gets ERROR with one line (exit 3), never a pass."""
    gds, _ = _fault("deck_remove_layer", built, "hv_inv_1", tmp_path, "NWell")
    rc, summ, _ = run_deck(gds, "hv_inv_1", rule_files[2], tmp_path / "deck")
    assert rc == 3
    assert summ["rules"][RID]["verdict"] == "error"
    assert summ["cells_of"][RID]["hv_inv_1"]["verdict"] == "error"
    text = (tmp_path / "deck" / "run.summary.txt").read_text().splitlines()
    i = text.index("  cell hv_inv_1: ERROR markers=0")
    below = list(itertools.takewhile(lambda ln: ln.startswith("    "), text[i + 1:]))   # the cell's own lines
    assert len(below) == 1 and below[0].startswith("    error: RuntimeError: ") \
        and "the GDS holds no NWell (31/0) at all" in below[0], text[i:i + 3]
    assert "NWell (31/0) absent: " + "no NWell to measure to" in summ["could_not_see"][RID]
