"""Level 3, deck: rule narrow on its generated cases and the built cells.

The unleak specification, section "Rules of the deck", rule 3: transistors narrower than the rule
file's floor (narrow.min_width) are flagged. Section "Proof": every deck rule has generated cases, one
just inside and one just past each limit (tests/cases/narrow/make_cases.py: W at the floor and one
kit grid below it, for NMOS and PMOS; a three-finger device with one finger a grid below the floor;
two devices with the narrow one left and right; a gate with no source/drain). No kit rule equals this
floor, so there is no comparison with the kit's run_drc.py.
"""
from __future__ import annotations

import itertools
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

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "config" / "unleak.yaml"
FAULTS = ROOT / "tests" / "faults"
RID = "narrow"

setup_env()
CASES = load_module(ROOT / "tests" / "cases" / "narrow" / "make_cases.py", "narrow_cases")


@pytest.fixture(scope="module")
def case_dir(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("narrow_cases")
    CASES.write_all(d)
    return d


def run_deck(gds: Path, cell: str, out: Path, name: str = "run") -> tuple[int, dict, Path]:
    return deck_support.run_deck(gds, [cell], out, rules_file=RULES, rules_only=RID, name=name)

markers = deck_support.markers

lyrdb_boxes = deck_support.marker_boxes

def um(v_dbu: float) -> float:
    return round(v_dbu * CASES.DBU, 6)


def box_text(b) -> str:
    return f"({um(b.left)}, {um(b.bottom)})-({um(b.right)}, {um(b.top)}) um"


@pytest.mark.parametrize("case", list(CASES.CASES))
def test_case(case, case_dir, tmp_path):
    want = CASES.CASES[case]
    gds, cell = CASES.write_case(case, case_dir)
    rc, summ, lyrdb = run_deck(gds, cell, tmp_path)
    r = summ["rules"][RID]
    assert (r["verdict"], r["markers"]) == (want["verdict"], want["markers"]), want["text"]
    assert rc == (0 if want["verdict"] == "pass" else 1)
    db = report.read_lyrdb(lyrdb)
    assert db.categories[RID]["items"] == want["markers"] and db.categories[RID]["verdict"] == want["verdict"]


def _gates(gds: Path, cell: str) -> list:
    """Gate boxes (GatPoly and Activ) read back from the written GDS, left to right."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    reg = {n: kdb.Region(c.begin_shapes_rec(ly.find_layer(*LAYERS[n]))).merged() for n in ("Activ", "GatPoly")}
    return sorted((p.bbox() for p in (reg["Activ"] & reg["GatPoly"]).merged().each()), key=lambda b: (b.bottom, b.left))


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_widths_straddle_the_floor(kind, case_dir):
    """The pair is drawn from the rule file's floor and the kit's grid, read back here: W at the floor
    and one grid below it."""
    floor = int(round(CASES.floor_um() / CASES.DBU))
    grid = int(round(rule("grid") / CASES.DBU))
    [at] = _gates(*CASES.write_case(f"{kind}_at_floor", case_dir))
    [below] = _gates(*CASES.write_case(f"{kind}_floor_minus_grid", case_dir))
    assert (at.height(), below.height()) == (floor, floor - grid)


@pytest.mark.parametrize("case,kind,length_key", [("nmos_floor_minus_grid", "NMOS", "Gat_a3"),
                                                  ("pmos_floor_minus_grid", "PMOS", "Gat_a4")])
def test_marker_text_and_shape(case, kind, length_key, case_dir, tmp_path):
    gds, cell = CASES.write_case(case, case_dir)
    [gate] = _gates(gds, cell)
    rc, summ, lyrdb = run_deck(gds, cell, tmp_path)
    assert rc == 1
    [msg] = markers(tmp_path)
    w = um(gate.height())
    assert msg == (f"marker 1: {kind} gate at {box_text(gate)}: W = {w} um, below the floor {CASES.floor_um()} um "
                   f"(L = {rule(length_key)} um)")
    assert lyrdb_boxes(lyrdb) == [[gate.to_dtype(CASES.DBU)]]
    counts = summ["cells_of"][RID][cell]["counts"]
    assert counts[f"{kind} gates judged"] == 1 and counts[f"narrowest {kind} W um"] == str(w)


def test_one_narrow_finger_of_three(case_dir, tmp_path):
    """Three fingers on one Activ, each a gate of its own: the middle one a grid below the floor gets
    the one marker; with every finger at the floor the device passes."""
    gds, cell = CASES.write_case("fingers_one_narrow", case_dir)
    gates = sorted(_gates(gds, cell), key=lambda b: b.left)
    assert len(gates) == 3
    rc, summ, lyrdb = run_deck(gds, cell, tmp_path)
    assert rc == 1
    [msg] = markers(tmp_path)
    assert f"NMOS gate at {box_text(gates[1])}: W = {um(gates[1].height())} um" in msg
    assert lyrdb_boxes(lyrdb) == [[gates[1].to_dtype(CASES.DBU)]]
    assert summ["cells_of"][RID][cell]["counts"]["NMOS gates judged"] == 3


@pytest.mark.parametrize("case,side", [("pair_narrow_left", 0), ("pair_narrow_right", 1)])
def test_narrow_device_left_or_right(case, side, case_dir, tmp_path):
    """Two NMOS, one a grid below the floor (left, then right), and two PMOS of unequal widths (the
    narrower one right, then left): one marker, on the narrow NMOS; the narrowest W of each kind is the
    smaller one in both orders."""
    gds, cell = CASES.write_case(case, case_dir)
    nmos = sorted([b for b in _gates(gds, cell) if b.bottom < int(round(CASES.PMOS_Y / CASES.DBU))], key=lambda b: b.left)
    rc, summ, lyrdb = run_deck(gds, cell, tmp_path)
    assert rc == 1
    [msg] = markers(tmp_path)
    assert f"NMOS gate at {box_text(nmos[side])}:" in msg, msg
    assert lyrdb_boxes(lyrdb) == [[nmos[side].to_dtype(CASES.DBU)]]
    counts = summ["cells_of"][RID][cell]["counts"]
    floor, grid = CASES.floor_um(), rule("grid")
    assert counts == {"NMOS gates judged": 2, "narrowest NMOS W um": str(round(floor - grid, 6)),
                      "PMOS gates judged": 2, "narrowest PMOS W um": str(min(CASES.WIDE_A, CASES.WIDE_B))}


def test_gate_without_source_drain(case_dir, tmp_path):
    gds, cell = CASES.write_case("no_source_drain", case_dir)
    rc, summ, _ = run_deck(gds, cell, tmp_path)
    assert rc == 1
    [msg] = markers(tmp_path)
    assert msg == (f"marker 1: NMOS gate at (0.0, 0.0)-({CASES.NO_SD}, {CASES.NO_SD}) um: no source/drain edge "
                   f"(GatPoly covers its Activ whole), so W = 0 um, below the floor {CASES.floor_um()} um")
    assert summ["cells_of"][RID][cell]["counts"]["narrowest NMOS W um"] == "0.0"


def test_value_in_the_summary(case_dir, tmp_path):
    gds, cell = CASES.write_case("nmos_at_floor", case_dir)
    run_deck(gds, cell, tmp_path)
    text = (tmp_path / "run.summary.txt").read_text()
    assert f"value: floor = {CASES.floor_um()} um (rule file narrow.min_width)" in text


def test_docs_list_every_case_with_its_verdict():
    """docs/deck_rules.md, section narrow: one table row per case of make_cases.py with its verdict
    (and the marker count where the row gives one)."""
    text = (ROOT / "docs" / "deck_rules.md").read_text()
    section = text.split("\n## narrow\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for ln in section.splitlines():
        cols = [c.strip().strip("`") for c in ln.strip().strip("|").split("|")]
        if len(cols) >= 3 and cols[0] in CASES.CASES:
            rows[cols[0]] = cols[1]
    assert sorted(rows) == sorted(CASES.CASES)
    for case, cell in rows.items():
        got = re.fullmatch(r"(pass|fail)(?: \((\d+) markers?\))?", cell)
        assert got and got.group(1) == CASES.CASES[case]["verdict"], (case, cell)
        assert got.group(2) is None or int(got.group(2)) == CASES.CASES[case]["markers"], (case, cell)


# --- the built cells -------------------------------------------------------------------------------

def test_built_cells_pass(built, tmp_path):
    """Every cell of the library passes with the project's rule file (floor 0.8 um): each comb cell with
    its NMOS and PMOS gates judged, hv_tap and the fill cells with none, and the arrays."""
    with_activ = [c for c in library.names() if c not in library.names("fill")]
    argv = ["--gds", str(built / "unleak_hv.gds"), "--rules", str(RULES), "--rules-only", RID,
            "--out", str(tmp_path), "--name", "cells"]
    for c in with_activ:
        argv += ["--cell", c]
    assert cli.main(argv) == 0
    s = report.read_summary(tmp_path / "cells.summary.txt")
    assert s["rules"][RID] == {"verdict": "pass", "markers": 0, "reason": ""}
    floor = CASES.floor_um()
    for c in library.names("comb"):
        counts = s["cells_of"][RID][c]["counts"]
        assert counts["NMOS gates judged"] >= 1 and counts["PMOS gates judged"] >= 1, (c, counts)
        assert float(counts["narrowest NMOS W um"]) >= floor and float(counts["narrowest PMOS W um"]) >= floor, (c, counts)
    assert s["cells_of"][RID]["hv_tap"]["counts"]["NMOS gates judged"] == 0
    assert cli.main(["--gds", str(built / "arrays.gds"), "--rules", str(RULES), "--rules-only", RID,
                     "--out", str(tmp_path), "--name", "arrays"]) == 0
    for fill in library.names("fill"):
        assert cli.main(["--gds", str(built / f"{fill}.gds"), "--rules", str(RULES), "--rules-only", RID,
                         "--out", str(tmp_path), "--name", fill]) == 0


def test_no_activ_in_the_gds_is_an_error(built, tmp_path):
    """A built cell's copy with every Activ shape deleted (tests/faults/deck_remove_layer.py) still holds
    GatPoly: its gates cannot be found, so the cell gets ERROR with one line (exit 3), never a pass."""
    out = tmp_path / "hv_inv_1.noactiv.gds"
    p = subprocess.run([sys.executable, str(FAULTS / "deck_remove_layer.py"), str(built / "hv_inv_1.gds"), "hv_inv_1",
                        str(out), "Activ"], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 0 and out.is_file(), p.stdout + p.stderr
    rc, summ, _ = run_deck(out, "hv_inv_1", tmp_path / "deck")
    assert rc == 3
    assert summ["rules"][RID]["verdict"] == "error" and summ["cells_of"][RID]["hv_inv_1"]["verdict"] == "error"
    text = (tmp_path / "deck" / "run.summary.txt").read_text().splitlines()
    i = text.index("  cell hv_inv_1: ERROR markers=0")
    below = list(itertools.takewhile(lambda ln: ln.startswith("    "), text[i + 1:]))   # the cell's own lines
    assert len(below) == 1 and below[0].startswith("    error: RuntimeError: ") \
        and "the cell holds GatPoly but the GDS holds no Activ (1/0) at all" in below[0], text[i:i + 3]
    assert "Activ (1/0) absent: no gate (GatPoly over Activ) to judge" in summ["could_not_see"][RID]
