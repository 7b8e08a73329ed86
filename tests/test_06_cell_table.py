"""The README cell table (signoff/cell_table.py): bilinear interpolation on a small made-up table, unit
conversion from a file's own units, a kit cell's figure at an index point against the kit's table
entry, missing inputs failing with one line, the flow's step, and the committed docs/cell_table.md
against a fresh table from the run folder.

Made-up Liberty files are written by tests/cases/balance/make_cases.py (liberty_text).
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from cells_support import load_module
from flow import library as fl
from signoff import cell_table as ct
from signoff import libtables as lt
from signoff.resim.libread import Table, parse
from unleak import kit, library

ROOT = Path(__file__).resolve().parent.parent
PY = sys.executable
DOC = ROOT / "docs" / "cell_table.md"


MC = load_module(ROOT / "tests" / "cases" / "balance" / "make_cases.py", "balance_make_cases")


def _table(index_1, index_2, values) -> Table:
    nums = lambda xs: ", ".join(map(str, xs))  # noqa: E731
    rows = ", ".join(f'"{nums(r)}"' for r in values)
    text = (f'library (t) {{ cell (c) {{ pin (Y) {{ timing () {{ cell_rise (tmpl) {{ index_1 ("{nums(index_1)}"); '
            f'index_2 ("{nums(index_2)}"); values ({rows}); }} }} }} }} }}')
    node = parse(text).one("cell", "c").one("pin", "Y").one("timing").one("cell_rise")
    return Table(node)


T = _table([1.0, 2.0, 4.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]])


# --- interpolation -----------------------------------------------------------------------------------

def test_interpolation_exact_at_every_index_point():
    for i, x1 in enumerate(T.index_1):
        for j, x2 in enumerate(T.index_2):
            assert lt.bilinear(T, x1, x2) == T.values[i][j]


def test_interpolation_linear_between_points():
    assert lt.bilinear(T, 1.5, 10.0) == pytest.approx(2.0)          # between rows, on a column
    assert lt.bilinear(T, 1.0, 15.0) == pytest.approx(1.5)          # between columns, on a row
    assert lt.bilinear(T, 3.0, 15.0) == pytest.approx(6.5)          # (4 + 9) / 2
    u, v = (2.5 - 2.0) / 2.0, (12.0 - 10.0) / 10.0
    want = (1 - u) * ((1 - v) * 3.0 + v * 5.0) + u * ((1 - v) * 7.0 + v * 11.0)
    assert lt.bilinear(T, 2.5, 12.0) == pytest.approx(want)


@pytest.mark.parametrize("x1,x2", [(0.999, 10.0), (4.001, 10.0), (1.0, 9.99), (1.0, 20.01), (5.0, 25.0)])
def test_interpolation_outside_the_range_is_refused(x1, x2):
    with pytest.raises(lt.TableError, match="outside the table's range"):
        lt.bilinear(T, x1, x2)


def test_interpolation_bracket_on_unequal_neighbours_in_both_orders():
    """Rising and falling values around the point: the result lies between its neighbours either way."""
    up = _table([0.0, 1.0], [0.0, 1.0], [[1.0, 1.0], [3.0, 3.0]])
    down = _table([0.0, 1.0], [0.0, 1.0], [[3.0, 3.0], [1.0, 1.0]])
    assert lt.bilinear(up, 0.25, 0.5) == pytest.approx(1.5)
    assert lt.bilinear(down, 0.25, 0.5) == pytest.approx(2.5)


def test_greatest_and_mean_in_both_orders():
    assert ct.greatest([10.0, 20.0]) == 20.0 and ct.greatest([20.0, 10.0]) == 20.0
    assert ct.greatest([5.0, 30.0, 7.0]) == 30.0
    assert ct.mean([10.0, 20.0]) == 15.0 and ct.mean([20.0, 10.0]) == 15.0
    with pytest.raises(ct.CellTableError):
        ct.greatest([])
    with pytest.raises(ct.CellTableError):
        ct.mean([])


# --- units -------------------------------------------------------------------------------------------

def _lib(text: str):
    return parse(text)


@pytest.mark.parametrize("unit,ns", [('"1ns"', 1.0), ('"1ps"', 1e-3), ('"10ps"', 1e-2), ('"100ps"', 0.1),
                                     ('"1us"', 1e3)])
def test_time_unit(unit, ns):
    assert lt.time_ns(_lib(f"library (t) {{ time_unit : {unit}; }}"), Path("t")) == pytest.approx(ns)


@pytest.mark.parametrize("unit,pf", [("1, pf", 1.0), ("1, ff", 1e-3), ("1000, ff", 1.0)])
def test_capacitive_load_unit(unit, pf):
    assert lt.cap_pf(_lib(f"library (t) {{ capacitive_load_unit ({unit}); }}"), Path("t")) == pytest.approx(pf)


@pytest.mark.parametrize("unit,pw", [('"1pW"', 1.0), ('"1nW"', 1e3), ('"1uW"', 1e6), ('"1mW"', 1e9)])
def test_leakage_power_unit(unit, pw):
    assert lt.leakage_pw(_lib(f"library (t) {{ leakage_power_unit : {unit}; }}"), Path("t")) == pytest.approx(pw)


@pytest.mark.parametrize("text", ['library (t) { time_unit : "1fortnight"; }', "library (t) { }"])
def test_unknown_or_absent_unit_is_refused(text):
    with pytest.raises(lt.TableError):
        lt.time_ns(_lib(text), Path("t"))


def test_figures_equal_in_ns_pf_pw_and_in_ps_ff_nw(tmp_path):
    """The same cell written in ns/pF/pW and in ps/fF/nW gives the same figures (ns, pF, pW) at a point
    between the table points."""
    cell = {"clk_a": MC.Cell([MC.Arc()], capacitance=0.0065, leakage={"!A": 3.0, "A": 12.0})}
    got = []
    for units in (("1ns", "pf", "1pW"), ("1ps", "ff", "1nW")):
        p = tmp_path / f"{units[0]}.lib"
        p.write_text(MC.liberty_text("tt_3p30v_25c", cell, units[0], units[1], leak_unit=units[2]))
        got.append(ct.figures(lt.load(p), p, "clk_a", "tt", 1.0, 0.3, 0.01))
    a, b = got
    assert b.capacitance == pytest.approx(a.capacitance, rel=1e-9) and a.capacitance == pytest.approx(0.0065)
    for k in ct.TIMING:
        assert b.timing[k] == pytest.approx(a.timing[k], rel=1e-9)
    assert (a.leak_mean, a.leak_greatest) == (pytest.approx(7.5), pytest.approx(12.0))
    assert (b.leak_mean, b.leak_greatest) == (pytest.approx(7.5), pytest.approx(12.0))
    # 0.3 ns, 0.01 pF lies between the made-up table's points: the delay between its neighbours
    base = MC.base("delay")
    assert base[0][0] < a.timing["cell_rise"] < base[1][1]


# --- the kit -----------------------------------------------------------------------------------------

def test_kit_figure_at_an_index_point_equals_the_kit_table_entry():
    path = kit.kit_file(ct.KIT_LIBERTY)
    lib = lt.load(path)
    node = lt.cell(lib, "sg13g2_inv_1", path)
    arc = lt.arcs(lib, node, "kit")[0]
    t = arc.table("cell_rise", "kit")
    i, j = 4, 4
    fg = ct.figures(lib, path, "sg13g2_inv_1", "typ", 1.0, t.index_1[i], t.index_2[j])
    for k in ct.TIMING:
        assert fg.timing[k] == arc.table(k, "kit").values[i][j]        # the file is in ns: exact
    pin = [p for p in node.sub("pin") if p.args == ["A"]][0]
    assert fg.capacitance == pin.num("capacitance")
    states = [s.num("value") for s in node.sub("leakage_power")]
    assert fg.leak_greatest == max(states) and fg.leak_mean == pytest.approx(sum(states) / len(states))
    assert (lt.time_ns(lib, path), lt.cap_pf(lib, path), lt.leakage_pw(lib, path)) == (1.0, 1.0, 1.0)


def test_block_point_lies_inside_the_kit_and_library_tables():
    """The block's input transition and output load (block/constraints.yaml) lie inside the tables read:
    the table is written at that point, not at another one."""
    slew, load = ct.point()
    assert (slew, load) == (0.5, 0.02)
    path = kit.kit_file(ct.KIT_LIBERTY)
    lib = lt.load(path)
    for name in ct.KIT_CELLS:
        t = lt.arcs(lib, lt.cell(lib, name, path), "kit")[0].table("cell_rise", "kit")
        assert t.index_1[0] <= slew <= t.index_1[-1] and t.index_2[0] <= load <= t.index_2[-1]


# --- the command ---------------------------------------------------------------------------------------

def _lef(path: Path, cells: dict[str, tuple[float, float]]) -> Path:
    text = "VERSION 5.8 ;\n" + "".join(
        f"MACRO {c}\n  CLASS CORE ;\n  SIZE {w} BY {h} ;\nEND {c}\n" for c, (w, h) in cells.items()) + "END LIBRARY\n"
    path.write_text(text)
    return path


def _made_up(tmp_path: Path, cells=("clk_a",), lib_cells=("clk_a",), slews=None) -> tuple[Path, Path, Path]:
    lib = tmp_path / "lib"
    lib.mkdir()
    for corner in MC.CORNERS:
        cs = {c: MC.Cell([MC.Arc()]) for c in lib_cells}
        text = MC.liberty_text(corner, cs)
        if slews:
            text = text.replace(MC._nums(MC.SLEWS), MC._nums(slews))
        (lib / f"unleak_hv_{corner}.lib").write_text(text)
    yml = tmp_path / "library.yaml"
    yml.write_text(MC.library_yaml({c: False for c in cells}))
    return lib, _lef(tmp_path / "cells.lef", {c: (2.4, 7.56) for c in cells}), yml


def _cli(*args) -> subprocess.CompletedProcess:
    return subprocess.run([PY, "-m", "signoff.cell_table", *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def test_cli_on_a_made_up_library(tmp_path):
    lib, lef, yml = _made_up(tmp_path)
    out = tmp_path / "table.md"
    p = _cli("--lib-dir", lib, "--lef", lef, "--library", yml, "--out", out)
    assert p.returncode == 0, p.stdout + p.stderr
    text = out.read_text()
    assert text.splitlines()[2].startswith("Written by `python -m signoff.cell_table ")
    rows = [ln for ln in text.splitlines() if ln.startswith("| `")]
    assert [r.split(" | ")[0:2] for r in rows] == [["| `clk_a`", c] for c in MC.CORNERS] + [
        [f"| `{k}`", "kit typical, 1.2 V, 25 C"] for k in ct.KIT_CELLS]
    assert rows[0].split(" | ")[2] == f"{2.4 * 7.56:.2f}"
    # files read are named
    for corner in MC.CORNERS:
        assert f"unleak_hv_{corner}.lib" in text
    assert ct.KIT_LIBERTY in text and "$PDK_ROOT/" in text


@pytest.mark.parametrize("what,expect", [
    ("no_lib_file", "missing Liberty file"),
    ("cell_not_in_liberty", "0 cell groups named clk_b"),
    ("cell_not_in_lef", "no MACRO clk_b"),
    ("no_lef", "missing LEF"),
    ("slew_outside_range", "outside the table's range"),
    ("garbled", "garbled Liberty file"),
])
def test_missing_cell_or_file_fails_with_one_line(tmp_path, what, expect):
    if what == "cell_not_in_liberty":
        lib, lef, yml = _made_up(tmp_path, cells=("clk_a", "clk_b"))
    elif what == "cell_not_in_lef":
        lib, _, yml = _made_up(tmp_path, cells=("clk_a", "clk_b"), lib_cells=("clk_a", "clk_b"))
        lef = _lef(tmp_path / "a.lef", {"clk_a": (2.4, 7.56)})
    elif what == "slew_outside_range":
        lib, lef, yml = _made_up(tmp_path, slews=[0.05, 0.2, 0.4])       # 0.5 ns lies beyond
    else:
        lib, lef, yml = _made_up(tmp_path)
    if what == "no_lib_file":
        (lib / "unleak_hv_ss_3p00v_125c.lib").unlink()
    if what == "no_lef":
        lef.unlink()
    if what == "garbled":
        f = lib / "unleak_hv_tt_3p30v_25c.lib"
        f.write_text(f.read_text().replace("cell (clk_a) {", "cell (clk_a) ", 1))
    out = tmp_path / "table.md"
    p = _cli("--lib-dir", lib, "--lef", lef, "--library", yml, "--out", out)
    assert p.returncode == 2
    assert p.stdout.count("\n") == 1 and p.stdout.startswith("signoff.cell_table: error: ") and expect in p.stdout, p.stdout
    assert not out.exists()


def test_a_kit_cell_missing_fails(monkeypatch, tmp_path):
    lib, lef, yml = _made_up(tmp_path)
    monkeypatch.setattr(ct, "KIT_CELLS", ("sg13g2_inv_1", "sg13g2_no_such_cell"))
    with pytest.raises((lt.TableError, ct.CellTableError), match="sg13g2_no_such_cell"):
        ct.build(lib, lef, library_yaml=yml)


# --- the flow and the committed table --------------------------------------------------------------------

def test_flow_writes_the_table_after_the_liberty_and_lef_steps(tmp_path):
    phases = fl.phases(tmp_path)
    where = {s.name: i for i, phase in enumerate(phases) for s in phase}
    assert where["cell_table"] > max(where["liberty"], where["lef"])
    step = [s for phase in phases for s in phase if s.name == "cell_table"][0]
    assert step.outputs == [tmp_path / "cell_table.md"]


def _rows(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if ln.startswith("|")]


def test_run_folder_table(run_dir):
    """RUN/cell_table.md from the flow: a row per library cell and corner, and per kit cell."""
    text = (run_dir / "cell_table.md").read_text()
    from signoff.charlib import config
    names = [r.split(" | ")[0].strip("| `") for r in _rows(text)[2:]]
    want = [c for c in library.names() for _ in config.corners()] + list(ct.KIT_CELLS)
    assert names == want


def test_committed_table_names_its_command_and_equals_a_fresh_one(run_dir, tmp_path):
    """docs/cell_table.md: its first lines name the command that wrote it; its table rows equal those
    written now from the run folder (regenerate it with that command when the cells change); it holds
    no machine path."""
    assert DOC.is_file(), f"missing {DOC}"
    text = DOC.read_text()
    m = re.search(r"^Written by `(python -m signoff\.cell_table [^`]+)`", "\n".join(text.splitlines()[:3]), re.M)
    assert m, "the first lines of docs/cell_table.md do not name the command that wrote it"
    fresh = ct.build(run_dir / "lib", run_dir / "lef" / "unleak_hv.lef")
    assert _rows(text) == _rows(fresh)
    from test_00_setup import MACHINE_PATH
    assert not MACHINE_PATH.search(text) and "/" + "tmp/" not in text
