"""Extraction (klayout-pex) of the built cells, ngspice on the extracted netlists against the Verilog
models, the re-simulation of one arc against its Liberty table, and the stated DC tests of the cells
without logic, the tap and the fill cells (the unleak specification, section "Sign-off").

The extraction gate's parasitics check (signoff/extract.py, check_parasitics): every signal net carries
R and C. Damaged copies (tests/faults/netlist_drop_parasitics.py): every R and C line dropped (a
device-only netlist), refused by the gate, its command line, the functional check and the
re-simulation; one signal net without its R (or its C) while the other keeps both, refused naming that
net and that kind only; the intact netlists pass, the tap and the fill cells stated as having no
signal net."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from signoff import extract as ex
from signoff.resim import __main__ as resim
from signoff.resim import bench as rb
from signoff.resim.libread import ResimError
from cells_support import extracted_cells, liberty_fault_lib
from unleak import library

ROOT = Path(__file__).resolve().parent.parent
PY = sys.executable
FAULTS = ROOT / "tests" / "faults"
CORNERS = ("tt", "ss")
LIBNAME = {"tt": "tt_3p30v_25c", "ss": "ss_3p00v_125c"}
FILLS = library.names("fill")
COMB = library.names("comb")      # every comb cell of config/library.yaml
pytestmark = pytest.mark.ci_stage(0)


def liberty(cell: str, corner: str) -> Path:
    p = ROOT / "cells" / cell / f"{cell}__{LIBNAME[corner]}.lib"
    assert p.is_file(), f"missing {p}"
    return p


@pytest.fixture(scope="session")
def extracted(run_dir, tmp_path_factory) -> dict[str, Path]:
    """Every cell of the library (config/library.yaml) from the run folder's GDS through
    `python -m signoff.extract --gds` (kpex 2.5D, RC), about 5 s each, extracted once per session for
    all workers (tests/cells_support.py extracted_cells); the fill cells with --no-devices (their netlist
    must hold no device line)."""
    return extracted_cells(run_dir, tmp_path_factory)


# --- the comb cells: extracted netlist against the Verilog model -------------------------------------

@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", COMB)
def test_extracted_cell_follows_the_verilog_function(extracted, tmp_path, cell, corner):
    """Both DC output levels and both output edges of the extracted cell as its model's function says
    (an inverter inverts, a buffer buffers), at both corners."""
    found = ex.functional_check(extracted[cell], cell, corner, liberty(cell, corner),
                                ROOT / "cells" / cell / f"{cell}.v", tmp_path, 0.5, 0.02, compare_delays=False)
    assert len(found) == 3
    assert all(ok for ok, _ in found), "\n".join(line for _, line in found)
    inverting = library.cells()[cell].function.startswith("!")
    assert ("model inverts" if inverting else "model buffers") in found[2][1]


@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("cell", COMB)
def test_extracted_cell_matches_the_verilog_model(extracted, tmp_path, cell):
    """The same at the typical corner with the model's specify delays (the re-simulation limit, 5 % or
    2 ps, at the slew and load they were taken at)."""
    found = ex.functional_check(extracted[cell], cell, "tt", liberty(cell, "tt"),
                                ROOT / "cells" / cell / f"{cell}.v", tmp_path, 0.5, 0.02, compare_delays=True)
    assert len(found) == 5
    assert all(ok for ok, _ in found), "\n".join(line for _, line in found)


@pytest.mark.xdist_group("extract")
def test_a_buffer_model_of_the_inverter_is_caught(extracted, tmp_path):
    bad = tmp_path / "hv_inv_1.v"
    subprocess.run([PY, str(FAULTS / "verilog_flip_function.py"), str(ROOT / "cells" / "hv_inv_1" / "hv_inv_1.v"),
                    str(bad)], check=True)
    found = ex.functional_check(extracted["hv_inv_1"], "hv_inv_1", "tt", liberty("hv_inv_1", "tt"), bad, tmp_path,
                                0.5, 0.02, compare_delays=False)
    assert [ok for ok, _ in found] == [False, False, False]


@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("cell", [n for n, c in library.cells().items() if c.kind == "comb" and c.function == c.input])
def test_an_inverter_model_of_a_buffer_is_caught(extracted, tmp_path, cell):
    bad = tmp_path / f"{cell}.v"
    subprocess.run([PY, str(FAULTS / "verilog_flip_function.py"), str(ROOT / "cells" / cell / f"{cell}.v"),
                    str(bad)], check=True)
    found = ex.functional_check(extracted[cell], cell, "tt", liberty(cell, "tt"), bad, tmp_path,
                                0.5, 0.02, compare_delays=False)
    assert [ok for ok, _ in found] == [False, False, False]


def test_logic_level_limits_just_inside_and_past():
    lim = ex._limits()
    v = 3.3
    assert ex.level_ok(v * lim["high_level"] * 1.001, v, True, lim)
    assert not ex.level_ok(v * lim["high_level"] * 0.999, v, True, lim)
    assert ex.level_ok(v * lim["low_level"] * 0.999, v, False, lim)
    assert not ex.level_ok(v * lim["low_level"] * 1.001, v, False, lim)


# --- re-simulation of one arc ---------------------------------------------------------------------

@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", COMB)
def test_one_arc_resimulated_from_the_extracted_netlist_is_within_limit(extracted, tmp_path, cell, corner):
    """Every comb cell at both corners: the arc of signoff/liberty_limits.yaml (cell_fall at the table's
    middle point: slew 0.5 ns, load 0.05 pF times the cell's drive) re-simulated from the cell's extracted
    netlist lies within 5 % or 2 ps of the committed table value."""
    r = resim.check_arc(extracted[cell], cell, corner, liberty(cell, corner), tmp_path)
    drive = library.cells()[cell].drive
    assert r.table == "cell_fall" and r.slew == 0.5 and r.load == pytest.approx(0.05 * drive, rel=1e-9)
    assert r.ok, r.line()


def _with_value(src: Path, value: float, dst: Path, cell: str = "hv_inv_1") -> Path:
    fl = liberty_fault_lib()
    lim = resim.arc_limits()
    i, j = lim["point"]
    dst.write_text(fl.set_value(src.read_text(), cell, lim["table"], i, j, value))
    return dst


@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("side", ["table above simulation", "table below simulation"])
@pytest.mark.parametrize("cell", COMB)
def test_resim_limit_just_past_fails_and_just_inside_passes(extracted, tmp_path, cell, side):
    src = liberty(cell, "tt")
    s = resim.check_arc(extracted[cell], cell, "tt", src, tmp_path).simulated
    rel = float(resim.arc_limits()["rel"])
    edge = s / (1 - rel) if side == "table above simulation" else s / (1 + rel)   # |s - L| = rel * L
    assert rel * edge > float(resim.arc_limits()["abs_ns"])    # the 5 % allowance governs at this point
    past = edge * (1.001 if side == "table above simulation" else 0.999)
    inside = edge * (0.999 if side == "table above simulation" else 1.001)
    r_past = resim.check_arc(extracted[cell], cell, "tt", _with_value(src, past, tmp_path / "p.lib", cell), tmp_path)
    r_in = resim.check_arc(extracted[cell], cell, "tt", _with_value(src, inside, tmp_path / "i.lib", cell), tmp_path)
    assert r_past.simulated == s and r_in.simulated == s
    assert not r_past.ok, r_past.line()
    assert r_in.ok, r_in.line()


@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", ["table above simulation", "table below simulation"])
@pytest.mark.parametrize("bad", CORNERS)
def test_resim_one_corner_just_past_while_the_other_passes(extracted, tmp_path, bad, side, where):
    """The arc re-simulated at both corners; the table value of ONE corner's copy set just past (or just
    inside) the 5 % allowance, on either side of the simulated value; the other corner's file is the
    committed one. Only the changed corner's verdict follows the change."""
    rel = float(resim.arc_limits()["rel"])
    verdicts = {}
    for corner in CORNERS:
        src = liberty("hv_inv_1", corner)
        clean = resim.check_arc(extracted["hv_inv_1"], "hv_inv_1", corner, src, tmp_path / corner)
        if corner != bad:
            verdicts[corner] = clean.ok
            continue
        s = clean.simulated
        edge = s / (1 - rel) if side == "table above simulation" else s / (1 + rel)   # |s - L| = rel * L
        assert rel * edge > float(resim.arc_limits()["abs_ns"])    # the 5 % allowance governs here
        outward = 1.001 if side == "table above simulation" else 0.999
        value = edge * (outward if where == "past" else 1 / outward)
        r = resim.check_arc(extracted["hv_inv_1"], "hv_inv_1", corner, _with_value(src, value, tmp_path / "e.lib"),
                            tmp_path / corner)
        assert r.simulated == s and r.liberty == pytest.approx(value, rel=1e-6)
        verdicts[corner] = r.ok
    assert verdicts == {c: (where == "inside" if c == bad else True) for c in CORNERS}


@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("side", ["model above simulation", "model below simulation"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_verilog_delay_just_past_and_just_inside_the_limit(extracted, tmp_path, edge, side):
    """The extracted inverter against its Verilog model's specify delays (5 % or 2 ps): one edge's
    delay in a copy of the model set just past the limit fails that edge only; just inside passes."""
    import re

    from signoff.resim.libread import CellView, read
    lib = liberty("hv_inv_1", "tt")
    cv = CellView(read(lib), "hv_inv_1")
    a, y = cv.one_arc()
    e = rb.edges(rb.load_cell(extracted["hv_inv_1"], "hv_inv_1"), rb.corner("tt"), a, y, cv.supply, cv.ground,
                 0.5, 0.02, cv.th, tmp_path, "verilog_point", max_capacitance_pf=cv.max_capacitance())
    d = getattr(e, f"delay_{edge}")
    rel = float(resim.arc_limits()["rel"])
    at_limit = d / (1 - rel) if side == "model above simulation" else d / (1 + rel)
    assert rel * at_limit > float(resim.arc_limits()["abs_ns"])
    outward = 1.001 if side == "model above simulation" else 0.999
    model = (ROOT / "cells" / "hv_inv_1" / "hv_inv_1.v").read_text()
    vr, vf = ex.verilog_delays(ROOT / "cells" / "hv_inv_1" / "hv_inv_1.v", "hv_inv_1", a, y)
    verdict = {}
    for where, value in (("past", at_limit * outward), ("inside", at_limit / outward)):
        r, f = (value, vf) if edge == "rise" else (vr, value)
        copy = tmp_path / f"{where}.v"
        copy.write_text(re.sub(r"\(A => Y\) = \([0-9.]+, [0-9.]+\);", f"(A => Y) = ({r:.6f}, {f:.6f});", model))
        found = ex.functional_check(extracted["hv_inv_1"], "hv_inv_1", "tt", lib, copy, tmp_path, 0.5, 0.02,
                                    compare_delays=True)
        lines = {ln.split(" delay ")[0].split()[-1]: ok for ok, ln in found if " delay " in ln and "against" in ln}
        assert set(lines) == {"rise", "fall"}, found
        verdict[where] = lines
    other = "fall" if edge == "rise" else "rise"
    assert verdict["past"] == {edge: False, other: True}, verdict
    assert verdict["inside"] == {edge: True, other: True}, verdict


def test_resim_limits_missing_or_incomplete_fail(tmp_path, monkeypatch):
    import yaml
    monkeypatch.setattr(resim, "LIMITS", tmp_path / "absent.yaml")
    with pytest.raises(ResimError):
        resim.arc_limits()
    full = yaml.safe_load((ROOT / "signoff" / "liberty_limits.yaml").read_text())
    p = tmp_path / "limits.yaml"
    monkeypatch.setattr(resim, "LIMITS", p)
    for key in ("rel", "abs_ns", "table", "point"):
        d = {**full, "resim_arc": {k: v for k, v in full["resim_arc"].items() if k != key}}
        p.write_text(yaml.safe_dump(d))
        with pytest.raises(ResimError):
            resim.arc_limits()
    p.write_text(yaml.safe_dump({**full, "resim_arc": {**full["resim_arc"], "table": "rise_power"}}))
    with pytest.raises(ResimError):
        resim.arc_limits()


def test_resim_allowance_is_the_larger_of_5_percent_and_2_ps():
    lim = resim.arc_limits()
    assert (lim["rel"], lim["abs_ns"]) == (0.05, 0.002)    # the unleak specification, "Sign-off"
    assert resim.allowed(0.030, 0.05, 0.002) == 0.002       # 5 % of 30 ps is 1.5 ps: 2 ps governs
    assert resim.allowed(0.300, 0.05, 0.002) == pytest.approx(0.015)
    assert resim.ArcResult("cell_fall", 0.5, 0.05, 0.030, 0.0319, 0.002).ok
    assert not resim.ArcResult("cell_fall", 0.5, 0.05, 0.030, 0.0321, 0.002).ok


@pytest.mark.xdist_group("extract")
def test_resim_cli_passes_and_fails_on_bad_input(extracted, tmp_path):
    args = ["--cell", "hv_inv_1", "--corner", "tt", "--work", str(tmp_path)]
    assert resim.main(["--netlist", str(extracted["hv_inv_1"]), "--liberty", str(liberty("hv_inv_1", "tt"))] + args) == 0
    assert resim.main(["--netlist", str(tmp_path / "absent.spice"), "--liberty", str(liberty("hv_inv_1", "tt"))] + args) == 1
    assert resim.main(["--netlist", str(extracted["hv_tap"]), "--liberty", str(liberty("hv_inv_1", "tt"))] + args) == 1
    assert resim.main(["--netlist", str(extracted["hv_inv_1"]), "--liberty", str(tmp_path / "absent.lib")] + args) == 1
    assert resim.main(["--netlist", str(extracted["hv_inv_1"]), "--liberty", str(liberty("hv_inv_1", "ss"))] + args) == 1
    (tmp_path / "garbled.spice").write_text(extracted["hv_inv_1"].read_text().replace("sg13_hv_nmos", "sg13_hv_nmos w"))
    assert resim.main(["--netlist", str(tmp_path / "garbled.spice"), "--liberty", str(liberty("hv_inv_1", "tt"))] + args) == 1


# --- the tap: stated DC test ------------------------------------------------------------------------

@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("corner", CORNERS)
def test_tap_dc_supplies_apart_and_ties_present(extracted, tmp_path, corner):
    found = ex.tap_dc_check(extracted["hv_tap"], "hv_tap", corner, "VDD", "VSS", tmp_path)
    assert len(found) == 3
    assert all(ok for ok, _ in found), "\n".join(line for _, line in found)


@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("amps,ok", [(0.9e-9, True), (1.1e-9, False)])
def test_tap_dc_limit_just_inside_and_past(extracted, tmp_path, amps, ok, corner):
    vdd = rb.corner(corner).vdd
    dst = tmp_path / "leak.spice"
    subprocess.run([PY, str(FAULTS / "netlist_supply_leak.py"), str(extracted["hv_tap"]), "hv_tap", "VDD", "VSS",
                    str(vdd), str(amps), str(dst)], check=True)
    found = ex.tap_dc_check(dst, "hv_tap", corner, "VDD", "VSS", tmp_path)
    assert found[0][0] == ok, found[0][1]
    assert all(f[0] for f in found[1:])


@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("kind", ["ptap1", "ntap1"])
def test_tap_dc_fails_without_a_tie(extracted, tmp_path, kind):
    dst = tmp_path / "notie.spice"
    subprocess.run([PY, str(FAULTS / "netlist_drop_tie.py"), str(extracted["hv_tap"]), kind, str(dst)], check=True)
    try:
        found = ex.tap_dc_check(dst, "hv_tap", "tt", "VDD", "VSS", tmp_path)
    except ResimError:
        return   # a body port left with no tie has no bench role: the check cannot run, which fails it
    assert not all(ok for ok, _ in found)


# --- the fill cells: stated DC test ----------------------------------------------------------------------

@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("cell", FILLS)
def test_fill_dc_no_device_and_supplies_apart(extracted, cell):
    """The extracted netlist of a fill cell holds no device (no transistor, no ptap1/ntap1), and no
    resistor chain joins VDD and VSS (no DC current between them)."""
    found = ex.fill_dc_check(extracted[cell], cell, "VDD", "VSS")
    assert len(found) == 3
    assert all(ok for ok, _ in found), "\n".join(line for _, line in found)
    text = extracted[cell].read_text()
    assert not re.search(r"^[XMDQ]", text, re.M | re.I), "a device line in the fill's netlist"


@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("cell", FILLS)
def test_fill_dc_fails_on_a_supply_leak_or_a_tie(extracted, tmp_path, cell):
    """Damaged copies of the fill's extracted netlist: a resistor from VDD to VSS (3.3e15 ohm, 1 fA at
    3.3 V: a fill has no reason to conduct at all) fails the DC path finding; a ptap1 tie added fails
    the no-device finding."""
    leak = tmp_path / "leak.spice"
    subprocess.run([PY, str(FAULTS / "netlist_supply_leak.py"), str(extracted[cell]), cell, "VDD", "VSS", "3.3",
                    "1e-15", str(leak)], check=True)
    found = ex.fill_dc_check(leak, cell, "VDD", "VSS")
    assert [ok for ok, _ in found] == [True, True, False], found
    tie = tmp_path / "tie.spice"
    subprocess.run([PY, str(FAULTS / "netlist_add_tie.py"), str(extracted[cell]), cell, "ptap1", "VSS", "sub!",
                    str(tie)], check=True)
    found = ex.fill_dc_check(tie, cell, "VDD", "VSS")
    assert [ok for ok, _ in found] == [False, True, True], found


@pytest.mark.xdist_group("extract")
def test_device_expectation_of_the_extraction_both_ways(extracted, run_dir, tmp_path):
    """A netlist with a device is refused where none is wanted (--no-devices on the tap), and a fill's
    netlist (no device) where one is wanted; the fill DC test refuses a netlist without the cell."""
    with pytest.raises(ex.ExtractError, match="holds a device line"):
        ex.check_netlist(extracted["hv_tap"].read_text(), "hv_tap", devices=False)
    with pytest.raises(ex.ExtractError, match="holds no device"):
        ex.check_netlist(extracted["hv_fill_1"].read_text(), "hv_fill_1", devices=True)
    assert ex.main(["--gds", str(run_dir / "gds" / "hv_fill_1.gds"), "--cell", "hv_fill_1", "--out", str(tmp_path)]) == 1
    with pytest.raises(ResimError):
        ex.fill_dc_check(tmp_path / "absent.spice", "hv_fill_1", "VDD", "VSS")
    with pytest.raises(ResimError):
        ex.fill_dc_check(extracted["hv_fill_1"], "hv_fill_2", "VDD", "VSS")


# --- extraction input ---------------------------------------------------------------------------------

def test_extraction_fails_on_missing_or_garbled_input(run_dir, tmp_path):
    with pytest.raises(ex.ExtractError):
        ex.extract(tmp_path / "absent.gds", "hv_inv_1", tmp_path)
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(ex.ExtractError):
        ex.extract(tmp_path / "garbled.gds", "hv_inv_1", tmp_path)
    with pytest.raises(ex.ExtractError):
        ex.extract(run_dir / "gds" / "hv_inv_1.gds", "hv_nothing", tmp_path)
    with pytest.raises(ex.ExtractError):
        ex.check_netlist(".SUBCKT hv_inv_1 A Y\n.ENDS\n", "hv_inv_1")
    with pytest.raises(ex.ExtractError):
        ex.check_netlist("* nothing\n", "hv_inv_1")
    assert ex.main(["--gds", str(tmp_path / "absent.gds"), "--cell", "hv_inv_1", "--out", str(tmp_path)]) == 1


def test_kpex_subnode_names_map_to_their_net():
    assert ex.base_net("VSS.P0.pSD") == "VSS"
    assert ex.base_net("A.$2.Metal1") == "A"
    assert ex.base_net("VDD") == "VDD"


@pytest.mark.xdist_group("extract")
def test_extraction_tests_fail_without_their_inputs(extracted, tmp_path):
    with pytest.raises(ResimError):
        ex.tap_dc_check(tmp_path / "absent.spice", "hv_tap", "tt", "VDD", "VSS", tmp_path)
    with pytest.raises(ex.ExtractError):
        ex.functional_check(extracted["hv_inv_1"], "hv_inv_1", "tt", liberty("hv_inv_1", "tt"),
                            tmp_path / "absent.v", tmp_path, 0.5, 0.02, compare_delays=True)
    (tmp_path / "nospecify.v").write_text("module hv_inv_1 (input A, output Y);\n  assign Y = ~A;\nendmodule\n")
    with pytest.raises(ex.ExtractError):
        ex.functional_check(extracted["hv_inv_1"], "hv_inv_1", "tt", liberty("hv_inv_1", "tt"),
                            tmp_path / "nospecify.v", tmp_path, 0.5, 0.02, compare_delays=True)
    with pytest.raises(ResimError):
        ex.functional_check(extracted["hv_tap"], "hv_inv_1", "tt", liberty("hv_inv_1", "tt"),
                            ROOT / "cells" / "hv_inv_1" / "hv_inv_1.v", tmp_path, 0.5, 0.02, compare_delays=False)


# --- the parasitics gate: R and C on every signal net ----------------------------------------------------

def _drop(src: Path, dst: Path, *args) -> Path:
    subprocess.run([PY, str(FAULTS / "netlist_drop_parasitics.py"), str(src), str(dst), *args], check=True,
                   capture_output=True)
    return dst


@pytest.mark.xdist_group("extract")
def test_intact_netlists_pass_the_parasitics_gate(extracted):
    found = ex.parasitics(extracted["hv_inv_1"].read_text(), "hv_inv_1")
    assert set(found) == {"A", "Y"}, found                    # no inner net in an inverter
    assert all(r > 0 and c > 0 for r, c in found.values()), found
    line = ex.check_netlist(extracted["hv_inv_1"].read_text(), "hv_inv_1")
    assert line.startswith("parasitics of hv_inv_1: A ") and "; Y " in line
    for cell in ("hv_tap",) + FILLS:
        assert ex.parasitics(extracted[cell].read_text(), cell) == {}
        line = ex.check_netlist(extracted[cell].read_text(), cell, devices=(cell == "hv_tap"))
        assert line.startswith(f"{cell} has no signal net"), line


@pytest.mark.xdist_group("extract")
def test_device_only_copy_fails_the_gate_and_the_resimulation(extracted, tmp_path):
    bad = _drop(extracted["hv_inv_1"], tmp_path / "devices_only.spice")
    text = bad.read_text()
    assert not re.search(r"^[RC]ext", text, re.M) and re.search(r"sg13_hv_nmos", text)
    with pytest.raises(ex.ExtractError) as e:
        ex.check_netlist(text, "hv_inv_1")
    msg = str(e.value)
    assert "\n" not in msg and "A (no R and no C)" in msg and "Y (no R and no C)" in msg, msg
    p = subprocess.run([PY, "-m", "signoff.extract", "--netlist", str(bad), "--cell", "hv_inv_1"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 1 and p.stdout == "" and len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert "lacks parasitics on signal nets A (no R and no C), Y (no R and no C)" in p.stderr
    with pytest.raises(ResimError, match="^not an extracted netlist: .*lacks parasitics"):
        resim.check_arc(bad, "hv_inv_1", "tt", liberty("hv_inv_1", "tt"), tmp_path)
    assert not list(tmp_path.glob("*.cir")), "the re-simulation ran ngspice on a netlist it must refuse"
    args = ["--cell", "hv_inv_1", "--corner", "tt", "--liberty", str(liberty("hv_inv_1", "tt")), "--work", str(tmp_path)]
    assert resim.main(["--netlist", str(bad)] + args) == 1
    with pytest.raises(ex.ExtractError, match="lacks parasitics"):
        ex.functional_check(bad, "hv_inv_1", "tt", liberty("hv_inv_1", "tt"), ROOT / "cells" / "hv_inv_1" / "hv_inv_1.v",
                            tmp_path, 0.5, 0.02, compare_delays=False)
    ok = subprocess.run([PY, "-m", "signoff.extract", "--netlist", str(extracted["hv_inv_1"]), "--cell", "hv_inv_1"],
                        cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0 and ok.stdout.startswith("parasitics of hv_inv_1:"), ok.stdout + ok.stderr


@pytest.mark.xdist_group("extract")
@pytest.mark.parametrize("kind", ["R", "C"])
@pytest.mark.parametrize("net", ["A", "Y"])
def test_one_signal_net_without_r_or_c_fails_naming_it(extracted, tmp_path, net, kind):
    """One signal net loses all its resistors (or all its capacitors); the other net keeps both. The gate
    fails naming that net and that kind only; the re-simulation refuses the copy."""
    other = "Y" if net == "A" else "A"
    bad = _drop(extracted["hv_inv_1"], tmp_path / "one.spice", "--net", net, "--kind", kind)
    found = ex.parasitics(bad.read_text(), "hv_inv_1")
    lost = 0 if kind == "R" else 1           # (resistors, capacitors): the index of the kind dropped
    assert found[net][lost] == 0 and found[net][1 - lost] > 0, found
    assert all(x > 0 for x in found[other]), found   # (a coupling capacitor to the net goes with it)
    with pytest.raises(ex.ExtractError) as e:
        ex.check_netlist(bad.read_text(), "hv_inv_1")
    assert str(e.value).endswith(f"lacks parasitics on signal net {net} (no {kind})"), e.value
    with pytest.raises(ResimError, match=rf"signal net {net} \(no {kind}\)$"):
        resim.check_arc(bad, "hv_inv_1", "tt", liberty("hv_inv_1", "tt"), tmp_path)


INNER = """.SUBCKT hv_inv_1 VSS Y A VDD sub!
X1 n1.P0.nSD A VSS sub! sg13_hv_nmos w=1e-06 l=4.5e-07
X2 Y n1 VSS sub! sg13_hv_nmos w=1e-06 l=4.5e-07
R1 A A.$0.Metal1 1
R2 Y Y.$0.Metal1 1
{r_n1}C1 A VSS 1f
C2 Y VSS 1f
{c_n1}.ENDS hv_inv_1
"""


@pytest.mark.parametrize("r,c,ok", [(True, True, True), (False, True, False), (True, False, False)])
def test_an_inner_net_on_a_transistor_needs_r_and_c_too(r, c, ok):
    """A net that is not a port but lies on a transistor's drain, gate or source (n1, written here as an
    extracted netlist would) is a signal net; the substrate sub! (bulk only) is not."""
    text = INNER.format(r_n1="R3 n1 n1.P0.nSD 5\n" if r else "", c_n1="C3 n1 VSS 1f\n" if c else "")
    if ok:
        assert ex.check_parasitics(text, "hv_inv_1").endswith("n1 1 R 1 C")
    else:
        with pytest.raises(ex.ExtractError, match=rf"signal net n1 \(no {'R' if not r else 'C'}\)$"):
            ex.check_parasitics(text, "hv_inv_1")


def test_parasitics_gate_fails_on_what_it_cannot_read(tmp_path):
    good = INNER.format(r_n1="R3 n1 n1.P0.nSD 5\n", c_n1="C3 n1 VSS 1f\n")
    with pytest.raises(ex.ExtractError, match="line not understood: L1 A Y 1n"):
        ex.check_parasitics(good.replace("C2 Y VSS 1f", "L1 A Y 1n"), "hv_inv_1")
    with pytest.raises(ex.ExtractError, match="signal net A of the CDL does not appear"):
        ex.check_parasitics(good.replace("A", "B"), "hv_inv_1")
    with pytest.raises(ex.ExtractError, match="no .SUBCKT hv_inv_1"):
        ex.check_parasitics(good.replace("hv_inv_1", "hv_other"), "hv_inv_1")
    with pytest.raises(ex.ExtractError, match="not closed"):
        ex.check_parasitics(good.replace(".ENDS hv_inv_1", ""), "hv_inv_1")
    with pytest.raises(ex.ExtractError, match="CDL missing"):
        ex.check_parasitics(good, "hv_inv_1", cells_dir=tmp_path)
    with pytest.raises(ex.ExtractError, match="missing netlist"):
        ex.check_netlist_file(tmp_path / "absent.spice", "hv_inv_1")
