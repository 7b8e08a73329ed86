"""Level 5: the kit LVS gate (signoff/lvs.py) against the cell's CDL through a parent netlist.

The unleak specification, sections "Rules of the deck" (lvs_taps: rings and taps appear as ptap1 /
ntap1 on the right net; a floating ring fails LVS) and "Sign-off" (LVS matches a schematic not
derived from the layout; damaged copies are caught: the only contact of a node removed, in a cell
alone and in one cell of an abutted row of several, the input and output labels swapped (standing
in for two inputs of an asymmetric cell, none of which is built yet), one device's W or L just
past LVS's tolerance, two ports swapped in the .subckt line). The gate's own failures: missing or
garbled inputs, a missing tool, a run past its time-out. The fill cells are judged in rows: the row
with fill cells between the cells and the abutment array match their parent netlists; a fill whose
rails are joined by Metal1 fails the row. (A fill cell alone has no device: after the kit deck's
netlist simplification neither side holds a circuit, and the deck reports "Netlists don't match";
see UNMET.md.)
"""
from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from unleak import library
from cells_support import PY, ROOT, built, env, fault, procs_in, setup_env

setup_env()

from signoff.lvs import run  # noqa: E402
from unleak.cdl import CdlError, parse_cdl, port_order  # noqa: E402
from generators.arrays import tap_row_name  # noqa: E402

CELLS_DIR = ROOT / "cells"
TIE_CELLS = tuple(c for c in library.names() if c not in library.names("fill"))   # cells with devices


@pytest.fixture(scope="module")
def bdir(tmp_path_factory):
    return built(tmp_path_factory)


def _cells_copy(tmp_path, cell, fault_name=None):
    """cells/ copy for one test; with ``fault_name`` the cell's CDL is a damaged copy."""
    d = tmp_path / "cells"
    for c in library.names():
        (d / c).mkdir(parents=True)
        shutil.copy(CELLS_DIR / c / f"{c}.cdl", d / c / f"{c}.cdl")
    if fault_name:
        fault("cdl_edit.py", CELLS_DIR / cell / f"{cell}.cdl", d / cell / f"{cell}.cdl", "--fault", fault_name)
    return d


def _taps(cir_text):
    """(model, tie net, well net) of each tap device line of an extracted netlist."""
    out = []
    for line in cir_text.splitlines():
        m = re.match(r"^R\S*\s+(\S+)\s+(\S+)\s+(ptap1|ntap1)\b", line)
        if m:
            out.append((m.group(3), m.group(1), m.group(2)))
    return out


@pytest.mark.ci_stage(0)
@pytest.mark.parametrize("cell", TIE_CELLS)
def test_cells_match_their_cdl_through_a_parent(bdir, tmp_path, cell):
    res = run(bdir / f"{cell}.gds", cell, tmp_path / "lvs")
    print(res.summary())
    assert res.passed, res.summary()
    net = (tmp_path / "lvs" / "lvs_netlist.cdl").read_text()
    assert re.search(rf"^X1 .* {cell}$", net, re.M), "the parent instantiates the cell by position"
    taps = _taps(res.extracted.read_text())
    assert ("ptap1", "VSS") in {(m, t) for m, t, _ in taps}, "guard ring / substrate tie not a ptap1 on VSS"
    assert ("ntap1", "VDD") in {(m, t) for m, t, _ in taps}, "well tie not an ntap1 on VDD"


@pytest.mark.ci_stage(0)
@pytest.mark.parametrize("top", [tap_row_name(c) for c in library.names("comb")] + ["row_tap_fill_inv_tap", "abut_array"])
def test_abutted_rows_match_their_parent_netlist(bdir, tmp_path, top):
    res = run(bdir / "arrays.gds", top, tmp_path / "lvs", parent_cdl=bdir / f"{top}.cdl")
    print(res.summary())
    assert res.passed, res.summary()


# ---------------------------------------------------------------------------------------------
# damaged layouts
# ---------------------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["hv_fill_1", "hv_fill_2"])
def test_fill_with_its_rails_joined_fails_the_row(bdir, tmp_path, cell):
    """A Metal1 bar from VSS to VDD inside a fill cell (a damaged copy): the row holding it no longer
    matches its parent netlist."""
    out = tmp_path / "damaged.gds"
    fault("lvs_fill_short.py", bdir / "arrays.gds", cell, out)
    res = run(out, "row_tap_fill_inv_tap", tmp_path / "lvs", parent_cdl=bdir / "row_tap_fill_inv_tap.cdl")
    assert not res.passed and res.log_nomatch, res.summary()


@pytest.mark.parametrize("node", ["pmos_gate", "nmos_gate"])
def test_only_contact_of_a_node_removed_fails(bdir, tmp_path, node):
    out = tmp_path / "damaged.gds"
    fault("lvs_remove_contact.py", bdir / "hv_inv_1.gds", "hv_inv_1", out, "--node", node)
    res = run(out, "hv_inv_1", tmp_path / "lvs")
    assert not res.passed and res.log_nomatch, res.summary()


def test_input_and_output_labels_swapped_fails(bdir, tmp_path):
    out = tmp_path / "damaged.gds"
    fault("lvs_swap_labels.py", bdir / "hv_inv_1.gds", "hv_inv_1", out, "A", "Y")
    res = run(out, "hv_inv_1", tmp_path / "lvs")
    assert not res.passed and res.log_nomatch, res.summary()


@pytest.mark.parametrize("cell", TIE_CELLS)
def test_floating_guard_ring_fails(bdir, tmp_path, cell):
    """lvs_taps: a ptap1 ring whose contacts are gone is not tied to VSS."""
    out = tmp_path / "damaged.gds"
    fault("lvs_float_ring.py", bdir / f"{cell}.gds", cell, out)
    res = run(out, cell, tmp_path / "lvs")
    assert not res.passed and res.log_nomatch, res.summary()


# ---------------------------------------------------------------------------------------------
# damaged schematics
# ---------------------------------------------------------------------------------------------
@pytest.mark.parametrize("fault_name,passes", [("w_past", False), ("w_inside", True)],
                         ids=["W_1.001u_fails", "W_1.0000001u_passes"])
def test_device_width_just_past_the_tolerance(bdir, tmp_path, fault_name, passes):
    cells = _cells_copy(tmp_path, "hv_inv_1", fault_name)
    res = run(bdir / "hv_inv_1.gds", "hv_inv_1", tmp_path / "lvs", cells_dir=cells)
    assert res.passed is passes, res.summary()
    if not passes:
        assert res.log_nomatch


def test_two_ports_swapped_in_the_subckt_line_fail_through_the_parent(bdir, tmp_path):
    cells = _cells_copy(tmp_path, "hv_inv_1", "swap_ports")
    sub = parse_cdl((cells / "hv_inv_1" / "hv_inv_1.cdl").read_text())["hv_inv_1"]
    assert sub.ports[:2] == ["Y", "A"] and port_order(sub)[:2] == ["A", "Y"]
    res = run(bdir / "hv_inv_1.gds", "hv_inv_1", tmp_path / "lvs", cells_dir=cells)
    assert not res.passed and res.log_nomatch, res.summary()


def test_swapped_ports_in_a_row_fail(bdir, tmp_path):
    cells = _cells_copy(tmp_path, "hv_inv_1", "swap_ports")
    res = run(bdir / "arrays.gds", "row_tap_inv_tap", tmp_path / "lvs", cells_dir=cells,
              parent_cdl=bdir / "row_tap_inv_tap.cdl")
    assert not res.passed, res.summary()


@pytest.mark.parametrize("fault_name,passes", [("l_past", False), ("l_inside", True)],
                         ids=["L_0.451u_fails", "L_0.4500001u_passes"])
def test_device_length_just_past_the_tolerance(bdir, tmp_path, fault_name, passes):
    """The NMOS's L in the CDL 1 nm past the drawn 0.45 um fails LVS; 0.1 pm off passes (the CDL
    alone is changed: LVS is the gate that must tell)."""
    cells = _cells_copy(tmp_path, "hv_inv_1", fault_name)
    assert ("l=0.451u" if fault_name == "l_past" else "l=0.4500001u") in (cells / "hv_inv_1" / "hv_inv_1.cdl").read_text()
    res = run(bdir / "hv_inv_1.gds", "hv_inv_1", tmp_path / "lvs", cells_dir=cells)
    assert res.passed is passes, res.summary()
    if not passes:
        assert res.log_nomatch


@pytest.mark.parametrize("node,passes", [("none", True), ("nmos_gate", False), ("pmos_gate", False)])
def test_one_cell_of_an_abutted_row_damaged(bdir, tmp_path, node, passes):
    """abut_array holds every cell of the library many times over. One inverter (the fourth, by
    y then x) is copied into the top cell as flat shapes: with nothing else changed the array still
    matches; with the only Cont of one of its gates removed the array fails, while its sister inverters
    are untouched."""
    out = tmp_path / "damaged.gds"
    fault("lvs_remove_contact_one_instance.py", bdir / "arrays.gds", "abut_array", out, "--cell", "hv_inv_1",
          "--index", 3, "--node", node)
    res = run(out, "abut_array", tmp_path / "lvs", parent_cdl=bdir / "abut_array.cdl")
    assert res.passed is passes, res.summary()
    if not passes:
        assert res.log_nomatch
        # the mismatch is reported on the damaged inverter's input net, no other labelled signal net
        named = {m.group(1) for m in (re.search(r"Net (\w+) is not matching", x) for x in res.messages) if m}
        assert "A3" in named and not (named & {f"A{i}" for i in range(10) if i != 3}), res.summary()


# ---------------------------------------------------------------------------------------------
# missing and garbled inputs
# ---------------------------------------------------------------------------------------------
def test_missing_cdl_fails(bdir, tmp_path):
    cells = _cells_copy(tmp_path, "hv_inv_1")
    (cells / "hv_inv_1" / "hv_inv_1.cdl").unlink()
    res = run(bdir / "hv_inv_1.gds", "hv_inv_1", tmp_path / "lvs", cells_dir=cells)
    assert not res.passed and any("CDL missing" in e for e in res.errors)


def test_cdl_with_an_unparsable_line_fails(bdir, tmp_path):
    cells = _cells_copy(tmp_path, "hv_inv_1", "unparsable")
    res = run(bdir / "hv_inv_1.gds", "hv_inv_1", tmp_path / "lvs", cells_dir=cells)
    assert not res.passed and any("unparsable line" in e for e in res.errors)


def test_missing_layout_fails(tmp_path):
    res = run(tmp_path / "absent.gds", "hv_inv_1", tmp_path / "lvs")
    assert not res.passed and any("GDS missing" in e for e in res.errors)
    assert (tmp_path / "lvs" / "lvs_summary.txt").read_text().startswith("lvs hv_inv_1: FAIL")


def test_missing_parent_netlist_fails(bdir, tmp_path):
    res = run(bdir / "arrays.gds", "row_tap_inv_tap", tmp_path / "lvs", parent_cdl=tmp_path / "absent.cdl")
    assert not res.passed


@pytest.mark.parametrize("text", [
    ".SUBCKT a X Y\nM1 X Y\n.ENDS\n",                         # too few nodes
    ".SUBCKT a X Y\n*.PININFO X:I Y:Q\n.ENDS\n",               # bad PININFO direction
    ".SUBCKT a X Y\nR1 X Y ptap1 A=\n.ENDS\n",                 # empty parameter
    ".SUBCKT a X Y\n",                                         # no .ENDS
    "",                                                        # no .SUBCKT
])
def test_cdl_parser_refuses_garbled_text(text):
    with pytest.raises(CdlError):
        parse_cdl(text)


def test_pininfo_must_name_the_subckt_ports():
    sub = parse_cdl(".SUBCKT a X Y\n*.PININFO X:I Z:O\n.ENDS\n")["a"]
    with pytest.raises(CdlError):
        port_order(sub)


def test_cli_exit_codes(bdir, tmp_path):
    ok = subprocess.run([PY, "-m", "signoff.lvs", "--gds", str(bdir / "hv_tap.gds"), "--cell", "hv_tap",
                         "--run-dir", str(tmp_path / "ok")], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert ok.returncode == 0 and "PASS" in ok.stdout
    bad = subprocess.run([PY, "-m", "signoff.lvs", "--gds", str(tmp_path / "absent.gds"), "--cell", "hv_tap",
                          "--run-dir", str(tmp_path / "bad")], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert bad.returncode == 1 and "FAIL" in bad.stdout


def test_garbled_or_missing_lvs_report_fails(tmp_path):
    from signoff.lvs import LvsResult, read_lvsdb

    res = LvsResult(top="t", run_dir=tmp_path, exit_code=0, log_match=True)
    read_lvsdb(res, tmp_path / "absent.lvsdb")
    assert not res.passed and any("no .lvsdb" in e for e in res.errors)
    bad = tmp_path / "bad.lvsdb"
    bad.write_text("#%lvsdb-klayout\nJ(\n W(top\n")
    res = LvsResult(top="t", run_dir=tmp_path, exit_code=0, log_match=True)
    read_lvsdb(res, bad)
    assert not res.passed


def test_missing_kit_python_fails(bdir, tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    res = run(bdir / "hv_tap.gds", "hv_tap", tmp_path / "lvs")
    assert not res.passed and any("PYTHON_EXE" in e for e in res.errors)


def test_garbled_layout_fails(tmp_path):
    g = tmp_path / "garbled.gds"
    g.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    res = run(g, "hv_inv_1", tmp_path / "lvs")
    assert not res.passed and any("does not read" in e for e in res.errors), res.summary()


def test_missing_klayout_fails(bdir, tmp_path, monkeypatch):
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    res = run(bdir / "hv_tap.gds", "hv_tap", tmp_path / "lvs")
    assert not res.passed and any("klayout is not on PATH" in e for e in res.errors), res.summary()


def test_a_run_past_its_time_out_fails_and_leaves_nothing_running(bdir, tmp_path):
    res = run(bdir / "hv_inv_1.gds", "hv_inv_1", tmp_path / "lvs", timeout_s=1)
    assert not res.passed and any("did not finish within 1 s" in e for e in res.errors), res.summary()
    assert procs_in(tmp_path / "lvs", wait_s=5) == []


def test_logical_lines_join_continuations_and_refuse_a_leading_one(tmp_path):
    """unleak.cdl.logical_lines, the one SPICE/CDL line reader of the CDL reader's neighbours (the
    characterizer, the extraction gate, the re-simulation): comments and blank lines dropped, '+' lines
    joined; a continuation with nothing before it is refused by each of them."""
    from signoff.charlib.config import CharError
    from signoff.charlib.netlist import read_cdl
    from signoff.extract import ExtractError, elements
    from signoff.resim.bench import cell_netlist
    from signoff.resim.libread import ResimError
    from unleak.cdl import logical_lines

    assert logical_lines("* c\n.SUBCKT x A B\n\nR0 A\n+ B 1k\n.ENDS\n") == [".SUBCKT x A B", "R0 A B 1k", ".ENDS"]
    lead = "+ A B\n.SUBCKT x A B\nR0 A B 1k\n.ENDS\n"
    with pytest.raises(CdlError, match="continuation line with nothing before it"):
        logical_lines(lead)
    (tmp_path / "x.cdl").write_text(lead)
    with pytest.raises(CharError, match="continuation"):
        read_cdl(tmp_path / "x.cdl", "x")
    with pytest.raises(ExtractError, match="continuation"):
        elements(lead, "x")
    with pytest.raises(ResimError, match="continuation"):
        cell_netlist(tmp_path / "x.cdl", "x")
