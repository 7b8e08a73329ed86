"""Level 5: the kit LVS gate (signoff/lvs.py) against the cell's CDL through a parent netlist.

The unleak specification, sections "Rules of the deck" (lvs_taps: rings and taps appear as ptap1 /
ntap1 on the right net; a floating ring fails LVS) and "Sign-off" (LVS matches a schematic not
derived from the layout; damaged copies are caught, each on every logic cell of config/library.yaml
and, where the fault applies to it, on the tap cell, and each for the planted reason as the kit
deck's cross-reference states it: the only contact of a node removed, in a cell alone and in one
cell of an abutted row of several; the input and output labels swapped (standing in for two inputs
of an asymmetric cell, none of which is built yet); an inner node cut in hv_buf_4 and hv_clkbuf_8;
one device's W or L just past LVS's tolerance, and just inside it passing; two ports swapped in the
.subckt line). The gate's own failures: missing or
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
from lvs_support import MOS, detail

setup_env()

from signoff.lvs import run  # noqa: E402
from unleak.cdl import CdlError, parse_cdl, port_order  # noqa: E402
from generators.arrays import tap_row_name  # noqa: E402

CELLS_DIR = ROOT / "cells"
TIE_CELLS = tuple(c for c in library.names() if c not in library.names("fill"))   # cells with devices
COMB = library.names("comb")          # the logic cells (config/library.yaml)
TAPS = library.names("tap")
# the cells whose inner node (stage 1's output, stage 2's input) the unleak specification names
INNER_NODE_CELLS = ("hv_buf_4", "hv_clkbuf_8")
# the device terminals a node of each kind (tests/faults/_nets.py) joins
NODE_TERMINALS = {
    "nmos_gate": {("sg13_hv_nmos", "G")},
    "pmos_gate": {("sg13_hv_pmos", "G")},
    "ring": {("ptap1", "TIE")},
    "well_tie": {("ntap1", "TIE")},
}
REMOVE_CONTACT = ([(c, n) for c in COMB for n in ("nmos_gate", "pmos_gate", "ring", "well_tie")]
                  + [(c, n) for c in TAPS for n in ("ring", "well_tie")])
ONE_CONTACT_LEFT = [(c, n) for c, n in REMOVE_CONTACT if n in ("ring", "well_tie")]


def io(cell):
    c = library.cells()[cell]
    return c.input, c.output


def port_mismatches(res) -> list[str]:
    return sorted(m for m in res.messages if "Port mismatch" in m)


def swapped(p, q) -> list[str]:
    """The kit deck's messages for the ports p and q swapped (its text quotes each name as \\'name\\')."""
    return sorted(f"E Port mismatch \\'{x}\\' vs. \\'{y}\\'" for x, y in ((p, q), (q, p)))


def reported(res, net) -> bool:
    """The kit LVS run ``res`` reports the layout net ``net`` (a NetPair): its pair is not Match, or a
    port mismatch names it."""
    return net.status != "Match" or any(f"Port mismatch \\'{net.layout}\\'" in m for m in res.messages)


@pytest.fixture(scope="module")
def bdir(tmp_path_factory):
    return built(tmp_path_factory)


def _cells_copy(tmp_path, cell, fault_name=None, *args):
    """cells/ copy for one test; with ``fault_name`` the cell's CDL is a damaged copy (``args`` go to
    tests/faults/cdl_edit.py)."""
    d = tmp_path / "cells"
    for c in library.names():
        (d / c).mkdir(parents=True)
        shutil.copy(CELLS_DIR / c / f"{c}.cdl", d / c / f"{c}.cdl")
    if fault_name:
        print(fault("cdl_edit.py", CELLS_DIR / cell / f"{cell}.cdl", d / cell / f"{cell}.cdl", "--fault", fault_name,
                    *args).stdout)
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


@pytest.mark.parametrize("cell,node", REMOVE_CONTACT, ids=[f"{c}-{n}" for c, n in REMOVE_CONTACT])
def test_only_contact_of_a_node_removed_fails(bdir, tmp_path, cell, node):
    """Every logic cell (its NMOS gate, PMOS gate, guard ring, well tie) and the tap cell (its substrate
    tie, well tie): the Cont of the node of that kind with the fewest Cont, found in the cell's own
    shapes (tests/faults/_nets.py), removed (the only one on a gate; all of them on a tie). LVS fails,
    and it fails on that node: a layout net that joins nothing but that node's device terminals, with
    no pin, which the kit deck reports (no matching net, or a port mismatch naming it)."""
    out = tmp_path / "damaged.gds"
    msg = fault("lvs_remove_contact.py", bdir / f"{cell}.gds", cell, out, "--node", node).stdout
    print(msg)
    if node.endswith("_gate"):
        assert "held 1 Cont; removed 1" in msg, "a gate of this cell has no single contact"
    res = run(out, cell, tmp_path / "lvs")
    print(res.summary())
    assert not res.passed and res.log_nomatch, res.summary()
    d = detail(res.lvsdb)
    cut = [n for n in d.nets if n.layout is not None and n.terminals and not n.pins
           and set(n.terminals) <= NODE_TERMINALS[node]]
    assert cut and all(reported(res, n) for n in cut), (cut, res.summary())


@pytest.mark.parametrize("cell,node", ONE_CONTACT_LEFT, ids=[f"{c}-{n}" for c, n in ONE_CONTACT_LEFT])
def test_one_contact_left_on_a_tie_passes(bdir, tmp_path, cell, node):
    """Just inside: every Cont but one of the same tie removed; the tie still reaches its rail and LVS passes."""
    out = tmp_path / "damaged.gds"
    print(fault("lvs_remove_contact.py", bdir / f"{cell}.gds", cell, out, "--node", node, "--keep", 1).stdout)
    res = run(out, cell, tmp_path / "lvs")
    assert res.passed, res.summary()


@pytest.mark.parametrize("cell", COMB)
def test_input_and_output_labels_swapped_fails(bdir, tmp_path, cell):
    """The input and output labels of every logic cell swapped (standing in for two inputs of an
    asymmetric cell, none of which is built yet): the kit deck reports a port mismatch of exactly
    those two."""
    a, y = io(cell)
    out = tmp_path / "damaged.gds"
    fault("lvs_swap_labels.py", bdir / f"{cell}.gds", cell, out, a, y)
    res = run(out, cell, tmp_path / "lvs")
    assert not res.passed and res.log_nomatch, res.summary()
    assert port_mismatches(res) == swapped(a, y), res.summary()


@pytest.mark.parametrize("cell,how", [(c, h) for c in INNER_NODE_CELLS for h in ("metal1", "cont")])
def test_inner_node_cut_fails(bdir, tmp_path, cell, how):
    """hv_buf_4 and hv_clkbuf_8: the inner node (the CDL's net that is stage 2's gate and stage 1's
    drain), found in the layout through the kit LVS run of the undamaged cell, cut in its Metal1 or
    at its Cont on stage 2's gate poly (tests/faults/lvs_cut_inner_node.py). LVS fails on that net:
    the schematic's inner net matches no layout net, and a layout net joins nothing but gates."""
    assert cell in library.names("comb"), f"{cell} is not a logic cell of config/library.yaml"
    clean = run(bdir / f"{cell}.gds", cell, tmp_path / "clean")
    assert clean.passed, clean.summary()
    out = tmp_path / "damaged.gds"
    msg = fault("lvs_cut_inner_node.py", bdir / f"{cell}.gds", cell, out, "--cdl", CELLS_DIR / cell / f"{cell}.cdl",
                "--lvsdb", clean.lvsdb, "--how", how).stdout
    print(msg)
    node = re.search(r"inner net (\S+) ", msg).group(1)
    res = run(out, cell, tmp_path / "lvs")
    print(res.summary())
    assert not res.passed and res.log_nomatch, res.summary()
    d = detail(res.lvsdb)
    pairs = d.net(node)
    assert pairs and all(p.status != "Match" for p in pairs), (node, d.nets)
    gates = {(m, "G") for m in MOS}
    assert [n for n in d.nets if n.layout is not None and n.status != "Match" and n.terminals and not n.pins
            and set(n.terminals) <= gates], d.nets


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
def _first_mos(cell):
    """(name, class, w, l) of the first transistor line of the cell's CDL (the one cdl_edit.py changes)."""
    for line in (CELLS_DIR / cell / f"{cell}.cdl").read_text().splitlines():
        t = line.split()
        if t and t[0][:1].upper() == "M":
            w = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
            ln = float(re.search(r"\bl=([0-9.]+)u", line).group(1))
            return t[0], t[5].lower(), w, ln
    raise AssertionError(f"{cell}: no transistor in its CDL")


SIZE_FAULTS = [("w_past", False), ("w_inside", True), ("l_past", False), ("l_inside", True)]


@pytest.mark.parametrize("fault_name,passes", SIZE_FAULTS, ids=[f for f, _ in SIZE_FAULTS])
@pytest.mark.parametrize("cell", COMB)
def test_device_size_just_past_the_tolerance(bdir, tmp_path, cell, fault_name, passes):
    """Every logic cell: the first transistor's W or L in a copy of its CDL grows by 1.1e-6 of itself,
    just past the relative tolerance (1e-6) of the kit LVS's comparison, and LVS fails on that device:
    the only transistors left unpaired are it (with the changed figure) and one layout device of its
    class with the drawn one. By 0.9e-6 of itself, just inside, LVS passes. The CDL alone is changed:
    LVS is the gate that must tell."""
    name, cls, w, ln = _first_mos(cell)
    cells = _cells_copy(tmp_path, cell, fault_name)
    res = run(bdir / f"{cell}.gds", cell, tmp_path / "lvs", cells_dir=cells)
    print(res.summary())
    assert res.passed is passes, res.summary()
    if passes:
        return
    assert res.log_nomatch
    d = detail(res.lvsdb)
    lay, sch = d.unmatched_devices(0), d.unmatched_devices(1)
    key, drawn = ("W", w) if fault_name[0] == "w" else ("L", ln)
    assert len(sch) == 1 and sch[0].cls == cls and sch[0].name.upper().endswith(name[1:].upper()), sch
    assert sch[0].p(key) == pytest.approx(drawn * (1 + 1.1e-6), rel=1e-9), sch
    assert len(lay) == 1 and lay[0].cls == cls and lay[0].p(key) == pytest.approx(drawn, rel=1e-9), lay
    other = "L" if key == "W" else "W"
    assert sch[0].p(other) == pytest.approx(lay[0].p(other), rel=1e-9), (sch, lay)


@pytest.mark.parametrize("cell", COMB + TAPS)
def test_two_ports_swapped_in_the_subckt_line_fail_through_the_parent(bdir, tmp_path, cell):
    """Every logic cell (its input and output) and the tap cell (its VDD and VSS): two ports swapped in
    the .SUBCKT line of a copy of its CDL. The parent instantiates the cell by position in the
    *.PININFO order, so the ports meet the wrong nets; the kit deck reports a port mismatch of exactly
    those two."""
    p, q = io(cell) if cell in COMB else ("VDD", "VSS")
    cells = _cells_copy(tmp_path, cell, "swap_ports", "--ports", p, q)
    sub = parse_cdl((cells / cell / f"{cell}.cdl").read_text())[cell]
    assert sub.ports != port_order(sub) and sorted(sub.ports) == sorted(port_order(sub))
    res = run(bdir / f"{cell}.gds", cell, tmp_path / "lvs", cells_dir=cells)
    print(res.summary())
    assert not res.passed and res.log_nomatch, res.summary()
    assert port_mismatches(res) == swapped(p, q), res.summary()


@pytest.mark.parametrize("cell", COMB)
def test_swapped_ports_in_a_row_fail(bdir, tmp_path, cell):
    """The same copy in the row that places the cell between two taps: the row fails with a port
    mismatch of exactly those two."""
    cells = _cells_copy(tmp_path, cell, "swap_ports", "--ports", *io(cell))
    top = tap_row_name(cell)
    res = run(bdir / "arrays.gds", top, tmp_path / "lvs", cells_dir=cells, parent_cdl=bdir / f"{top}.cdl")
    print(res.summary())
    assert not res.passed and res.log_nomatch, res.summary()
    assert port_mismatches(res) == swapped(*io(cell)), res.summary()


@pytest.mark.parametrize("node,passes", [("none", True), ("nmos_gate", False), ("pmos_gate", False)])
@pytest.mark.parametrize("cell", COMB)
def test_one_cell_of_an_abutted_row_damaged(bdir, tmp_path, cell, node, passes):
    """abut_array holds every cell of the library in both orientations, in two rows. One instance of a
    logic cell (the fourth, by y then x) is copied into the top cell as flat shapes: with nothing else
    changed the array still matches; with the Cont of one of its gates removed (tests/faults/
    lvs_remove_contact_one_instance.py) the array fails on that instance: a layout net joining nothing
    but gates, and no net named by another instance's labels reported, while its sister cells are
    untouched."""
    out = tmp_path / "damaged.gds"
    msg = fault("lvs_remove_contact_one_instance.py", bdir / "arrays.gds", "abut_array", out, "--cell", cell,
                "--index", 3, "--node", node).stdout
    print(msg)
    res = run(out, "abut_array", tmp_path / "lvs", parent_cdl=bdir / "abut_array.cdl")
    assert res.passed is passes, res.summary()
    if not passes:
        assert res.log_nomatch
        mine = set(msg.split("labels inside: ")[1].split())
        others = set(re.findall(r"\b[AXY]\d+\b", (bdir / "abut_array.cdl").read_text())) - mine
        named = {m.group(1) for m in (re.search(r"Net (\S+) is not matching", x) for x in res.messages) if m}
        assert not (named & others), res.summary()
        d = detail(res.lvsdb)
        gate = NODE_TERMINALS[node]
        assert [n for n in d.nets if n.layout is not None and n.status != "Match" and n.terminals and not n.pins
                and set(n.terminals) <= gate], res.summary()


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
