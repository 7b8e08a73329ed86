"""Level 2: no cell equal to a kit cell (the unleak specification, section "Sign-off": a KLayout XOR of
Activ, GatPoly and Metal1 finds no cell equal to a kit cell), judged by signoff/kit_xor.py on the GDS
that generators.build wrote; then the gate itself: a kit cell's shapes planted into a copy of the
library (tests/faults/kit_xor_plant.py, the kit GDS read from PDK_ROOT at test time) must be found,
the same with one shape one kit grid step off must not, and missing or garbled inputs fail.
"""
from __future__ import annotations

import shutil
import subprocess

import klayout.db as kdb
import pytest

from cells_support import PY, ROOT, built, env, fault, setup_env

setup_env()

from signoff import kit_xor as kx  # noqa: E402
from unleak.kit import core_site, kit_file  # noqa: E402
from unleak import library  # noqa: E402

CELLS = library.names()  # config/library.yaml


@pytest.fixture(scope="module")
def bdir(tmp_path_factory):
    return built(tmp_path_factory)


@pytest.fixture(scope="module")
def result(bdir):
    return kx.run(bdir / "unleak_hv.gds")


def _lib_cells(lib: str) -> set[str]:
    ly = kdb.Layout()
    ly.read(str(kit_file(f"libs.ref/{lib}/gds/{lib}.gds")))
    return {c.name for c in ly.each_cell()}


def test_no_project_cell_holds_a_kit_cell(result):
    assert result.passed, result.summary()
    assert not result.errors and result.finds == []
    assert result.comparisons > 0
    assert sorted(result.project) == sorted(CELLS)
    print(result.summary().splitlines()[-3])


def test_every_stdcell_that_fits_is_compared_in_every_window_and_orientation(result):
    """Each sg13g2_stdcell cell no wider and no higher than some project cell is compared once per window
    (every site offset across each project cell, y at 0 and at the kit CoreSite height) and orientation."""
    site = result.site
    kh = round(core_site()[1] / result.dbu)
    std = [k for k in result.kit_cells if k.lib == "sg13g2_stdcell"]
    assert {k.name for k in std} == _lib_cells("sg13g2_stdcell")
    assert all(k.size_from == "prBoundary" and k.box.height() == kh for k in std)
    for k in std:
        want = 0
        for box in result.project.values():
            if k.box.width() <= box.width() and k.box.height() <= box.height():
                nx = (box.width() - k.box.width()) // site + 1
                ny = (box.height() - k.box.height()) // kh + 1
                want += nx * ny * len(kx.ORIENTS)
        assert k.comparisons == want, (k.name, k.comparisons, want)
        assert k.fits is (want > 0)
    # the project's cells are two kit rows high: each fitting kit cell is compared in both halves
    assert all(box.height() == 2 * kh for box in result.project.values())
    assert any(k.comparisons for k in std) and any(not k.fits for k in std)


def test_io_cells_make_no_window_and_are_reported_so(result):
    """Every sg13g2_io cell (pads 180 um high; their sub-cells, without a prBoundary, sized by their
    Activ/GatPoly/Metal1) is larger than every project cell: the report says so, and counts no
    comparison for them."""
    io = [k for k in result.kit_cells if k.lib == "sg13g2_io"]
    assert {k.name for k in io} | {n.split()[1] for n in result.empty if n.startswith("sg13g2_io ")} \
        == _lib_cells("sg13g2_io")
    hmax = max(b.height() for b in result.project.values())
    wmax = max(b.width() for b in result.project.values())
    for k in io:
        assert not k.fits and k.comparisons == 0
        assert k.box.height() > hmax or k.box.width() > wmax, k.name
    text = result.summary()
    assert f"lib sg13g2_io: {len(io)} cells, 0 fit a project cell, 0 comparisons; {len(io)} larger than every " \
           "project cell (no window)" in text


def test_cli_writes_the_report(bdir, tmp_path):
    out = tmp_path / "kit_xor.txt"
    p = subprocess.run([PY, "-m", "signoff.kit_xor", "--gds", str(bdir / "unleak_hv.gds"), "--out", str(out)],
                       cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    rep = kx.read_report(out)
    assert rep["verdict"] == "PASS" and rep["comparisons"] > 0 and rep["finds"] == []


def test_run_folder_report_passes(run_dir):
    """The flow step's report (python -m flow.library writes RUN/kit_xor.txt)."""
    rep = kx.read_report(run_dir / "kit_xor.txt")
    assert rep["verdict"] == "PASS" and rep["comparisons"] > 0 and rep["finds"] == []


@pytest.mark.parametrize("edit", ["removed", "no_verdict", "count_garbled", "find_count_wrong"])
def test_garbled_report_is_refused(bdir, tmp_path, edit):
    out = tmp_path / "kit_xor.txt"
    out.write_text(kx.run(bdir / "unleak_hv.gds", ["sg13g2_stdcell"]).summary())
    text = out.read_text()
    if edit == "removed":
        out.unlink()
    elif edit == "no_verdict":
        out.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("verdict:")))
    elif edit == "count_garbled":
        out.write_text(text.replace("\ncomparisons: ", "\ncomparisons: many "))
    else:
        out.write_text(text.replace("\nfinds: 0", "\nfinds: 1"))
    with pytest.raises(kx.XorError):
        kx.read_report(out)


# ---------------------------------------------------------------- planted kit cells (copies)
def _plant(bdir, tmp_path, cell, kit_cell, orient, xs, yr, nudge=()):
    src = tmp_path / "copy.gds"
    shutil.copy(bdir / "unleak_hv.gds", src)
    out = tmp_path / "planted.gds"
    args = [src, cell, out, "--kit-cell", kit_cell, "--orient", orient, "--x-sites", xs, "--y-rows", yr]
    fault("kit_xor_plant.py", *args, *nudge)
    return out


@pytest.mark.parametrize("cell,kit_cell,orient,xs,yr", [
    ("hv_inv_1", "sg13g2_inv_1", "MX", 1, 1),      # top half, one site in, mirrored
    ("hv_inv_1", "sg13g2_inv_1", "R180", 2, 1),    # top half, the right-most window
    ("hv_inv_1", "sg13g2_nand2_1", "MY", 0, 0),    # bottom half, mirrored
    ("hv_tap", "sg13g2_fill_2", "R0", 0, 1),       # a kit cell with no Activ nor GatPoly, in the tap
])
def test_planted_kit_cell_is_found(bdir, tmp_path, cell, kit_cell, orient, xs, yr):
    """One window of one project cell holds a kit cell's Activ, GatPoly and Metal1; every other window
    of the library is unchanged: the gate fails and names that kit cell, cell, orientation and place."""
    res = kx.run(_plant(bdir, tmp_path, cell, kit_cell, orient, xs, yr), ["sg13g2_stdcell"])
    assert not res.passed
    x, y = xs * res.site, yr * round(core_site()[1] / res.dbu)
    assert (kit_cell, orient, cell, x, y) in {(f.kit_cell, f.orient, f.cell, f.x, f.y) for f in res.finds}, \
        res.summary()
    assert all(f.kit_cell == kit_cell and f.cell == cell and (f.x, f.y) == (x, y) for f in res.finds), res.finds
    assert f"find: {kit_cell} {orient} equals {cell} window" in res.summary()


def test_planted_kit_cell_fails_the_cli(bdir, tmp_path):
    gds = _plant(bdir, tmp_path, "hv_inv_1", "sg13g2_inv_1", "MX", 1, 1)
    out = tmp_path / "kit_xor.txt"
    p = subprocess.run([PY, "-m", "signoff.kit_xor", "--gds", str(gds), "--out", str(out)], cwd=ROOT, env=env(),
                       capture_output=True, text=True)
    assert p.returncode == 1, p.stdout
    rep = kx.read_report(out)
    assert rep["verdict"] == "FAIL" and ("sg13g2_inv_1", "MX", "hv_inv_1") in rep["finds"]


@pytest.mark.parametrize("orient,layer,direction", [("MX", "GatPoly", "x"), ("R0", "GatPoly", "y"),
                                                     ("R180", "Activ", "x"), ("MY", "Metal1", "y")])
def test_near_miss_one_grid_step_is_not_found(bdir, tmp_path, orient, layer, direction):
    """The same plant with one polygon of one layer one kit grid step off (right or up): every area is
    unchanged, so the XOR decides that window, and it is not equal."""
    gds = _plant(bdir, tmp_path, "hv_inv_1", "sg13g2_inv_1", orient, 1, 1, ("--nudge", layer, "--nudge-dir", direction))
    res = kx.run(gds, ["sg13g2_stdcell"])
    assert res.passed and res.finds == [], res.summary()
    x, y = res.site, round(core_site()[1] / res.dbu)
    assert ("sg13g2_inv_1", orient, "hv_inv_1", x, y) in {(f.kit_cell, f.orient, f.cell, f.x, f.y) for f in res.xored}


# ---------------------------------------------------------------- inputs missing or garbled
def test_no_comparison_fails(bdir):
    """Against sg13g2_io alone no window exists (every io cell is larger than every project cell): no
    comparison is made, and the gate fails rather than pass on nothing."""
    res = kx.run(bdir / "unleak_hv.gds", ["sg13g2_io"])
    assert res.comparisons == 0 and not res.finds and not res.errors
    assert not res.passed
    assert "comparisons: 0 " in res.summary() and "verdict: FAIL" in res.summary()


def test_missing_gds_fails(tmp_path):
    res = kx.run(tmp_path / "absent.gds")
    assert not res.passed and any("GDS missing" in e for e in res.errors)


def test_garbled_gds_fails(tmp_path):
    p = tmp_path / "garbled.gds"
    p.write_bytes(b"not a GDS file" * 100)
    res = kx.run(p)
    assert not res.passed and res.errors


def test_unknown_kit_library_fails(bdir):
    res = kx.run(bdir / "unleak_hv.gds", ["nokit"])
    assert not res.passed and any("nokit" in e for e in res.errors)


def test_project_cell_without_boundary_fails(bdir, tmp_path):
    ly = kdb.Layout()
    ly.read(str(bdir / "unleak_hv.gds"))
    c = ly.cell("hv_tap")
    c.shapes(ly.find_layer(*kx.BOUNDARY)).clear()
    p = tmp_path / "no_boundary.gds"
    ly.write(str(p))
    res = kx.run(p, ["sg13g2_stdcell"])
    assert not res.passed and any("hv_tap has no prBoundary" in e for e in res.errors)


def test_orientations_map_the_box_onto_itself_and_differ():
    """R0, MX, MY, R180 keep the box (0, 0; w, h) in place and move an off-centre shape to four places."""
    w, h = 960, 3780
    box, spot = kdb.Box(0, 0, w, h), kdb.Box(10, 20, 110, 220)
    seen = set()
    for o in kx.ORIENTS:
        t = kx.orient_trans(o, w, h)
        assert box.transformed(t) == box
        seen.add(spot.transformed(t).to_s())
    assert len(seen) == 4
    assert kdb.Box(10, 20, 110, 220).transformed(kx.orient_trans("MX", w, h)) == kdb.Box(10, h - 220, 110, h - 20)
    assert kdb.Box(10, 20, 110, 220).transformed(kx.orient_trans("MY", w, h)) == kdb.Box(w - 110, 20, w - 10, 220)
