"""Liberty views: committed figures against regenerated ones, OpenSTA read, contents, and the small
choosers of worst/least/greatest values (the unleak specification, sections "The library" and
"Sign-off")."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from signoff import liberty_check as lc
from signoff.charlib import config, liberty, select
from signoff.charlib.__main__ import main as charlib_main
from signoff.charlib.config import CharError
from cells_support import liberty_fault_lib
from unleak import library  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PY = sys.executable
CELLS = library.names()  # config/library.yaml
CORNERS = tuple(config.corners())
pytestmark = pytest.mark.ci_stage(0)


def committed(cell: str, corner: str) -> Path:
    p = config.liberty_path(cell, config.corners()[corner])
    assert p.is_file(), f"committed Liberty missing: {p}"
    return p


@pytest.fixture(scope="session")
def regenerated(run_dir, tmp_path_factory) -> Path:
    """Every cell at every corner characterised afresh on the extracted netlists of the run folder's
    built cells (RUN/gds, rebuilt from source by flow.library): each comb cell extracted by the
    characterizer (klayout-pex, RC) and characterised at both corners, as `--update-cells` does. Jobs:
    the characterizer's default (the cores available), or UNLEAK_JOBS when set. Its stdout is kept in
    OUT/charlib_stdout.txt."""
    out = tmp_path_factory.mktemp("charlib_regen")
    jobs = os.environ.get("UNLEAK_JOBS")
    p = subprocess.run([PY, "-m", "signoff.charlib", "--all", "--out", str(out), "--work", str(out / "work"),
                        "--gds", str(run_dir / "gds")] + (["--jobs", jobs] if jobs else []),
                       cwd=ROOT, capture_output=True, text=True)
    (out / "charlib_stdout.txt").write_text(p.stdout)
    assert p.returncode == 0, f"the characterizer failed: {p.stdout}{p.stderr}"
    return out


# --- choosers of worst / least / greatest values, on unequal inputs in both orders -------------------

def test_worst_transition_is_the_slower_edge_in_both_orders():
    assert select.worst_transition(0.2, 0.3) == 0.3
    assert select.worst_transition(0.3, 0.2) == 0.3


def test_worst_leakage_is_the_greatest_state_in_both_orders():
    assert select.worst_leakage({"!A": 1.0, "A": 5.0}) == ("A", 5.0)
    assert select.worst_leakage({"A": 5.0, "!A": 1.0}) == ("A", 5.0)
    assert select.worst_leakage({"!A": 5.0, "A": 1.0}) == ("!A", 5.0)
    with pytest.raises(CharError):
        select.worst_leakage({})


def test_largest_passing_and_smallest_failing_load():
    loads = [0.1, 0.2, 0.3, 0.4]
    assert select.largest_passing(loads, [1.0, 1.4, 1.6, 1.8], 1.5) == 0.2
    assert select.smallest_failing(loads, [1.0, 1.4, 1.6, 1.8], 1.5) == 0.3
    assert select.largest_passing(loads, [1.0, 1.1, 1.2, 1.3], 1.5) == 0.4
    assert select.smallest_failing(loads, [1.0, 1.1, 1.2, 1.3], 1.5) is None
    assert select.largest_passing(loads, [1.6, 1.7, 1.8, 1.9], 1.5) is None
    # a pass beyond a failing load is undecided
    with pytest.raises(CharError):
        select.largest_passing(loads, [1.0, 1.6, 1.4, 1.8], 1.5)
    with pytest.raises(CharError):
        select.largest_passing([0.2, 0.1], [1.0, 1.1], 1.5)


def test_floor_sig_rounds_down():
    assert select.floor_sig(0.284299, 4) == pytest.approx(0.2842)
    assert select.floor_sig(0.179999, 4) == pytest.approx(0.1799)
    assert select.floor_sig(0.2, 4) == pytest.approx(0.2)


def test_liberty_check_greatest_in_both_orders():
    assert lc.greatest(1.0, 2.0) == 2.0
    assert lc.greatest(2.0, 1.0) == 2.0


# --- the regenerated-vs-committed comparison on its own ------------------------------------------------

SMALL = """library (x) {
  time_unit : "1ns";
  cell (c) {
    pin (A) { capacitance : 0.00654; }
    pin (Y) { max_capacitance : 0.2842;
      timing () { cell_rise (t) { index_1 ("0.05, 0.2"); index_2 ("0.001, 0.02");
        values ("0.0322972, 0.103648", "0.0563204, 0.154341"); } } }
  }
}
"""


def _cmp(text: str) -> list[str]:
    return lc.compare_regenerated(text, SMALL, 0.01, 0.0005)


def test_regen_compare_identical_passes():
    assert _cmp(SMALL) == []


@pytest.mark.parametrize("old,new,ok", [
    ("0.0322972", f"{0.0322972 + 0.00049:.7f}", True),    # +0.49 ps on 32 ps (1.5 %): inside 0.5 ps
    ("0.0322972", f"{0.0322972 + 0.00051:.7f}", False),   # +0.51 ps: past both allowances
    ("0.0322972", f"{0.0322972 - 0.00049:.7f}", True),    # -0.49 ps: inside 0.5 ps
    ("0.0322972", f"{0.0322972 - 0.00051:.7f}", False),   # -0.51 ps: past both allowances
    ("0.154341", f"{0.154341 * 0.9901:.6f}", True),       # -0.99 %
    ("0.154341", f"{0.154341 * 0.9899:.6f}", False),      # -1.01 %
    ("0.154341", f"{0.154341 * 1.0099:.6f}", True),       # 0.99 % of 154 ps (1.5 ps > 0.5 ps)
    ("0.154341", f"{0.154341 * 1.0101:.6f}", False),      # 1.01 %
    ("0.00654", f"{0.00654 * 1.0099:.8f}", True),         # a capacitance: 1 % only
    ("0.00654", f"{0.00654 * 1.0101:.8f}", False),
    ("0.2842", f"{0.2842 * 0.9899:.6f}", False),          # max_capacitance 1.01 % low
    ("0.2842", f"{0.2842 * 0.995:.6f}", True),
])
def test_regen_compare_limits(old, new, ok):
    assert SMALL.count(old) == 1
    problems = _cmp(SMALL.replace(old, new))
    assert (problems == []) == ok, problems


def test_regen_compare_fails_on_structure_and_garble():
    assert _cmp(SMALL.replace("cell_rise", "cell_fall"))
    assert _cmp(SMALL.replace('"0.05, 0.2"', '"0.05"'))
    assert _cmp(SMALL[: len(SMALL) // 2])
    with pytest.raises(lc.CheckError):
        lc.compare_regenerated('library (x) { a : "unclosed; }', SMALL, 0.01, 0.0005)


def test_time_figures_are_the_timing_tables_and_max_transition():
    assert lc.is_time("library/cell/pin/timing/cell_rise:values")
    assert lc.is_time("library/cell/pin/timing/fall_transition:index_2")
    assert lc.is_time("library/cell/pin:max_transition")
    assert not lc.is_time("library/cell/pin/internal_power/rise_power:values")
    assert not lc.is_time("library/cell/pin:max_capacitance")
    assert not lc.is_time("library/cell/pin:capacitance")


# --- committed against regenerated ----------------------------------------------------------------------

@pytest.mark.xdist_group("liberty_regen")
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_regenerated(regenerated, cell, corner):
    c = config.corners()[corner]
    g = lc.limits()["regenerated"]
    problems = lc.compare_regenerated(committed(cell, corner).read_text(),
                                      config.liberty_path(cell, c, regenerated).read_text(), g["rel"], g["abs_ns"])
    assert problems == [], "\n".join(problems[:20])


@pytest.mark.xdist_group("liberty_regen")
def test_regeneration_prints_and_records_its_wall_times(regenerated):
    """The characterizer's run: one wall-time line per extraction (every comb cell), per cell and corner
    (every cell), and the total, printed and written to charlib_times.txt; every comb cell's Liberty
    states the extracted netlist as its circuit."""
    printed = (regenerated / "charlib_stdout.txt").read_text()
    times = (regenerated / "charlib_times.txt").read_text().splitlines()
    import re
    for cell in library.names("comb"):
        assert any(re.fullmatch(rf"extract {cell} \d+\.\d s", t) for t in times), (cell, times)
        assert re.search(rf"^extracted \S+/{cell}\.RC\.pex\.spice \(\d+\.\d s\): parasitics of {cell}: ",
                         printed, re.M), printed
    for cell in CELLS:
        for corner in CORNERS:
            assert any(re.fullmatch(rf"{cell} {corner} \d+\.\d s", t) for t in times), (cell, corner, times)
            path = config.liberty_path(cell, config.corners()[corner], regenerated)
            assert re.search(rf"^wrote {re.escape(str(path))} \(\d+\.\d s\)$", printed, re.M), printed
    assert re.fullmatch(r"total \d+\.\d s \(\d+ jobs\)", times[-1]), times
    assert re.search(r"^total \d+\.\d s \(\d+ jobs\)$", printed, re.M)
    assert not any(t.startswith("build ") for t in times)      # --gds: the run folder's cells, no build
    for cell in library.names("comb"):
        for corner in CORNERS:
            lib = liberty.read(config.liberty_path(cell, config.corners()[corner], regenerated))
            assert "on the extracted netlist of each built cell" in lib.attr("comment"), cell


@pytest.mark.xdist_group("liberty_regen")
@pytest.mark.parametrize("edit,ok", [
    (("table", "cell_rise", 2, 2, 1.02), False),
    (("table", "cell_rise", 2, 2, 1.005), True),
    (("table", "fall_transition", 4, 4, 1.02), False),
    (("table", "fall_transition", 4, 4, 1.005), True),
    (("table", "rise_power", 1, 1, 1.02), False),
    (("table", "rise_power", 1, 1, 1.005), True),
    (("attr", "capacitance", 0, 0, 1.02), False),
    (("attr", "capacitance", 0, 0, 1.005), True),
    (("attr", "max_capacitance", 0, 0, 1.02), False),
    (("attr", "max_capacitance", 0, 0, 0.995), True),
    (("attr", "cell_leakage_power", 0, 0, 0.98), False),
    (("attr", "cell_leakage_power", 0, 0, 1.005), True),
])
def test_regen_gate_figure_changed_in_a_copy(regenerated, tmp_path, edit, ok):
    fl = liberty_fault_lib()
    kind, name, i, j, factor = edit
    text = committed("hv_inv_1", "tt").read_text()
    if kind == "table":
        copy = fl.scale_value(text, "hv_inv_1", name, i, j, factor)
    else:
        copy = fl.set_attr(text, "hv_inv_1", name, fl.get_attr(text, "hv_inv_1", name) * factor)
    assert copy != text
    (tmp_path / "copy.lib").write_text(copy)
    regen = config.liberty_path("hv_inv_1", config.corners()["tt"], regenerated)
    rc = lc.main(["regen", str(tmp_path / "copy.lib"), str(regen)])
    assert (rc == 0) == ok


@pytest.mark.xdist_group("liberty_regen")
@pytest.mark.parametrize("factor,ok", [(1.02, False), (0.98, False), (1.005, True), (0.995, True)])
@pytest.mark.parametrize("bad_corner", CORNERS)
def test_regen_gate_one_figure_off_in_one_corner_only(regenerated, tmp_path, bad_corner, factor, ok):
    """Both corners judged; one figure (cell_fall at the largest slew and load) changed in the copy of
    ONE corner only, the other corner's copy unchanged: only that corner's verdict follows the change."""
    fl = liberty_fault_lib()
    verdicts = {}
    for corner in CORNERS:
        text = committed("hv_inv_1", corner).read_text()
        if corner == bad_corner:
            edited = fl.scale_value(text, "hv_inv_1", "cell_fall", 4, 4, factor)
            assert edited != text
            text = edited
        p = tmp_path / f"{corner}.lib"
        p.write_text(text)
        regen = config.liberty_path("hv_inv_1", config.corners()[corner], regenerated)
        verdicts[corner] = lc.main(["regen", str(p), str(regen)]) == 0
    assert verdicts == {c: (ok if c == bad_corner else True) for c in CORNERS}


@pytest.mark.xdist_group("liberty_regen")
@pytest.mark.parametrize("factor,ok", [(0.5, False), (0.995, True)], ids=["halved", "less_by_half_a_percent"])
@pytest.mark.parametrize("cell", library.names("comb"))
def test_regen_gate_catches_the_halved_delay_fault(regenerated, tmp_path, cell, factor, ok):
    """Every logic cell: one cell_rise figure of its typical Liberty halved (tests/faults/
    liberty_halve_delay.py) fails the regenerated-vs-committed gate, which names that one figure;
    the same figure 0.5 % low (inside the gate's 1 %) passes."""
    src = committed(cell, "tt")
    dst = tmp_path / "edited.lib"
    if factor == 0.5:
        subprocess.run([PY, str(ROOT / "tests" / "faults" / "liberty_halve_delay.py"), str(src), cell, "1", "3",
                        str(dst)], check=True)
    else:
        fl = liberty_fault_lib()
        dst.write_text(fl.scale_value(src.read_text(), cell, "cell_rise", 1, 3, factor))
    regen = config.liberty_path(cell, config.corners()["tt"], regenerated)
    assert lc.main(["regen", str(dst), str(regen)]) == (0 if ok else 1)
    g = lc.limits()["regenerated"]
    problems = lc.compare_regenerated(dst.read_text(), regen.read_text(), g["rel"], g["abs_ns"])
    if ok:
        assert problems == []
    else:
        was = liberty_fault_lib().get_value(src.read_text(), cell, "cell_rise", 1, 3)
        assert len(problems) == 1 and problems[0].startswith("library/cell/pin/timing/cell_rise:values: "), problems
        assert float(problems[0].split()[1]) == pytest.approx(was / 2, rel=1e-6), problems


def test_regen_gate_fails_on_missing_or_garbled_input(tmp_path):
    src = committed("hv_inv_1", "tt")
    assert lc.main(["regen", str(tmp_path / "absent.lib"), str(src)]) == 1
    (tmp_path / "cut.lib").write_text(src.read_text()[:4000])
    assert lc.main(["regen", str(tmp_path / "cut.lib"), str(src)]) == 1
    assert lc.main(["regen", str(src), str(src)]) == 0


# --- library-wide files ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_run_folder_library_equals_assembly_of_committed_cells(run_dir, tmp_path, corner):
    c = config.corners()[corner]
    built = run_dir / "lib" / f"{config.library_name(c)}.lib"
    assert built.is_file(), f"flow.library did not write {built}"
    assert charlib_main(["--assemble", "--out", str(tmp_path)]) == 0
    assert (tmp_path / built.name).read_text() == built.read_text()


def test_assembly_refuses_a_cell_file_of_another_corner(tmp_path):
    tt, ss = config.corners()["tt"], config.corners()["ss"]
    s = config.setup()
    files = [committed("hv_inv_1", "tt"), committed("hv_tap", "ss")]
    with pytest.raises(CharError):
        liberty.assemble(files, tt, float(s["max_transition_ns"]), *config.supply_nets())
    with pytest.raises(CharError):
        liberty.assemble([tmp_path / "absent.lib"], ss, float(s["max_transition_ns"]), *config.supply_nets())


# --- OpenSTA reads the Liberty --------------------------------------------------------------------

def test_opensta_reads_the_library_files_without_a_warning(run_dir, tmp_path):
    libs = [run_dir / "lib" / f"{config.library_name(c)}.lib" for c in config.corners().values()]
    problems = lc.sta_read(libs, list(CELLS), tmp_path)
    assert problems == [], problems


def test_opensta_reads_the_committed_cell_files_without_a_warning(tmp_path):
    for corner in CORNERS:
        for cell in CELLS:
            problems = lc.sta_read([committed(cell, corner)], [cell], tmp_path / f"{cell}_{corner}")
            assert problems == [], problems


def test_opensta_gate_fails_on_a_warning_a_garble_or_a_missing_file(tmp_path):
    text = committed("hv_inv_1", "tt").read_text()
    (tmp_path / "warn.lib").write_text(text.replace("timing_sense : negative_unate;", "timing_sense : negative_unat;"))
    assert lc.sta_read([tmp_path / "warn.lib"], ["hv_inv_1"], tmp_path / "w")
    (tmp_path / "cut.lib").write_text(text[: len(text) // 2])
    assert lc.sta_read([tmp_path / "cut.lib"], ["hv_inv_1"], tmp_path / "c")
    assert lc.sta_read([tmp_path / "absent.lib"], ["hv_inv_1"], tmp_path / "a")
    assert lc.sta_read([committed("hv_inv_1", "tt")], ["hv_inv_1", "hv_nothing"], tmp_path / "m")


# --- contents --------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_states_corner_units_thresholds_and_the_inverter(corner):
    c = config.corners()[corner]
    th = config.thresholds()
    s = config.setup()
    lib = liberty.read(committed("hv_inv_1", corner))
    assert lib.args == [f"unleak_hv_{c.liberty_name}"]
    assert float(lib.attr("nom_voltage")) == c.vdd
    assert float(lib.attr("nom_temperature")) == c.temperature
    oc = lib.groups("operating_conditions")
    assert len(oc) == 1 and oc[0].args == [c.liberty_name]
    assert float(oc[0].attr("voltage")) == c.vdd and float(oc[0].attr("temperature")) == c.temperature
    for edge in ("rise", "fall"):
        assert float(lib.attr(f"slew_lower_threshold_pct_{edge}")) == pytest.approx(th.lower * 100)
        assert float(lib.attr(f"slew_upper_threshold_pct_{edge}")) == pytest.approx(th.upper * 100)
        assert float(lib.attr(f"input_threshold_pct_{edge}")) == pytest.approx(th.delay * 100)
        assert float(lib.attr(f"output_threshold_pct_{edge}")) == pytest.approx(th.delay * 100)
    assert (th.lower, th.upper, th.delay) == (0.2, 0.8, 0.5)  # the unleak specification, "The library"
    for k, v in (("time_unit", '"1ns"'), ("voltage_unit", '"1V"'), ("leakage_power_unit", '"1pW"')):
        assert lib.attr(k) == v
    assert float(lib.attr("default_max_transition")) == float(s["max_transition_ns"])
    cell = [g for g in lib.groups("cell") if g.args == ["hv_inv_1"]][0]
    pins = {g.args[0]: g for g in cell.groups("pin")}
    assert sorted(pins) == ["A", "Y"]
    assert pins["Y"].attr("function") == '"!A"'
    t = pins["Y"].groups("timing")[0]
    assert t.attr("timing_sense") == "negative_unate"
    assert t.attr("related_pin") == '"A"'
    i1, i2, vals = liberty.table_values(t.groups("cell_rise")[0])
    assert i1 == [float(x) for x in s["slew_index_ns"]]
    assert i2 == config.load_index("hv_inv_1", s)
    assert sorted(g.args[0] for g in cell.groups("pg_pin")) == ["VDD", "VSS"]
    assert 0 < float(pins["Y"].attr("max_capacitance"))
    assert float(pins["A"].attr("max_transition")) == float(s["max_transition_ns"])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", library.names("comb"))
def test_every_comb_cell_states_its_pins_function_sense_and_indices(cell, corner):
    """Each comb cell of the library (config/library.yaml): its input and output pins, the function,
    the timing sense that follows from it (an inverter negative_unate, a buffer positive_unate), the
    slew index and its drive's load index, the supply pins, the LEF area."""
    s = config.setup()
    lc = library.cells()[cell]
    lib = liberty.read(committed(cell, corner))
    cg = [g for g in lib.groups("cell") if g.args == [cell]]
    assert len(cg) == 1
    pins = {g.args[0]: g for g in cg[0].groups("pin")}
    assert sorted(pins) == sorted([lc.input, lc.output])
    assert pins[lc.output].attr("function") == f'"{lc.function}"'
    t = pins[lc.output].groups("timing")
    assert len(t) == 1 and t[0].attr("related_pin") == f'"{lc.input}"'
    inverting = lc.function.replace(" ", "") in (f"!{lc.input}", f"!({lc.input})")
    assert t[0].attr("timing_sense") == ("negative_unate" if inverting else "positive_unate")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        i1, i2, vals = liberty.table_values(t[0].groups(kind)[0])
        assert i1 == [float(x) for x in s["slew_index_ns"]]
        assert i2 == config.load_index(cell, s)
        assert all(v > 0 for row in vals for v in row)
    assert sorted(g.args[0] for g in cg[0].groups("pg_pin")) == ["VDD", "VSS"]
    assert float(cg[0].attr("area")) == pytest.approx(config.lef_area(cell))
    assert 0 < float(pins[lc.output].attr("max_capacitance"))


@pytest.mark.parametrize("name", ["hv_tap", "hv_fill_1", "hv_fill_2"])
def test_tap_and_fill_are_area_and_supply_pins_only(name):
    for corner in CORNERS:
        lib = liberty.read(committed(name, corner))
        cell = [g for g in lib.groups("cell") if g.args == [name]][0]
        assert not cell.groups("pin")
        assert sorted(g.args[0] for g in cell.groups("pg_pin")) == ["VDD", "VSS"]
        assert float(cell.attr("area")) > 0
        assert cell.attr("dont_touch") == "true" and cell.attr("dont_use") == "true"
        assert not cell.groups("leakage_power") and not lib.groups("lu_table_template")


def test_fill_kind_refuses_a_cdl_with_a_device(tmp_path):
    """The characterizer's fill kind: a CDL with a tie device (the tap's) is not a fill cell."""
    from signoff.charlib.characterize import characterize

    src = (ROOT / "cells" / "hv_tap" / "hv_tap.cdl").read_text().replace("hv_tap", "hv_fill_1")
    (tmp_path / "hv_fill_1.cdl").write_text(src)
    with pytest.raises(CharError, match="a fill cell holds no device"):
        characterize("hv_fill_1", config.corners()["tt"], tmp_path / "work", cdl=tmp_path / "hv_fill_1.cdl")
    with pytest.raises(CharError, match="kind must be comb, tap or fill"):
        config.cell_setup("hv_x", {"cells": {"hv_x": {"kind": "decap"}}})


@pytest.mark.parametrize("cell", CELLS)
def test_liberty_area_equals_the_lef_size(run_dir, cell):
    lef = run_dir / "lef" / "unleak_hv.lef"
    assert lef.is_file(), f"flow.library did not write {lef}"
    want = config.lef_area(cell, lef)
    for corner in CORNERS:
        lib = liberty.read(committed(cell, corner))
        got = float([g for g in lib.groups("cell") if g.args == [cell]][0].attr("area"))
        assert got == pytest.approx(want, rel=1e-9)


def test_corner_values_are_the_specification_pairs():
    # the unleak specification, section "The library": typical mos_tt 3.3 V 25 C, slow mos_ss 3.0 V 125 C
    c = config.corners()
    assert (c["tt"].model_section, c["tt"].vdd, c["tt"].temperature) == ("mos_tt", 3.3, 25)
    assert (c["ss"].model_section, c["ss"].vdd, c["ss"].temperature) == ("mos_ss", 3.0, 125)
    assert c["tt"].model_lib.endswith("cornerMOShv.lib") and c["ss"].model_lib.endswith("cornerMOShv.lib")


def test_max_transition_setting_is_the_specification_limit():
    # the unleak specification, section "The block", Limits: max transition 1.5 ns
    assert yaml.safe_load((ROOT / "signoff" / "charlib" / "charlib.yaml").read_text())["max_transition_ns"] == 1.5


def test_limit_files_missing_garbled_or_incomplete_fail(tmp_path):
    """The Liberty gates' limits (signoff/liberty_limits.yaml) and the max transition setting
    (signoff/charlib/charlib.yaml): absent, garbled or lacking a section is an error, never a default."""
    with pytest.raises(lc.CheckError):
        lc.limits(tmp_path / "absent.yaml")
    bad = tmp_path / "limits.yaml"
    bad.write_text("regenerated: [unclosed\n")
    with pytest.raises(lc.CheckError):
        lc.limits(bad)
    for section in ("regenerated", "resim_arc", "table_check", "extraction"):
        d = yaml.safe_load(lc.LIMITS.read_text())
        del d[section]
        bad.write_text(yaml.safe_dump(d))
        with pytest.raises(lc.CheckError, match=section):
            lc.limits(bad)
    with pytest.raises(lc.CheckError):
        lc.max_transition(tmp_path / "absent.yaml")
    bad.write_text("slew_index_ns: [0.05]\n")
    with pytest.raises(lc.CheckError):
        lc.max_transition(bad)


def _spec_section(title: str) -> str:
    import re
    spec = ROOT.parent / "shared" / "specification.md"
    assert spec.is_file(), f"the unleak specification is not at {spec}"
    m = re.search(rf"^## {re.escape(title)}\s*\n(.*?)(?=^## )", spec.read_text(), re.M | re.S)
    assert m, f"the unleak specification has no section {title!r}"
    return m.group(1)


def test_corners_thresholds_and_max_transition_are_read_from_the_specification():
    """config/corners.yaml and charlib.yaml against the text of the unleak specification: section "The
    library" (corner model sections, supplies, temperatures; slews measured 20-80 %) and section "The
    block" (max transition on every net)."""
    import re
    lib = _spec_section("The library")
    m = re.search(r"typical \(`cornerMOShv` `(\w+)`, ([\d.]+) V, (\d+) °C\) and slow \(`(\w+)`, ([\d.]+) V, "
                  r"(\d+) °C\)", lib)
    assert m, "corner sentence not found in the section 'The library'"
    want = {m.group(1): (float(m.group(2)), float(m.group(3))), m.group(4): (float(m.group(5)), float(m.group(6)))}
    got = {c.model_section: (c.vdd, c.temperature) for c in config.corners().values()}
    assert got == want
    assert all(c.model_lib.endswith("cornerMOShv.lib") for c in config.corners().values())
    sl = re.search(r"Slews are measured (\d+)–(\d+) %", lib)
    assert sl, "slew thresholds not found in the section 'The library'"
    th = config.thresholds()
    assert (th.lower, th.upper) == (int(sl.group(1)) / 100, int(sl.group(2)) / 100)
    blk = _spec_section("The block")
    mt = re.search(r"max transition ([\d.]+) ns on every net", blk)
    assert mt and float(config.setup()["max_transition_ns"]) == float(mt.group(1))
