"""Level 6: the LEF view (signoff/lef.py): committed equals regenerated, agrees with the template and
the drawn GDS, antenna areas measured from the shapes.

The unleak specification, sections "Outputs" (LEF ANTENNAGATEAREA / ANTENNADIFFAREA per pin from
measured shapes) and "Sign-off" (the committed LEF equals the regenerated one; a LEF pin moved off
its shape is caught). The fill cells are CLASS CORE SPACER (no Activ, no GatPoly, no device in the
CDL), every other cell CLASS CORE; a CLASS swapped in a copy is caught.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from cells_support import PY, ROOT, built, env, fault, setup_env

setup_env()

from signoff.lef import (LefError, check_against_gds, check_against_template,  # noqa: E402
                         parse_lef)
from template.template import load  # noqa: E402
from unleak.cdl import cell_cdl  # noqa: E402
from unleak.kit import rule  # noqa: E402
from unleak import library  # noqa: E402

CELLS = library.names()  # config/library.yaml
FILLS = ("hv_fill_1", "hv_fill_2")
GRID = rule("grid")   # the kit's manufacturing grid, um


@pytest.fixture(scope="module")
def bdir(tmp_path_factory):
    return built(tmp_path_factory)


@pytest.fixture(scope="module")
def lefdir(bdir, tmp_path_factory):
    d = tmp_path_factory.mktemp("lef")
    p = subprocess.run([PY, "-m", "signoff.lef", "--gds", str(bdir / "unleak_hv.gds"), "--out", str(d / "unleak_hv.lef")],
                       cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return d


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_equals_the_regenerated_one(lefdir, cell):
    committed = ROOT / "cells" / cell / f"{cell}.lef"
    assert committed.is_file()
    assert committed.read_text() == (lefdir / f"{cell}.lef").read_text()


def test_library_lef_agrees_with_the_template_and_the_gds(lefdir, bdir):
    lib = parse_lef((lefdir / "unleak_hv.lef").read_text())
    t = load()
    assert set(lib.macros) == set(CELLS)
    assert lib.sites[t.site_name] == pytest.approx((t.site_width, t.height))
    assert check_against_template(lib, t) == []
    assert check_against_gds(lib, bdir / "unleak_hv.gds") == []
    text = (lefdir / "unleak_hv.lef").read_text()
    assert "CLASS CORE ;" in text and "SYMMETRY Y ;" in text and "SYMMETRY X Y ;" in text
    assert {n: m.cls for n, m in lib.macros.items()} == {c: "CORE SPACER" if c in FILLS else "CORE" for c in CELLS}
    for f in FILLS:
        m = lib.macros[f]
        assert sorted(m.pins) == ["VDD", "VSS"]
        macro = text[text.index(f"MACRO {f}"):text.index(f"END {f}")]
        assert "OBS" not in macro and "ANTENNA" not in macro and macro.count("USE SIGNAL") == 0


@pytest.mark.parametrize("macro", ["hv_fill_1", "hv_tap"])
def test_class_swapped_in_a_copy_is_caught(lefdir, bdir, tmp_path, macro):
    """A fill cell written CLASS CORE, or a tap cell written CLASS CORE SPACER (a cell with devices that a
    placer would take for fill): the LEF-vs-GDS check names that macro's CLASS, and nothing else."""
    out = tmp_path / "damaged.lef"
    fault("lef_edit.py", lefdir / "unleak_hv.lef", out, "--fault", "class", "--macro", macro)
    errs = check_against_gds(parse_lef(out.read_text()), bdir / "unleak_hv.gds")
    assert errs and all(e.startswith(f"MACRO {macro}: CLASS") for e in errs), errs


@pytest.mark.parametrize("fault_name,expect", [("site_size", "SITE"), ("macro_size", "height")])
def test_wrong_size_in_a_copy_disagrees_with_the_template(lefdir, tmp_path, fault_name, expect):
    out = tmp_path / "damaged.lef"
    fault("lef_edit.py", lefdir / "unleak_hv.lef", out, "--fault", fault_name)
    errs = check_against_template(parse_lef(out.read_text()), load())
    assert errs and any(expect in e for e in errs), errs


def test_pin_moved_off_its_shape_is_caught(lefdir, bdir, tmp_path):
    out = tmp_path / "damaged.lef"
    fault("lef_edit.py", lefdir / "unleak_hv.lef", out, "--fault", "move_pin")
    errs = check_against_gds(parse_lef(out.read_text()), bdir / "unleak_hv.gds")
    assert errs and all("PIN A" in e for e in errs), errs


def test_pin_moved_by_one_grid_step_is_caught(lefdir, bdir, tmp_path):
    out = tmp_path / "damaged.lef"
    fault("lef_edit.py", lefdir / "unleak_hv.lef", out, "--fault", "move_pin", "--dx", -GRID)
    errs = check_against_gds(parse_lef(out.read_text()), bdir / "unleak_hv.gds")
    assert errs, "a RECT one grid step off the drawn Metal1 was not caught"


@pytest.mark.parametrize("steps,caught", [(1, False), (2, True)], ids=["on_its_shape", "one_grid_step_off"])
def test_pin_rect_just_inside_and_just_past_its_shape(lefdir, bdir, tmp_path, steps, caught):
    """PIN A's first RECT with its left edge moved one grid step (the kit's grid) in, then shifted
    left: by one step it still lies on the drawn Metal1 of A (no finding); by two steps its left edge
    is one step off it (caught, on PIN A only, the other pins of the library's macros unchanged and
    clean)."""
    out = tmp_path / "edited.lef"
    fault("lef_edit.py", lefdir / "unleak_hv.lef", out, "--fault", "move_pin", "--shrink", GRID,
          "--dx", round(-steps * GRID, 4))
    assert out.read_text() != (lefdir / "unleak_hv.lef").read_text()
    lib = parse_lef(out.read_text())
    assert sum(len(m.pins) for m in lib.macros.values()) >= 4
    # the edited macro: the first one of the library LEF that has a PIN A (tests/faults/lef_edit.py)
    text = (lefdir / "unleak_hv.lef").read_text()
    first = [n for n in re.findall(r"^MACRO (\S+)", text, re.M)
             if re.search(r"^\s+PIN A\b", text[text.index(f"MACRO {n}\n"):text.index(f"END {n}\n")], re.M)][0]
    errs = check_against_gds(lib, bdir / "unleak_hv.gds")
    if caught:
        assert errs and all(f"{first} PIN A:" in e for e in errs), errs
    else:
        assert errs == [], errs


@pytest.mark.parametrize("cell", library.names("comb"))
def test_antenna_areas_are_the_measured_ones(lefdir, bdir, cell):
    lc = library.cells()[cell]
    a, y = lc.input, lc.output
    lib_text = (lefdir / "unleak_hv.lef").read_text()
    inv = lib_text[lib_text.index(f"MACRO {cell}\n"):lib_text.index(f"END {cell}\n")]
    gate = float(re.search(rf"PIN {a}\b.*?ANTENNAGATEAREA\s+(\S+)", inv, re.S).group(1))
    diff = float(re.search(rf"PIN {y}\b.*?ANTENNADIFFAREA\s+(\S+)", inv, re.S).group(1))
    # gate area: the sum of W x L of the transistors whose gate is the input, from the cell's CDL
    _, sub = cell_cdl(cell, ROOT / "cells")
    wl = 0.0
    for line in sub.lines:
        m = re.match(r"^M\S+\s+(\S+)\s+(\S+)\s+.*\bw=([\d.]+)u\s+l=([\d.]+)u", line)
        if m and m.group(2) == a:
            wl += float(m.group(3)) * float(m.group(4))
    assert gate == pytest.approx(wl, abs=1e-6) and gate > 0
    # diffusion area: Activ pieces beside the gates that hold a Cont under the output's Metal1
    ly = kdb.Layout()
    ly.read(str(bdir / f"{cell}.gds"))
    c = ly.top_cell()
    reg = lambda a, b: kdb.Region(c.begin_shapes_rec(ly.find_layer(a, b)))  # noqa: E731
    pt = [s.text.trans.disp for s in c.shapes(ly.find_layer(8, 25)).each() if s.text.string == y][0]
    ym1 = kdb.Region([p for p in reg(8, 0).merged().each() if p.inside(kdb.Point(pt.x, pt.y))])
    sd = (reg(1, 0) - reg(5, 0)).merged()
    cont_y = reg(6, 0) & ym1
    want = sum(p.area() for p in sd.each() if not (kdb.Region(p) & cont_y).is_empty()) * 1e-6
    assert diff == pytest.approx(want, abs=1e-6) and diff > 0
    assert "ANTENNADIFFAREA" not in inv[inv.index(f"PIN {a}"):inv.index(f"END {a}")]


def lef_check_on_a_copy(bdir: Path, tmp_path: Path) -> tuple[Path, list[str]]:
    """A copy of every cell's committed views in tmp_path/cells, and the `signoff.lef --check` command
    that judges them against the built GDS."""
    cells = tmp_path / "cells"
    for c in CELLS:
        (cells / c).mkdir(parents=True)
        for f in (ROOT / "cells" / c).glob(f"{c}.*"):
            shutil.copy(f, cells / c / f.name)
    return cells, [PY, "-m", "signoff.lef", "--gds", str(bdir / "unleak_hv.gds"), "--out",
                   str(tmp_path / "o" / "unleak_hv.lef"), "--cells-dir", str(cells), "--check"]


def test_check_cli_passes_clean_and_fails_on_a_changed_committed_copy(bdir, tmp_path):
    cells, cmd = lef_check_on_a_copy(bdir, tmp_path)
    ok = subprocess.run(cmd, cwd=ROOT, env=env(), capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    lef = cells / "hv_tap" / "hv_tap.lef"
    lef.write_text(lef.read_text().replace("SIZE 0.96 BY 7.56", "SIZE 1.44 BY 7.56"))
    bad = subprocess.run(cmd, cwd=ROOT, env=env(), capture_output=True, text=True)
    assert bad.returncode == 1 and "differs" in bad.stdout


def test_check_cli_fails_without_a_committed_lef_or_cdl(bdir, tmp_path):
    """--check with one cell's committed LEF removed fails; the LEF writer without a cell's CDL (the pin
    directions come from its *.PININFO) fails."""
    cells, cmd = lef_check_on_a_copy(bdir, tmp_path)
    (cells / "hv_tap" / "hv_tap.lef").unlink()
    p = subprocess.run(cmd, cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 1 and "committed LEF missing" in p.stdout, p.stdout + p.stderr
    (cells / "hv_inv_1" / "hv_inv_1.cdl").unlink()
    p = subprocess.run(cmd, cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 1 and "CDL missing" in p.stderr, p.stdout + p.stderr


def test_missing_gds_and_garbled_lef_fail(tmp_path):
    p = subprocess.run([PY, "-m", "signoff.lef", "--gds", str(tmp_path / "absent.gds"), "--out", str(tmp_path / "x.lef")],
                       cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 1 and "GDS missing" in p.stderr
    with pytest.raises(LefError):
        parse_lef("MACRO x\n  SIZE 1 BY\n")
    with pytest.raises(LefError):
        parse_lef("VERSION 5.8 ;\n")
