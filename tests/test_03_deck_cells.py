"""Level 3, deck: the built rules on the library's real cells, and rule ring on the planted ring faults.

The unleak specification, section "The library": each cell is clean in unleak in both ring modes.
Section "Proof": planted patches on copies must fail ("a ring segment deleted away from any poly
crossing"), and "a ring break at a legal poly crossing still passes in partial mode". The faults are
the scripts in tests/faults/ (ring_segment_deleted.py, ring_poly_break.py), applied to a copy of the
built hv_inv_1 GDS.

The deck runs asked for every rule built in this release (unleak.rules.BUILT: ring, nwell_distance,
narrow, tap_distance, thick_oxide), so each built rule judges the cells, the arrays and the damaged
copies; the cells and arrays must pass every one of them.
The cells come from the tests' one build per session (cells_support.built, generators.build);
test_flow_deck_outputs reads what `python -m flow.library` wrote into the run folder (UNLEAK_RUN).
A fill cell's own GDS holds no Activ and passes with nothing to judge; a copy of hv_inv_1 with its
labels deleted (tests/faults/deck_strip_text.py) is judged and fails rule ring with that reason.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from generators.arrays import tap_row_name
from unleak import report, rules
from unleak.db import kdb
from unleak.rules.ring import NO_TEXT
from cells_support import env
from unleak import library

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "config" / "unleak.yaml"
ENV = env()
CELLS = library.names()          # config/library.yaml
FILLS = library.names("fill")    # the cells that hold no Activ
MODES = ("full", "partial")

pytestmark = pytest.mark.xdist_group("deck_cells")


def deck(gds: Path, cells, mode: str, out: Path, name: str, cells_no_cdl=()) -> tuple[int, dict, str]:
    argv = [sys.executable, "-m", "unleak", "--gds", str(gds), "--rules", str(RULES), "--rules-only", ",".join(rules.BUILT),
            "--mode", mode, "--out", str(out), "--name", name]
    for c in cells:
        argv += ["--cell", c, "--cdl", str(ROOT / "cells" / c / f"{c}.cdl")]
    for c in cells_no_cdl:
        argv += ["--cell", c]
    p = subprocess.run(argv, cwd=ROOT, env=ENV, capture_output=True, text=True)
    summ = out / f"{name}.summary.txt"
    parsed = report.read_summary(summ, rules.RULE_IDS) if summ.exists() else None
    return p.returncode, parsed, p.stdout + p.stderr


@pytest.mark.parametrize("mode", MODES)
def test_cells_pass_ring(mode, built, tmp_path):
    rc, s, log = deck(built / "unleak_hv.gds", CELLS, mode, tmp_path, f"cells.{mode}")
    assert rc == 0, log
    assert s["rules"]["ring"] == {"verdict": "pass", "markers": 0, "reason": ""}
    assert all(s["rules"][r] == {"verdict": "pass", "markers": 0, "reason": ""} for r in rules.BUILT), s["rules"]
    text = (tmp_path / f"cells.{mode}.summary.txt").read_text()
    # each comb cell's NMOS is judged (not skipped), and every judged n+ region is guarded
    for c in library.names("comb"):
        m = re.search(rf"cell {c}: PASS markers=0 \(n\+ regions judged=(\d+),.*n\+ regions guarded=(\d+)\)", text)
        assert m and int(m.group(1)) >= 1 and m.group(1) == m.group(2), text
    for c in ("hv_tap", "hv_fill_1", "hv_fill_2"):
        assert f"cell {c}: PASS markers=0" in text, text
    # a fill cell holds no n+ Activ: nothing is judged in it
    for c in ("hv_fill_1", "hv_fill_2"):
        assert re.search(rf"cell {c}: PASS markers=0 \(n\+ regions judged=0,", text), text
    report.read_lyrdb(tmp_path / f"cells.{mode}.lyrdb")


@pytest.mark.parametrize("mode", MODES)
def test_arrays_pass_ring(mode, built, tmp_path):
    """Top cells made of placed cells (generators.build's abutment arrays) are judged flat and pass."""
    rc, s, log = deck(built / "arrays.gds", [], mode, tmp_path, f"arrays.{mode}",
                      cells_no_cdl=[tap_row_name(c) for c in library.names("comb")]
                      + ["row_tap_fill_inv_tap", "abut_array"])
    assert rc == 0, log
    assert s["rules"]["ring"] == {"verdict": "pass", "markers": 0, "reason": ""}


def apply_fault(script: str, built: Path, tmp_path: Path) -> Path:
    copy = tmp_path / "hv_inv_1.copy.gds"
    shutil.copyfile(built / "hv_inv_1.gds", copy)
    out = tmp_path / f"hv_inv_1.{script}.gds"
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / f"{script}.py"), str(copy), "hv_inv_1",
                        str(out)], cwd=ROOT, env=ENV, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert out.is_file()
    return out


@pytest.mark.parametrize("mode", MODES)
def test_fault_ring_segment_deleted_fails(mode, built, tmp_path):
    gds = apply_fault("ring_segment_deleted", built, tmp_path)
    rc, s, log = deck(gds, ["hv_inv_1"], mode, tmp_path, f"seg.{mode}")
    assert rc == 1, log
    assert s["rules"]["ring"]["verdict"] == "fail" and s["rules"]["ring"]["markers"] == 1
    assert "the p+ ring around it is open at" in (tmp_path / f"seg.{mode}.summary.txt").read_text()


@pytest.mark.parametrize("mode,verdict", [("partial", "pass"), ("full", "fail")])
def test_fault_ring_poly_break(mode, verdict, built, tmp_path):
    gds = apply_fault("ring_poly_break", built, tmp_path)
    rc, s, log = deck(gds, ["hv_inv_1"], mode, tmp_path, f"pb.{mode}")
    assert rc == (0 if verdict == "pass" else 1), log
    assert s["rules"]["ring"]["verdict"] == verdict
    text = (tmp_path / f"pb.{mode}.summary.txt").read_text()
    assert "N-to-P crossing poly=1" in text  # the fault did join the gates through the ring
    if mode == "partial":
        assert "ring gaps bridged by crossing poly=1" in text
    else:
        assert "allowed in partial mode only" in text


def test_fault_scripts_refuse_to_damage_their_input(built, tmp_path):
    copy = tmp_path / "hv_inv_1.gds"
    shutil.copyfile(built / "hv_inv_1.gds", copy)
    before = copy.read_bytes()
    for script in ("ring_segment_deleted", "ring_poly_break"):
        p = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / f"{script}.py"), str(copy), "hv_inv_1",
                            str(copy)], cwd=ROOT, env=ENV, capture_output=True, text=True)
        assert p.returncode != 0
    assert copy.read_bytes() == before


def test_fault_scripts_say_they_are_deliberate():
    """Every script of tests/faults/ (not only the ring ones) opens with the line that says it is a
    deliberate test bug."""
    files = sorted((ROOT / "tests" / "faults").glob("*.py"))
    assert len(files) > 10
    for f in files:
        assert f.read_text().splitlines()[0].startswith("# DELIBERATE TEST BUG"), f


def activ_cells(gds: Path) -> tuple[list[str], list[str]]:
    """(cells with a shape on Activ in the cell or below, the others), read here with a recursive
    shape iterator per cell (not the deck's own bottom-up walk)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(1, 0)
    yes = sorted(c.name for c in ly.each_cell() if li is not None and not c.begin_shapes_rec(li).at_end())
    return yes, sorted(c.name for c in ly.each_cell() if c.name not in yes)


@pytest.mark.parametrize("mode", MODES)
def test_flow_deck_outputs(mode, run_dir):
    """The deck steps of `python -m flow.library` passed every cell in both modes: the cells holding
    Activ in the run over the whole unleak_hv.gds (the fill cells listed there as not judged, for
    that reason), and each fill cell on its own GDS with nothing to judge."""
    gds = run_dir / "gds" / "unleak_hv.gds"
    with_activ, without = activ_cells(gds)
    assert set(with_activ) | set(without) == set(CELLS)
    assert set(without) == set(FILLS), f"cells without Activ in {gds}: {without}"
    summ = run_dir / "deck" / f"unleak_hv.{mode}.summary.txt"
    s = report.read_summary(summ, rules.RULE_IDS)
    assert s["rules_asked"] == rules.BUILT and s["result"] == "pass"
    assert s["cells"] == with_activ
    assert s["cells_not_judged"] == f"{', '.join(without)} (no Activ in the cell or the cells it places)"
    assert s["rules"]["ring"]["verdict"] == "pass" and s["rules"]["ring"]["markers"] == 0
    assert all(c["verdict"] == "pass" for c in s["cells_of"]["ring"].values())
    assert s["cells_of"]["ring"]["hv_inv_1"]["counts"]["n+ regions judged"] >= 1
    assert f"value: mode = {mode} (command line --mode" in summ.read_text()
    db = report.read_lyrdb(run_dir / "deck" / f"unleak_hv.{mode}.lyrdb")
    assert sorted(db.cells) == with_activ and db.categories["ring"]["verdict"] == "pass"
    for c in FILLS:
        summ = run_dir / "deck" / f"{c}.{mode}.summary.txt"
        s = report.read_summary(summ, rules.RULE_IDS)
        assert s["cells"] == [c] and s["result"] == "pass"
        assert s["cells_of"]["ring"][c]["verdict"] == "pass"
        assert s["cells_of"]["ring"][c]["counts"]["n+ regions judged"] == 0
        assert s["header"]["cell selection"].startswith("no cell of the GDS holds Activ")
        assert "Activ (1/0) absent" in s["could_not_see"]["ring"]
        assert f"value: mode = {mode} (command line --mode" in summ.read_text()
        assert report.read_lyrdb(run_dir / "deck" / f"{c}.{mode}.lyrdb").cells == [c]


@pytest.mark.parametrize("fill", FILLS)
def test_fill_cell_own_gds_passes_with_nothing_to_judge(fill, built, tmp_path):
    """A fill cell's own GDS holds no Activ: no --cell given, its top cell is judged, passes, and the
    summary states 0 n+ regions judged and what the ring rule could not see without Activ."""
    rc, s, log = deck(built / f"{fill}.gds", [], "full", tmp_path, fill)
    assert rc == 0, log
    assert s["cells"] == [fill]
    ring, cells_of, unseen = s["rules"]["ring"], s["cells_of"]["ring"], s["could_not_see"]["ring"]
    assert ring["verdict"] == "pass" and cells_of[fill]["counts"]["n+ regions judged"] == 0
    assert "Activ (1/0) absent: no n+ region to judge and no p+ ring" in unseen
    assert "Activ (1/0)" in s["header"]["layers absent"]


@pytest.mark.parametrize("mode", MODES)
def test_inverter_without_labels_fails_ring_with_the_reason(mode, built, tmp_path):
    """hv_inv_1 with its Metal1 text deleted (tests/faults/deck_strip_text.py on a copy) is judged,
    not refused, and fails rule ring: no net carries a name, so its ring is tied to no ground net."""
    copy = tmp_path / "hv_inv_1.copy.gds"
    shutil.copyfile(built / "hv_inv_1.gds", copy)
    out = tmp_path / "hv_inv_1.notext.gds"
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "deck_strip_text.py"), str(copy), "hv_inv_1",
                        str(out)], cwd=ROOT, env=ENV, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    rc, s, log = deck(out, ["hv_inv_1"], mode, tmp_path, f"notext.{mode}")
    assert rc == 1, log
    ring, cells_of, unseen = s["rules"]["ring"], s["cells_of"]["ring"], s["could_not_see"]["ring"]
    judged = cells_of["hv_inv_1"]["counts"]["n+ regions judged"]
    assert ring["verdict"] == "fail" and judged >= 1 and ring["markers"] == judged
    text = (tmp_path / f"notext.{mode}.summary.txt").read_text()
    assert text.count(f"is not tied to a named net: {NO_TEXT}") == judged
    assert "Metal1.text (8/25)" in s["header"]["layers absent"] and NO_TEXT in unseen
