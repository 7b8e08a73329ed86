"""The bounds of every external run (signoff/proc.py): the hang guard of each tool and the count bounds.

Hang guards. For each tool (ngspice, kpex, openroad, sta, the kit's run_drc.py and run_lvs.py) a stub
that never finishes (a shell that starts `sleep` and waits for it) stands in for the tool: first on PATH
(ngspice, openroad, sta), as the gate's kpex (signoff/extract.py KPEX), or as the interpreter that runs
the kit script (PYTHON_EXE, for run_drc.py and run_lvs.py). The gate runs with its hang guard passed
small through its ``timeout_s`` argument; it must fail with one line naming the tool, and no process of
the run may be left (the whole process group is killed). Count bounds: ngspice's timepoint bound just
met fails and just not met passes; the decks carry the bounds; the router iteration counts reach the
router.
"""
from __future__ import annotations

import re
import time
from pathlib import Path

import pytest

from cells_support import ROOT, procs_in, setup_env

setup_env()

from block import pnr, sta  # noqa: E402
from block import run as block_run  # noqa: E402
from signoff import drc, extract, lvs, proc  # noqa: E402
from signoff.charlib import bench as cbench  # noqa: E402
from signoff.charlib.config import CharError  # noqa: E402
from signoff.liberty_check import sta_read  # noqa: E402
from signoff.resim import __main__ as resim  # noqa: E402
from signoff.resim import bench as rb  # noqa: E402
from signoff.resim.libread import ResimError  # noqa: E402

GUARD_S = 1
LIB_TT = ROOT / "cells" / "hv_inv_1" / "hv_inv_1__tt_3p30v_25c.lib"


def one_line_naming(msg: str, tool: str) -> bool:
    return "\n" not in msg and f"{tool} did not finish within {GUARD_S} s (hang guard)" in msg


@pytest.fixture
def stub_dir(tmp_path) -> Path:
    """A folder of stubs that never finish: each starts `sleep` in the background and waits for it
    (two processes, so that killing only the first would leave the second)."""
    d = tmp_path / "stub_bin"
    d.mkdir()
    for name in ("ngspice", "kpex", "openroad", "sta", "python_stub"):
        p = d / name
        p.write_text("#!/bin/sh\nsleep 300 &\nwait\n")
        p.chmod(0o755)
    return d


@pytest.fixture
def stub_path(stub_dir, monkeypatch) -> Path:
    """The stubs first on PATH (the real tools stay behind them)."""
    import os
    monkeypatch.setenv("PATH", f"{stub_dir}{os.pathsep}{os.environ['PATH']}")
    return stub_dir


def no_process_left(d: Path) -> bool:
    return procs_in(d, wait_s=5) == []


# --- proc.run_tool itself ---------------------------------------------------------------------------------

def test_run_tool_kills_the_whole_group_and_raises_one_line(stub_dir, tmp_path):
    work = tmp_path / "w"
    work.mkdir()
    t0 = time.monotonic()
    with pytest.raises(proc.HangGuard) as e:
        proc.run_tool("ngspice", [str(stub_dir / "ngspice")], GUARD_S, capture=True, cwd=work)
    assert time.monotonic() - t0 < 30
    assert one_line_naming(str(e.value), "ngspice") and e.value.tool == "ngspice"
    assert no_process_left(work)


@pytest.mark.parametrize("guard_s,passes", [(10.0, True), (0.3, False)])
def test_a_run_inside_its_guard_passes_and_one_past_it_fails(tmp_path, guard_s, passes):
    """A run of about 1.5 s: a guard well above it lets it end with its exit code; one below it stops it."""
    cmd = ["sh", "-c", "sleep 1.5; echo done"]
    if passes:
        p = proc.run_tool("openroad", cmd, guard_s, capture=True, cwd=tmp_path)
        assert (p.returncode, p.stdout.strip()) == (0, "done")
    else:
        with pytest.raises(proc.HangGuard, match=r"^openroad did not finish within 0.3 s \(hang guard\)$"):
            proc.run_tool("openroad", cmd, guard_s, capture=True, cwd=tmp_path)
        assert no_process_left(tmp_path)


def test_run_tool_passes_a_run_inside_its_guard_and_reports_a_missing_tool(tmp_path):
    p = proc.run_tool("sta", ["sh", "-c", "echo done"], 30, capture=True, cwd=tmp_path)
    assert p.returncode == 0 and p.stdout.strip() == "done"
    with pytest.raises(proc.ToolError, match="^sta could not be started"):
        proc.run_tool("sta", [str(tmp_path / "absent_tool")], 30)
    with pytest.raises(proc.ToolError, match="no hang guard"):
        proc.run_tool("notatool", ["true"])


def test_every_tool_has_a_generous_guard_and_every_tool_start_goes_through_proc():
    """One place for the guards (minutes, not seconds); no product module starts a process by itself,
    except flow/library.py, which starts the project's own Python steps (each bounded inside), and the
    characterizer's one start of the project's own cell build (python -m generators.build; signoff/ and
    generators/ do not import each other)."""
    assert set(proc.HANG_GUARD_S) == {"ngspice", "kpex", "openroad", "sta", "run_drc.py", "run_lvs.py"}
    assert all(v >= 300 for v in proc.HANG_GUARD_S.values())
    assert drc.TIMEOUT_S == proc.HANG_GUARD_S["run_drc.py"] and lvs.TIMEOUT_S == proc.HANG_GUARD_S["run_lvs.py"]
    starts = re.compile(r"subprocess\.(run|call|check_call|check_output|Popen)\(|os\.system\(|os\.popen\(")
    found = []
    for folder in ("signoff", "block", "flow", "unleak", "generators", "template"):
        for f in sorted((ROOT / folder).rglob("*.py")):
            if f == ROOT / "signoff" / "proc.py":
                continue
            for no, line in enumerate(f.read_text().splitlines(), 1):
                if starts.search(line):
                    found.append(f"{f.relative_to(ROOT)}:{no}")
    assert sorted(f.split(":")[0] for f in found) == ["flow/library.py", "signoff/charlib/__main__.py"], found
    build = [f for f in found if f.startswith("signoff/")][0]
    line = (ROOT / build.split(":")[0]).read_text().splitlines()[int(build.split(":")[1]) - 1]
    assert '"-m", "generators.build"' in line, line


# --- one test per tool ----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pex_inv(run_dir, tmp_path_factory) -> Path:
    """hv_inv_1 extracted by kpex (about 5 s) from the run folder's GDS."""
    out = tmp_path_factory.mktemp("pex_guard")
    path, _ = extract.extract(run_dir / "gds" / "hv_inv_1.gds", "hv_inv_1", out)
    return path


def test_ngspice_guard_fails_the_resimulation(pex_inv, stub_path, tmp_path):
    work = tmp_path / "resim"
    with pytest.raises(ResimError) as e:
        resim.check_arc(pex_inv, "hv_inv_1", "tt", LIB_TT, work, timeout_s=GUARD_S)
    assert one_line_naming(str(e.value), "ngspice"), e.value
    assert no_process_left(work)


def test_ngspice_guard_fails_the_tap_dc_test(stub_path, tmp_path):
    work = tmp_path / "tapdc"
    with pytest.raises(ResimError) as e:
        extract.tap_dc_check(ROOT / "cells" / "hv_tap" / "hv_tap.cdl", "hv_tap", "tt", "VDD", "VSS", work,
                             timeout_s=GUARD_S)
    assert one_line_naming(str(e.value), "ngspice"), e.value
    assert no_process_left(work)


def test_ngspice_guard_fails_the_characterizer_run(stub_path, tmp_path):
    work = tmp_path / "char"
    with pytest.raises(CharError) as e:
        cbench.run_ngspice("* stub deck\n.end\n", work, "guard", [], timeout_s=GUARD_S)
    assert one_line_naming(str(e.value), "ngspice"), e.value
    assert no_process_left(work)


def test_kpex_guard_fails_the_extraction(run_dir, stub_dir, tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "KPEX", stub_dir / "kpex")
    out = tmp_path / "pex"
    with pytest.raises(extract.ExtractError) as e:
        extract.extract(run_dir / "gds" / "hv_inv_1.gds", "hv_inv_1", out, timeout_s=GUARD_S)
    assert one_line_naming(str(e.value), "kpex"), e.value
    assert no_process_left(out)


def test_openroad_guard_fails_placement_and_routing(stub_path, tmp_path):
    out = tmp_path / "pnr"
    out.mkdir()
    with pytest.raises(pnr.PnrError) as e:
        pnr.run(out, {"seed": 1}, out / "pnr.log", timeout_s=GUARD_S)
    assert one_line_naming(str(e.value), "openroad"), e.value
    assert no_process_left(out)


def test_openroad_guard_fails_the_block_extraction(stub_path, tmp_path):
    d = tmp_path / "rcx"
    d.mkdir()
    for f in ("block.odb", "rules"):
        (d / f).write_text("stub input\n")
    with pytest.raises(RuntimeError) as e:
        block_run.extract(d / "block.odb", d / "rules", d / "block.spef", d / "extract.log", timeout_s=GUARD_S)
    assert one_line_naming(str(e.value), "openroad"), e.value
    assert no_process_left(d)


def test_sta_guard_fails_the_block_sta_and_the_liberty_read(stub_path, tmp_path):
    d = tmp_path / "sta"
    d.mkdir()
    ins = []
    for f in ("lib.lib", "net.v", "c.sdc", "p.spef"):
        (d / f).write_text("stub input\n")
        ins.append(d / f)
    with pytest.raises(sta.StaError) as e:
        sta.run("tt", [ins[0]], ins[1], "top", ins[2], ins[3], d / "sta.log", clock=("clk_in", ["clk_out0"]),
                timeout_s=GUARD_S)
    assert one_line_naming(str(e.value), "sta"), e.value
    assert no_process_left(d)
    work = tmp_path / "libread"
    problems = sta_read([LIB_TT], ["hv_inv_1"], work, timeout_s=GUARD_S)
    assert len(problems) == 1 and one_line_naming(problems[0], "sta"), problems
    assert no_process_left(work)


def test_kit_drc_guard_fails_the_drc_gate(run_dir, stub_dir, tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(stub_dir / "python_stub"))
    res = drc.run(run_dir / "gds" / "hv_tap.gds", "hv_tap", tmp_path / "drc", timeout_s=GUARD_S)
    assert not res.passed
    assert len(res.errors) == 1 and one_line_naming(res.errors[0], "run_drc.py"), res.summary()
    assert no_process_left(tmp_path / "drc")


def test_kit_lvs_guard_fails_the_lvs_gate(run_dir, stub_dir, tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(stub_dir / "python_stub"))
    res = lvs.run(run_dir / "gds" / "hv_inv_1.gds", "hv_inv_1", tmp_path / "lvs", timeout_s=GUARD_S)
    assert not res.passed
    assert len(res.errors) == 1 and one_line_naming(res.errors[0], "run_lvs.py"), res.summary()
    assert no_process_left(tmp_path / "lvs")


# --- count bounds ---------------------------------------------------------------------------------------

def test_ngspice_timepoint_bound_just_met_fails_and_just_not_met_passes(tmp_path):
    """The re-simulation transient of hv_inv_1 (CDL netlist): a bound equal to the points the run takes
    passes, one point less stops ngspice and fails with a line naming ngspice's count bound."""
    from signoff.resim.libread import CellView, read
    cv = CellView(read(LIB_TT), "hv_inv_1")
    a, y = cv.one_arc()
    cell = rb.load_cell(ROOT / "cells" / "hv_inv_1" / "hv_inv_1.cdl", "hv_inv_1")
    c = rb.corner("tt")

    def run(name, n=None):
        return rb.edges(cell, c, a, y, cv.supply, cv.ground, 0.5, 0.05, cv.th, tmp_path, name, max_points=n)

    free = run("free")
    rows = (tmp_path / "free.txt").read_text().splitlines()
    need = len(rows) - 1
    deck = (tmp_path / "free.cir").read_text()
    default = int(re.search(r"^stop after (\d+)$", deck, re.M).group(1)) - 1
    assert need < default, (need, default)                      # the product bound is far from a normal run
    assert run("inside", need).delay_fall == free.delay_fall    # just inside: same run, same figure
    with pytest.raises(ResimError, match=rf"^ngspice met its count bound: an analysis took more than {need - 1} "):
        run("past", need - 1)


def test_decks_carry_the_ngspice_count_bounds():
    from signoff.charlib import config
    s = config.setup()
    th = config.thresholds()
    sim = s["simulation"]
    pts = [cbench.Point(0.05, 0.001), cbench.Point(1.5, 0.2)]
    deck = cbench.comb_deck("hv_inv_1", ".subckt hv_inv_1 A Y VDD VSS\n.ends\n", ["A", "Y", "VDD", "VSS"],
                            {"input": "A", "output": "Y", "supply": "VDD", "ground": "VSS"},
                            config.corners()["tt"], th, True, 1.0, sim, pts, leakage=False)
    n = max(proc.ngspice_point_bound(w.tstop, w.tmax) for w in (cbench.window(p, th, 1.0, sim) for p in pts))
    assert f"\nstop after {n + 1}\n" in deck
    assert "\noption itl1=100 itl2=50 itl4=10\n" in deck
    assert deck.index("stop after") < deck.index("\ntran ")
    # the longer transient sets the bound: the slow point alone gives the same, the fast one alone less
    assert cbench.point_bound(pts[::-1], th, 1.0, sim) == cbench.point_bound([pts[1]], th, 1.0, sim) == n
    assert cbench.point_bound([pts[0]], th, 1.0, sim) < n


def test_characterizer_run_fails_when_ngspice_meets_the_bound(tmp_path):
    """A small RC deck: `stop after 5` stops its transient (fails); `stop after 100000` does not (passes)."""
    def deck(n):
        return ("* rc\nV1 a 0 PULSE(0 1 0 1n 1n 5n 20n)\nR1 a b 1k\nC1 b 0 1p\n.control\n"
                f"stop after {n}\ntran 0.1n 20n\nmeas tran vb find v(b) at=10n\nprint vb\nquit\n.endc\n.end\n")
    assert "vb" in cbench.run_ngspice(deck(100000), tmp_path, "free", ["vb"])
    with pytest.raises(CharError, match="ngspice met its count bound"):
        cbench.run_ngspice(deck(5), tmp_path, "stopped", ["vb"])


def test_router_iteration_bounds_reach_the_router(tmp_path):
    """Both router counts are settings of block/pnr.py, written into the OpenROAD configuration and used
    by block/pnr_route.tcl."""
    assert pnr.SETTINGS["droute_end_iter"] >= 1 and pnr.SETTINGS["groute_congestion_iterations"] >= 1
    text = pnr.write_config(tmp_path / "cfg.tcl", dict(pnr.SETTINGS)).read_text()
    for key in ("droute_end_iter", "groute_congestion_iterations"):
        assert f"set cfg({key}) {pnr.SETTINGS[key]}\n" in text
    tcl = pnr.ROUTE_TCL.read_text()
    assert re.search(r"^global_route .*-congestion_iterations \$cfg\(groute_congestion_iterations\)", tcl, re.M)
    assert re.search(r"-droute_end_iter \$cfg\(droute_end_iter\)", tcl)
