"""The characterizer on extracted netlists (the unleak specification, section "The library": Liberty is
characterised on the extracted netlist of the built cell, so that its pin capacitances and delays are
the layout's).

- A netlist without parasitics (the CDL, a device-only copy, one signal net without R) is refused by the
  characterizer with one line before any simulation; a missing or garbled netlist fails with one line.
- The committed input capacitance and delay of hv_inv_1 are the extracted ones: they match the
  independent bench (signoff/resim) on the extracted netlist and differ from the same bench on the CDL
  by more than the allowance.
- The buffer path: a two-stage buffer with an inner node, pins A and X, drive 2 (tests/cases/charlib,
  written by hand as an extracted netlist) is characterised at both corners and judged by the
  independent bench; its Liberty is read by OpenSTA.
- The characterizer's reader of extracted netlists, and its jobs following the machine.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from signoff import liberty_check as lc
from signoff.charlib import __main__ as cmain
from signoff.charlib import config, liberty, netlist
from signoff.charlib.characterize import characterize
from signoff.charlib.config import CharError
from signoff.resim import __main__ as resim
from signoff.resim import bench as rb
from signoff.resim.libread import CellView, read
from cells_support import extracted_cells, load_module

ROOT = Path(__file__).resolve().parent.parent
PY = sys.executable
FAULTS = ROOT / "tests" / "faults"
CELL = "hv_inv_1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
CASES = ROOT / "tests" / "cases" / "charlib"
BUF = "hv_tbuf_2"


@pytest.fixture(scope="module")
def buf_net(tmp_path_factory) -> Path:
    """The test buffer's extracted-form netlist, written by tests/cases/charlib/make_case.py."""
    return load_module(CASES / "make_case.py").write(tmp_path_factory.mktemp("tbuf"))
CORNERS = tuple(config.corners())
pytestmark = pytest.mark.ci_stage(0)


@pytest.fixture(scope="session")
def inv_net(run_dir, tmp_path_factory) -> Path:
    """hv_inv_1 extracted from the run folder's GDS (klayout-pex 2.5D, RC), shared by the workers."""
    return extracted_cells(run_dir, tmp_path_factory, (CELL,))[CELL]


def _cli(args: list[str], capsys) -> tuple[int, str, str]:
    rc = cmain.main(args)
    cap = capsys.readouterr()
    return rc, cap.out, cap.err


def _one_line_error(err: str) -> str:
    lines = [x for x in err.splitlines() if x.strip()]
    assert len(lines) == 1 and lines[0].startswith("signoff.charlib: error: "), err
    return lines[0]


# --- a netlist without parasitics is refused -------------------------------------------------------------

@pytest.mark.xdist_group("charx_refuse")
def test_characterizer_refuses_a_netlist_without_parasitics(inv_net, tmp_path, capsys):
    """The CDL given as the netlist, a device-only copy of the extracted netlist, and a copy whose input
    net has lost its resistors: each refused with one line naming what is missing; no deck is written,
    no Liberty either."""
    device_only = tmp_path / "devices_only.spice"
    subprocess.run([PY, str(FAULTS / "netlist_drop_parasitics.py"), str(inv_net), str(device_only)], check=True,
                   capture_output=True)
    no_r = tmp_path / "no_r_on_a.spice"
    subprocess.run([PY, str(FAULTS / "netlist_drop_parasitics.py"), str(inv_net), str(no_r), "--net", "A",
                    "--kind", "R"], check=True, capture_output=True)
    cases = {
        "cdl": (CDL, "lacks parasitics on signal nets A (no R and no C), Y (no R and no C)"),
        "device_only": (device_only, "lacks parasitics on signal nets A (no R and no C), Y (no R and no C)"),
        "no_r": (no_r, "lacks parasitics on signal net A (no R)"),
    }
    for name, (net, want) in cases.items():
        out = tmp_path / name
        rc, stdout, err = _cli(["--cell", CELL, "--corner", "tt", "--netlist", f"{CELL}={net}", "--out", str(out),
                                "--jobs", "1"], capsys)
        assert rc == 1, (name, stdout, err)
        line = _one_line_error(err)
        assert "not an extracted netlist" in line and line.endswith(want), (name, line)
        assert not list(out.rglob("*.lib")), name
        assert not list(out.rglob("*.cir")), f"{name}: ngspice was given a netlist the characterizer must refuse"
    # the same through the function, before any simulation
    with pytest.raises(CharError, match="not an extracted netlist"):
        characterize(CELL, config.corners()["ss"], tmp_path / "fn", CDL)
    assert not (tmp_path / "fn").exists()
    with pytest.raises(CharError, match="no extracted netlist given"):
        characterize(CELL, config.corners()["tt"], tmp_path / "fn")


@pytest.mark.xdist_group("charx_refuse")
def test_missing_or_garbled_netlist_fails_with_one_line(inv_net, run_dir, tmp_path, capsys):
    good = inv_net.read_text()
    garbled = {
        "unknown_line": (good.replace("\n.ENDS", "\nL1 A Y 1n\n.ENDS", 1), "line not understood: L1 A Y 1n"),
        "cut": ("\n".join(good.splitlines()[: len(good.splitlines()) // 2]) + "\n", "not closed"),
        "other_cell": (good.replace(f".SUBCKT {CELL} ", ".SUBCKT hv_other "), f"no .SUBCKT {CELL}"),
        "bad_value": (good.replace("Rext_1 A A.$2.Metal1 0.149827586207", "Rext_1 A A.$2.Metal1 zero"),
                      "value 'zero' is not a number"),
        "binary": ("\x00\x01\x02 garbage\n", "no .SUBCKT"),
    }
    assert "Rext_1 A A.$2.Metal1 0.149827586207" in good
    for name, (text, want) in garbled.items():
        p = tmp_path / f"{name}.spice"
        p.write_text(text)
        rc, _, err = _cli(["--cell", CELL, "--corner", "tt", "--netlist", f"{CELL}={p}", "--out",
                           str(tmp_path / name), "--jobs", "1"], capsys)
        assert rc == 1, name
        assert want in _one_line_error(err), (name, err)
        assert not list((tmp_path / name).rglob("*.lib")), name
    bad_args = {
        "absent": (["--netlist", f"{CELL}={tmp_path / 'absent.spice'}"], "missing extracted netlist"),
        "no_equals": (["--netlist", str(inv_net)], "--netlist wants CELL=PATH"),
        "tap": (["--netlist", f"hv_tap={inv_net}"], "has no logic"),
        "twice": (["--netlist", f"{CELL}={inv_net}", "--netlist", f"{CELL}={inv_net}"], "names hv_inv_1 twice"),
        "not_run": (["--netlist", f"hv_nothing={inv_net}"], "not in the library's cell list"),
        "gds_without_cell": (["--gds", str(tmp_path)], "missing GDS"),
        "gds_not_a_folder": (["--gds", str(tmp_path / "absent")], "not a folder"),
    }
    for name, (extra, want) in bad_args.items():
        rc, _, err = _cli(["--cell", CELL, "--corner", "tt", "--out", str(tmp_path / name), "--jobs", "1"] + extra,
                          capsys)
        assert rc == 1, name
        assert want in _one_line_error(err), (name, err)
    with pytest.raises(CharError, match="missing extracted netlist"):
        netlist.read_extracted(tmp_path / "absent.spice", CELL)


# --- the pin capacitance and delay written are the extracted ones ---------------------------------------------

@pytest.mark.xdist_group("charx_extracted_figures")
@pytest.mark.parametrize("corner", CORNERS)
def test_pin_capacitance_and_delay_written_are_the_extracted_ones(inv_net, tmp_path, corner):
    """hv_inv_1's committed input capacitance (taken at the table centre) and its cell_rise and cell_fall
    at the smallest slew and load (the cell's own delay, where its wires weigh most) against the
    independent bench run at the same points on the extracted netlist and on the CDL: each within the
    allowance of signoff/liberty_limits.yaml table_check of the extracted figure, further than that
    allowance from the CDL's, and above it (the layout adds wire capacitance and resistance)."""
    lib = config.liberty_path(CELL, config.corners()[corner])
    cv = CellView(read(lib), CELL)
    a, y = cv.one_arc()
    rise, fall = cv.table("cell_rise"), cv.table("cell_fall")
    centre = (len(fall.index_1) // 2, len(fall.index_2) // 2)
    c = rb.corner(corner)
    tc = lc.limits()["table_check"]

    def bench(net: Path, i: int, j: int, tag: str) -> rb.Edges:
        return rb.edges(rb.load_cell(net, CELL), c, a, y, cv.supply, cv.ground, fall.index_1[i], fall.index_2[j],
                        cv.th, tmp_path, tag, max_capacitance_pf=cv.max_capacitance())

    figures = []     # (what, Liberty, extracted bench, CDL bench, allowance function)
    ext, sch = bench(inv_net, *centre, "cap_ext"), bench(CDL, *centre, "cap_cdl")
    figures.append(("capacitance", cv.input_cap("capacitance"), (ext.cap_in_rise + ext.cap_in_fall) / 2,
                    (sch.cap_in_rise + sch.cap_in_fall) / 2, lambda v: lc.within(tc["capacitance"]["rel"], v)))
    ext, sch = bench(inv_net, 0, 0, "delay_ext"), bench(CDL, 0, 0, "delay_cdl")
    for name, table, attr in (("cell_rise", rise, "delay_rise"), ("cell_fall", fall, "delay_fall")):
        figures.append((name, table.values[0][0], getattr(ext, attr), getattr(sch, attr),
                        lambda v: lc.within(tc["time"]["rel"], v, tc["time"]["abs_ns"])))
    for what, lib_value, e, s, allow in figures:
        assert abs(lib_value - e) <= allow(e), (what, lib_value, e)
        assert abs(lib_value - s) > allow(s), (what, lib_value, s)
        assert lib_value > s, (what, lib_value, s)


# --- the buffer path -----------------------------------------------------------------------------------

def _buffer_liberty(corner: str, work: Path, buf_net: Path) -> Path:
    r = characterize(BUF, config.corners()[corner], work / f"{BUF}_{corner}", buf_net, cells_dir=CASES,
                     library_yaml=CASES / "library.yaml")
    p = config.liberty_path(BUF, config.corners()[corner], work)
    p.write_text(liberty.cell_library(r))
    return p


@pytest.mark.xdist_group("charx_buffer")
@pytest.mark.parametrize("corner", CORNERS)
def test_a_two_stage_buffer_is_characterised_and_judged(tmp_path, corner, buf_net):
    """The test buffer hv_tbuf_2 (pins A and X, drive 2, an inner node n1, no pin named Y): a positive
    unate arc, function "A", loads of drive 2, delay and transition tables rising with the load; every
    entry within its allowance of the independent bench on the same netlist; the re-simulated arc within
    5 % or 2 ps; OpenSTA reads the file."""
    lib = _buffer_liberty(corner, tmp_path, buf_net)
    g = liberty.read(lib)
    cell = [x for x in g.groups("cell") if x.args == [BUF]][0]
    pins = {x.args[0]: x for x in cell.groups("pin")}
    assert sorted(pins) == ["A", "X"]
    assert pins["X"].attr("function") == '"A"'
    timing = pins["X"].groups("timing")[0]
    assert timing.attr("timing_sense") == "positive_unate"
    s = config.setup(library_yaml=CASES / "library.yaml")
    assert config.load_index(BUF, s)[1:] == [round(2 * x, 9) for x in s["load_index_pf_drive1"][1:]]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        i1, i2, vals = liberty.table_values(timing.groups(kind)[0])
        assert i2 == config.load_index(BUF, s)
        for row in vals:
            assert all(b > a > 0 for a, b in zip(row, row[1:])), (kind, row)
    found = lc.sim_check(lib, BUF, corner, buf_net, tmp_path / "chk", cells_dir=CASES)
    kinds = {f.what.split(" ")[0] for f in found}
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
              "pin", "leakage_power", "cell_leakage_power", "max_capacitance", "timing_sense", "function"):
        assert k in kinds, k
    bad = [f.line() for f in found if not f.ok]
    assert bad == [], "\n".join(bad)
    r = resim.check_arc(buf_net, BUF, corner, lib, tmp_path / "resim", cells_dir=CASES)
    assert r.ok, r.line()
    assert lc.sta_read([lib], [BUF], tmp_path / "sta") == []


def test_buffer_netlist_without_parasitics_is_refused(tmp_path, buf_net):
    bad = tmp_path / "devices_only.spice"
    subprocess.run([PY, str(FAULTS / "netlist_drop_parasitics.py"), str(buf_net), str(bad)], check=True,
                   capture_output=True)
    with pytest.raises(CharError, match=r"lacks parasitics on signal nets A \(no R and no C\), X \(no R and no C\), "
                                        r"n1 \(no R and no C\)$"):
        characterize(BUF, config.corners()["tt"], tmp_path / "w", bad, cells_dir=CASES,
                     library_yaml=CASES / "library.yaml")
    assert not (tmp_path / "w").exists()


# --- the reader of extracted netlists ------------------------------------------------------------------

def test_extracted_reader_keeps_every_element_and_writes_safe_names(buf_net):
    ext = netlist.read_extracted(buf_net, BUF)
    assert ext.ports == ["VSS", "X", "A", "VDD", "sub!"]
    assert len(ext.devices) == 4 and len(ext.ties) == 2
    assert len(ext.resistors) == 17 and len(ext.capacitors) == 16
    assert ext.body_nets == ["$9", "sub!"]
    text = netlist.spice_extracted(ext, BUF)
    body = text.splitlines()
    assert body[0] == f".subckt {BUF} VSS X A VDD sub_21_"
    assert len(body) == 1 + 4 + 2 + 17 + 16 + 1
    assert "$" not in text and "\\" not in text and "!" not in text
    assert sum(1 for x in body if re.match(r"^Xt\d+ \S+ \S+ (ptap1|ntap1)$", x)) == 2
    assert netlist.safe("A.$1.GatPoly") == "A_2e__24_1_2e_GatPoly"


@pytest.mark.parametrize("edit,want", [
    (("X$1 n1.P0.nSD", "M$1 n1.P0.nSD"), None),                                   # M form of a device: read
    ((" l=4.5e-07\n+ as=3.4e-13", "\n+ as=3.4e-13"), "w and l must be given"),
    (("sg13_hv_nmos w=1e-06 l=4.5e-07\n+ as=3.4e-13", "sg13_xx_nmos w=1e-06 l=4.5e-07\n+ as=3.4e-13"),
     "line not understood"),
    (("Cext_1 A.$0.Metal1 VSS.$0.Metal1 0.35f", "Cext_1 A.$0.Metal1 VSS.$0.Metal1 0.35f x=1"), "line not understood"),
    (("Rext_1 A A.$0.Metal1 0.15", "Rext_1 A A.$0.Metal1 abc"), "is not a number"),
    (("Rext_1 A A.$0.Metal1 0.15", "Rext_1 A A.$0.Metal1 0.15\n.include x.lib"), "is not handled"),
    ((".ENDS hv_tbuf_2", ""), "not closed"),
    ((".SUBCKT hv_tbuf_2", ".SUBCKT hv_other"), "no .SUBCKT hv_tbuf_2"),
])
def test_extracted_reader_refuses_what_it_cannot_read(tmp_path, edit, want, buf_net):
    text = buf_net.read_text()
    assert edit[0] in text
    p = tmp_path / "x.spice"
    p.write_text(text.replace(edit[0], edit[1], 1))
    if want is None:
        assert len(netlist.read_extracted(p, BUF).devices) == 4
    else:
        with pytest.raises(CharError, match=re.escape(want)):
            netlist.read_extracted(p, BUF)


def test_extracted_ports_must_fit_the_cdl(tmp_path, buf_net):
    """An extracted port that is neither a CDL port nor a tie's body net, and a CDL port the extracted
    netlist lacks, are refused before any simulation."""
    text = buf_net.read_text()
    extra = tmp_path / "extra.spice"
    extra.write_text(text.replace(".SUBCKT hv_tbuf_2 VSS X A VDD sub!", ".SUBCKT hv_tbuf_2 VSS X A VDD sub! B")
                     .replace("Rext_1 A A.$0.Metal1 0.15", "Rext_1 A A.$0.Metal1 0.15\nRb B A 1\nCb B VSS 1f"))
    with pytest.raises(CharError, match=r"extracted port\(s\) B are neither CDL ports"):
        characterize(BUF, config.corners()["tt"], tmp_path / "w", extra, cells_dir=CASES,
                     library_yaml=CASES / "library.yaml")
    assert not (tmp_path / "w").exists()


# --- jobs follow the machine ---------------------------------------------------------------------------

def test_jobs_default_to_the_cores_available():
    assert cmain.default_jobs() == len(os.sched_getaffinity(0))
    assert not hasattr(cmain, "MAX_JOBS")
    text = (ROOT / "signoff" / "charlib" / "__main__.py").read_text()
    assert "default=default_jobs()" in text


# --- the DC form of the extracted cell (leakage) --------------------------------------------------------

def test_dc_form_takes_wire_resistors_as_shorts_in_both_benches(tmp_path, buf_net):
    """The leakage is simulated on the extracted cell with its wire resistors as shorts and its
    capacitors left out (the characterizer's netlist.spice_extracted(dc=True) and the re-simulation
    bench's dc_form, each its own code): the buffer's nets fall into one node per wire (A, X, VDD, VSS,
    n1, the NWell, sub!), devices and ties kept; two ports joined by wire resistors alone are refused."""
    ext = netlist.read_extracted(buf_net, BUF)
    g = netlist.dc_groups(ext)
    assert sorted(set(g.values())) == sorted(["A", "X", "VDD", "VSS", "sub!", "$9", "n1.$0.Metal1"])
    assert g["A.P1.GatPoly"] == "A" and g["n1.P0.GatPoly"] == "n1.$0.Metal1" and g["VDD.P0.nSD"] == "VDD"
    for text in (netlist.spice_extracted(ext, BUF, dc=True), rb.load_cell(buf_net, BUF).dc_text):
        lines = text.splitlines()
        assert not [x for x in lines if x[0] in "RC"], text
        assert len(lines) == 1 + 4 + 2 + 1
        nodes = {n for x in lines[1:-1] for n in x.split()[1:5] if "=" not in n and not n.startswith("sg13_")
                 and n not in ("ptap1", "ntap1")}
        assert len(nodes) == 7, nodes
    short = tmp_path / "short.spice"
    short.write_text(buf_net.read_text().replace("Rext_1 A A.$0.Metal1 0.15", "Rext_1 A A.$0.Metal1 0.15\nRs A X 1"))
    with pytest.raises(CharError, match="ports X, A are joined by wire resistors alone|ports A, X are joined"):
        netlist.spice_extracted(netlist.read_extracted(short, BUF), BUF, dc=True)
    from signoff.resim.libread import ResimError
    with pytest.raises(ResimError, match="joined by parasitic resistors alone"):
        rb.load_cell(short, BUF).dc_text


# --- ngspice giving up an analysis ------------------------------------------------------------------------

def _aborting_case():
    """hv_inv_1's CDL on the re-simulation bench at slew 1.5 ns (ramps 2.5 ns) and load 0.281 pF with a
    hold of 21.925 ns: the input PWL has a corner at 24.625 ns, where ngspice 45 gives up the transient
    ("Timestep too small") and still exits 0 (seen on the CDL and on the extracted netlist alike)."""
    cv = CellView(read(config.liberty_path(CELL, config.corners()["tt"])), CELL)
    return rb.load_cell(CDL, CELL), rb.corner("tt"), cv.th


def test_a_transient_ngspice_gives_up_is_caught_and_run_again(tmp_path):
    """Both benches read ngspice's give-up lines (signoff/proc.py ngspice_aborted) as a failed run, never
    as results; the re-simulation bench runs such a transient again with its holds 1 ps longer."""
    from signoff import proc
    from signoff.charlib import bench as cbench
    assert proc.ngspice_aborted("doAnalyses: TRAN:  Timestep too small; time = 2.4625e-08") is not None
    assert proc.ngspice_aborted("tran simulation(s) aborted") is not None
    assert proc.ngspice_aborted("No. of Data Rows : 24572\nngspice-45 done") is None
    cell, c, th = _aborting_case()
    with pytest.raises(rb.Aborted, match="Timestep too small"):
        rb._edges(cell, c, "A", "Y", "VDD", "VSS", 0.2812865, th, tmp_path, "gives_up", None, None, 2.5, 2.5, 21.925)
    # the same deck through the characterizer's runner
    with pytest.raises(cbench.Aborted, match="Timestep too small"):
        cbench.run_ngspice((tmp_path / "gives_up.cir").read_text(), tmp_path / "c", "gives_up", [])
    # the bench's own hold there (hold_ns with max_capacitance 0.2827 pF) is that hold: run again, 1 ps later
    assert rb.hold_ns(2.5, 0.2812865, 0.2827) == pytest.approx(21.925, abs=1e-9)
    e = rb.edges(cell, c, "A", "Y", "VDD", "VSS", 1.5, 0.2812865, th, tmp_path, "again", max_capacitance_pf=0.2827)
    assert not e.out_follows_input and e.delay_fall > 0
    assert " 24.626n 3.3 " in (tmp_path / "again.cir").read_text()     # the corner 1 ps later


def test_the_characterizer_writes_a_given_up_deck_again_with_longer_holds(tmp_path, monkeypatch):
    """run_points: a deck whose run ngspice gives up is written again with every hold 1 ps longer, at most
    bench.HOLD_RETRIES times; past that the run fails."""
    from signoff.charlib import bench as cbench
    from signoff.charlib import characterize as ch
    decks = []

    def fake(deck, work, name, expect, timeout_s=None):
        decks.append(deck)
        if len(decks) <= gives_up:
            raise cbench.Aborted("ngspice gave up an analysis: Timestep too small")
        return {k: 1.0 for k in expect}

    monkeypatch.setattr(cbench, "run_ngspice", fake)
    s = config.setup()
    args = (CELL, ".subckt hv_inv_1 A Y VDD VSS\n.ends\n", ["A", "Y", "VDD", "VSS"],
            {"input": "A", "output": "Y", "supply": "VDD", "ground": "VSS"}, config.corners()["tt"],
            config.thresholds(), True, 1.0, s["simulation"], [cbench.Point(1.5, 0.2)], [], tmp_path, "t")
    gives_up = 1
    assert ch.run_points(*args)["p0_cell_fall"] == 1.0
    holds = [float(re.search(r"alter @va\[pulse\] = \[ \S+ \S+ \S+ \S+ \S+ (\S+)n", d).group(1)) for d in decks]
    assert len(holds) == 2 and holds[1] - holds[0] == pytest.approx(cbench.HOLD_RETRY_NS, abs=1e-9)
    decks.clear()
    gives_up = cbench.HOLD_RETRIES + 1
    with pytest.raises(cbench.Aborted):
        ch.run_points(*args)
    assert len(decks) == cbench.HOLD_RETRIES + 1
