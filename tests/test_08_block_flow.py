"""The routed block in the run folder (UNLEAK_RUN, default runs/ci), as `python -m block.run --run DIR`
wrote it (the unleak specification, sections "The block" and "Sign-off"): every step's verdict, the
router result, the rows, tracks and tap columns of the template, the kit DRC and LVS results, STA at both
corners; then the deliberate faults of tests/faults/ on copies, each of which a gate must catch.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from block import constraints as cons
from block import merge, netlist, pnr, sta
from signoff import drc as sdrc
from signoff import lvs as slvs
from template import template as tpl
from unleak.config import DEFAULT_RULES, load as load_rules
from unleak.kit import rule

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
TOP = netlist.TOP
BLOCK = netlist.build(cons.load()["clock"]["port"])
CLOCK = (BLOCK.clock_port, BLOCK.clock_outputs)   # the clock input and the clock outputs of the netlist
STEPS = ["inputs", "netlist", "pnr", "merge", "drc", "lvs", "sta_tt", "sta_ss"]
GRID_NM = int(round(rule("grid") * 1000))   # the kit's manufacturing grid, nm

pytestmark = [pytest.mark.ci_stage(0), pytest.mark.xdist_group("block")]


@pytest.fixture(scope="module")
def blk(run_dir) -> Path:
    s = run_dir / "block_summary.txt"
    if not s.is_file():
        pytest.fail(f"{s} missing: run `python -m block.run --run {run_dir}` (flow.library does)")
    return run_dir / "block"


def _summary(run_dir: Path) -> dict[str, str]:
    steps = {}
    for ln in (run_dir / "block_summary.txt").read_text().splitlines():
        m = re.match(r"^step (\S+): (PASS|FAIL)\b", ln)
        if m:
            steps[m.group(1)] = m.group(2)
    return steps


def test_summary_every_step_passes(blk, run_dir):
    text = (run_dir / "block_summary.txt").read_text()
    steps = _summary(run_dir)
    assert list(steps) == STEPS, f"steps {list(steps)}"
    assert all(v == "PASS" for v in steps.values()), text
    assert re.search(r"^verdict: PASS$", text, re.M)


def test_router_zero_violations(blk):
    log = (blk / "pnr.log").read_text()
    assert pnr.route_result(log, blk / "route_drc.rpt") == (0, 0)


def test_rows_tracks_and_tap_columns(blk):
    t = tpl.load()
    rules = load_rules(DEFAULT_RULES).values   # the rule file, through the deck's loader
    text = (blk / f"{TOP}.def").read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    um = lambda v: round(v * dbu)  # noqa: E731
    rows = re.findall(r"^ROW \S+ (\S+) (\d+) (\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0", text, re.M)
    assert rows and {r[0] for r in rows} == {t.site_name}
    assert {int(r[5]) for r in rows} == {um(t.site_width)}
    ys = sorted(int(r[2]) for r in rows)
    assert all(b - a == um(t.height) for a, b in zip(ys, ys[1:]))
    tracks = {(m.group(1), m.group(4)): (int(m.group(2)), int(m.group(3)))
              for m in re.finditer(r"^TRACKS ([XY]) (\d+) DO \d+ STEP (\d+) LAYER (\S+)", text, re.M)}
    # on the template's grids (offset + k x pitch; the first track may sit one pitch in from the die edge)
    for key, off, p in ((("Y", "Metal1"), float(t.raw["tracks"]["metal1_offset"]), t.m1_pitch),
                        (("X", "Metal2"), t.m2_offset, t.m2_pitch)):
        start, step = tracks[key]
        assert step == um(p) and (start - um(off)) % um(p) == 0, (key, start, step)
    # tap columns: one hv_tap per row at the template's column pitch
    taps = re.findall(r"^\s*- tap_r(\d+)_c(\d+) hv_tap \+ FIXED \( (\d+) (\d+) \)", text, re.M)
    pitch = um(t.tap_column_pitch(rules))
    by_row: dict[int, list[int]] = {}
    for r, _, x, _ in taps:
        by_row.setdefault(int(r), []).append(int(x))
    assert len(by_row) == len(rows)
    for xs in by_row.values():
        xs.sort()
        assert len(xs) >= 2 and all(b - a == pitch for a, b in zip(xs, xs[1:]))


def test_rows_full_no_gaps(blk):
    """Every site of every row is covered by exactly one cell (OpenROAD's filler_placement with the
    library's fill cells, checked by block/rows.py)."""
    text = (blk / f"{TOP}.def").read_text()
    lef = {}
    for lp in sorted((blk.parent / "lef").glob("*.lef")):
        for m in re.finditer(r"^MACRO (\S+).*?SIZE ([\d.]+) BY", lp.read_text(), re.M | re.S):
            lef[m.group(1)] = float(m.group(2))
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = [(int(x), int(y), int(n) * int(s)) for x, y, n, s in
            re.findall(r"^ROW \S+ \S+ (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0", text, re.M)]
    comps = re.findall(r"^\s*- (\S+) (\S+) (?:\+ SOURCE \S+ )?\+ (?:PLACED|FIXED|FIRM) \( (\d+) (\d+) \)", text, re.M)
    assert len(comps) == int(re.search(r"^COMPONENTS (\d+) ;", text, re.M).group(1))
    for x0, y, length in rows:
        spans = sorted((int(cx), int(cx) + round(lef[m] * dbu)) for _, m, cx, cy in comps if int(cy) == y)
        pos = x0
        for a, b in spans:
            assert a == pos, f"row at y {y}: gap or overlap at x {pos}"
            pos = b
        assert pos == x0 + length


def test_taps_only_in_columns_and_gaps_filled_with_fill_cells(blk, run_dir):
    """The tap cell appears only in the tap columns (one per row and column: no tap fills a gap); every
    other instance is an instance of the netlist, of the netlist's cell, or a fill cell named with the
    fill prefix; the fill cells cover runs of one or more sites, and segments between tap columns hold
    any number of cells."""
    text = (blk / f"{TOP}.def").read_text()
    comps = re.findall(r"^\s*- (\S+) (\S+) (?:\+ SOURCE \S+ )?\+ (?:PLACED|FIXED|FIRM) \( (\d+) (\d+) \)", text, re.M)
    nrows = len(re.findall(r"^ROW ", text, re.M))
    tap, fill_cells = netlist.tap_cell(), netlist.fill_cells()
    taps = [n for n, m, *_ in comps if m == tap]
    assert len(taps) == nrows * pnr.SETTINGS["tap_columns"] and all(n.startswith("tap_r") for n in taps)
    logic = {n: m for n, m, *_ in comps if m != tap and m not in fill_cells}
    assert logic == {i.name: i.cell for i in BLOCK.insts}
    fills = [(n, m) for n, m, *_ in comps if m in fill_cells]
    assert fills and all(n.startswith(netlist.FILL_PREFIX) for n, m in fills), fills
    summ = (run_dir / "block_summary.txt").read_text()
    for m in (*BLOCK.masters(), tap, *fill_cells):
        n = sum(1 for _, mm, *_ in comps if mm == m)
        assert re.search(rf"\b{n} {m}\b", summ), (m, n)


def _step_line(run_dir: Path, step: str) -> str:
    hit = re.findall(rf"^step {step}: .*$", (run_dir / "block_summary.txt").read_text(), re.M)
    assert len(hit) == 1, hit
    return hit[0]


def test_drc_result(blk, run_dir):
    """The block's kit DRC judged again from its run folder: the exit code run_drc.py returned, as the gate
    recorded it in drc_summary.txt, and the report databases; the block summary's step line states the
    same exit code."""
    res = sdrc.rejudge(blk / "drc")
    assert res.exit_code == 0, res.summary()
    assert res.passed, res.summary()
    assert res.items == 0 and len(res.categories) >= res.expected_n
    assert re.search(r"^step drc: PASS .*\bexit code 0\)", _step_line(run_dir, "drc")), _step_line(run_dir, "drc")


def test_lvs_result(blk, run_dir):
    """The block's kit LVS judged again from its run folder: the exit code run_lvs.py returned, as the gate
    recorded it in lvs_summary.txt, the kit's log and the .lvsdb; the step line states the same exit code."""
    res = slvs.rejudge(blk / "lvs")
    assert res.exit_code == 0, res.summary()
    assert res.passed, res.summary()
    assert res.top == TOP and res.circuits
    assert re.search(r"^step lvs: PASS .*\bexit code 0\)", _step_line(run_dir, "lvs")), _step_line(run_dir, "lvs")


GATES = {"drc": (sdrc, sdrc.DrcError), "lvs": (slvs, slvs.LvsError)}


def _damaged_run_folder(blk: Path, tmp: Path, gate: str, *fault_args) -> Path:
    """A copy of the block's DRC or LVS run folder whose summary is rewritten by
    tests/faults/summary_exit_code.py (removed when no fault arguments are given)."""
    d = tmp / gate
    shutil.copytree(blk / gate, d)
    summary = GATES[gate][0].SUMMARY
    if fault_args:
        _fault("summary_exit_code.py", blk / gate / summary, d / summary, *fault_args)
    else:
        (d / summary).unlink()
    return d


@pytest.mark.parametrize("gate", ["drc", "lvs"])
@pytest.mark.parametrize("damage", [(), ("--mode", "drop"), ("--mode", "garble"), ("--mode", "none")],
                         ids=["summary_removed", "line_dropped", "garbled", "none"])
def test_recorded_exit_code_missing_or_garbled_fails(blk, tmp_path, gate, damage):
    """Without a recorded whole-number exit code the run cannot be judged again: the reader refuses."""
    mod, err = GATES[gate]
    d = _damaged_run_folder(blk, tmp_path, gate, *damage)
    with pytest.raises(err):
        mod.rejudge(d)


@pytest.mark.parametrize("gate", ["drc", "lvs"])
@pytest.mark.parametrize("code,passes", [(1, False), (0, True)])
def test_recorded_exit_code_is_what_decides(blk, tmp_path, gate, code, passes):
    """The same run folder with the recorded exit code rewritten: 1 (a non-zero exit)
    fails although the reports are clean; 0 written again passes."""
    mod, _ = GATES[gate]
    res = mod.rejudge(_damaged_run_folder(blk, tmp_path, gate, "--mode", "set", "--value", code))
    assert res.exit_code == code
    assert res.passed is passes, res.summary()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_result(blk, corner):
    c = cons.load()
    text = (blk / f"sta_{corner}.log").read_text()
    r = sta.judge(text, c["limits"], [pnr.SETTINGS["power_net"], pnr.SETTINGS["ground_net"]], *CLOCK)
    assert r["pass"], r["fails"]
    assert (blk / f"sta_{corner}_worst.txt").is_file()
    # the SDC that STA read is the one the constraints file gives
    assert cons.sdc(c).strip() in text
    # the SPEF was extracted with this corner's rule file
    rc = next(x.rc_rules for x in c.corners if x.name == corner)
    assert re.search(rf"Reading extraction model file \S*/{re.escape(rc)} ", (blk / f"extract_{corner}.log").read_text())


# ---------------------------------------------------------------- deliberate faults on copies
def _fault(script: str, *args) -> subprocess.CompletedProcess:
    p = subprocess.run([sys.executable, str(FAULTS / script), *map(str, args)], capture_output=True, text=True,
                       cwd=ROOT)
    assert p.returncode == 0, p.stdout + p.stderr
    return p


@pytest.mark.parametrize("delta,passes", [(-GRID_NM, False), (0, True)])
def test_fault_metal2_space_drc(blk, tmp_path, delta, passes):
    """A Metal2 bar one grid step inside the kit's Metal2 space fails the kit DRC; at the rule it passes."""
    copy = tmp_path / "copy.gds"
    shutil.copy(blk / f"{TOP}.gds", copy)
    _fault("block_m2_space.py", copy, TOP, tmp_path / "fault.gds", "--delta", delta)
    res = sdrc.run(tmp_path / "fault.gds", TOP, tmp_path / "drc")
    assert res.passed is passes, res.summary()
    if not passes:
        assert set(res.counts) == {"M2.b"}, res.summary()


def test_fault_swapped_pin_labels_lvs(blk, tmp_path):
    copy = tmp_path / "copy.gds"
    shutil.copy(blk / f"{TOP}.gds", copy)
    _fault("block_swap_labels.py", copy, TOP, tmp_path / "fault.gds", "clk_out0", "ctrl_out0")
    res = slvs.run(tmp_path / "fault.gds", TOP, tmp_path / "lvs", parent_cdl=blk / f"{TOP}.lvs.cdl")
    assert not res.passed, res.summary()
    assert res.exit_code is not None and res.log_nomatch


@pytest.mark.parametrize("margin,passes", [(0.0005, False), (-0.0005, True)])
def test_fault_output_delay_sta(blk, tmp_path, margin, passes):
    """Output delay raised by the worst setup slack plus 0.5 ps fails the STA gate; minus 0.5 ps passes."""
    c = cons.load()
    corner = "tt"
    worst = sta.judge((blk / f"sta_{corner}.log").read_text(), c["limits"], ["VDD", "VSS"], *CLOCK)["worst_setup"]
    _fault("block_sdc_output_delay.py", blk / f"{TOP}.sdc", tmp_path / "fault.sdc", "--add", worst + margin)
    libs = sorted((blk.parent / "lib").glob(f"unleak_hv_{c.corners[0].liberty_name}.lib"))
    assert libs
    text = sta.run(corner, libs, blk / f"{TOP}.routed.v", TOP, tmp_path / "fault.sdc", blk / f"{TOP}.{corner}.spef",
                   tmp_path / "sta.log", clock=CLOCK)
    r = sta.judge(text, c["limits"], ["VDD", "VSS"], *CLOCK)
    assert r["pass"] is passes, (r["worst_setup"], r["fails"])


def test_fault_truncated_def_merge(blk, tmp_path):
    _fault("block_def_truncate.py", blk / f"{TOP}.def", tmp_path / "fault.def", "--keep", "0.5")
    lefs = [Path(x) for x in re.findall(r"lef (.*?);", (blk.parent / "block_summary.txt").read_text())[0].split(", ")]
    from unleak import kit

    with pytest.raises(merge.MergeError):
        merge.merge(tmp_path / "fault.def", [kit.kit_file(kit.TECH_LEF)] + lefs, blk.parent / "gds" / "unleak_hv.gds",
                    tmp_path / "fault.gds")


# ---------------------------------------------------------------- inputs removed or garbled (whole CLI)
def _run_copy(run_dir: Path, tmp: Path) -> Path:
    d = tmp / "run"
    for sub in ("gds", "lef", "lib"):
        shutil.copytree(run_dir / sub, d / sub)
    return d


def _cli(d: Path) -> tuple[int, dict[str, str], str]:
    p = subprocess.run([sys.executable, "-m", "block.run", "--run", str(d)], capture_output=True, text=True, cwd=ROOT)
    text = (d / "block_summary.txt").read_text()
    return p.returncode, _summary(d), text


def test_cli_missing_lef_fails(blk, run_dir, tmp_path):
    d = _run_copy(run_dir, tmp_path)
    (d / "lef" / "unleak_hv.lef").unlink()
    rc, steps, text = _cli(d)
    assert rc == 1 and steps == {"inputs": "FAIL"}, text
    assert re.search(r"^verdict: FAIL$", text, re.M)


def test_cli_garbled_gds_fails(blk, run_dir, tmp_path):
    d = _run_copy(run_dir, tmp_path)
    (d / "gds" / "unleak_hv.gds").write_bytes(b"not a GDS file" * 100)
    rc, steps, text = _cli(d)
    assert rc == 1 and steps.get("merge") == "FAIL" and "drc" not in steps, text


@pytest.mark.parametrize("corner,step", [("tt", "pnr"), ("ss", "sta_ss")])
def test_cli_garbled_liberty_fails(blk, run_dir, tmp_path, corner, step):
    """The tt Liberty is read by the placer (the run stops there); the ss Liberty only by STA at ss."""
    d = _run_copy(run_dir, tmp_path)
    name = next(c.liberty_name for c in cons.load().corners if c.name == corner)
    lib = d / "lib" / f"unleak_hv_{name}.lib"
    lib.write_text(lib.read_text()[: len(lib.read_text()) // 2])
    rc, steps, text = _cli(d)
    assert rc == 1 and steps.get(step) == "FAIL", text


@pytest.mark.parametrize("margin,passes", [(0.0005, False), (-0.0005, True)], ids=["past", "inside"])
@pytest.mark.parametrize("bad", ["tt", "ss"])
def test_fault_output_delay_in_one_corner_only(blk, tmp_path, bad, margin, passes):
    """STA at both corners; at ONE corner the SDC copy raises the output delay by that corner's worst
    setup slack plus (past) or minus (inside) 0.5 ps, the other corner reads the block's own SDC.
    Only the changed corner's verdict follows the change."""
    c = cons.load()
    verdicts = {}
    for corner in c.corners:
        sdc = blk / f"{TOP}.sdc"
        if corner.name == bad:
            worst = sta.judge((blk / f"sta_{bad}.log").read_text(), c["limits"], ["VDD", "VSS"], *CLOCK)["worst_setup"]
            _fault("block_sdc_output_delay.py", sdc, tmp_path / "fault.sdc", "--add", worst + margin)
            sdc = tmp_path / "fault.sdc"
        lib = blk.parent / "lib" / f"unleak_hv_{corner.liberty_name}.lib"
        text = sta.run(corner.name, [lib], blk / f"{TOP}.routed.v", TOP, sdc, blk / f"{TOP}.{corner.name}.spef",
                       tmp_path / f"sta_{corner.name}.log", clock=CLOCK)
        verdicts[corner.name] = sta.judge(text, c["limits"], ["VDD", "VSS"], *CLOCK)["pass"]
    assert verdicts == {cn.name: (passes if cn.name == bad else True) for cn in c.corners}


@pytest.mark.parametrize("failing", [["sta_tt"], ["sta_ss"], []])
def test_block_verdict_fails_when_one_corner_fails(tmp_path, failing):
    """The block summary's final verdict: PASS only when every step passed; one corner's STA step
    failing (either one) makes it FAIL."""
    from block.run import Summary
    s = Summary(tmp_path / "block_summary.txt", tmp_path)
    for step in STEPS:
        s.step(step, "FAIL" if step in failing else "PASS", "")
    s.flush(final=True)
    text = (tmp_path / "block_summary.txt").read_text()
    assert s.ok is (not failing)
    assert re.search(rf"^verdict: {'FAIL' if failing else 'PASS'}$", text, re.M)


def _bilinear(table, x: float, y: float) -> float:
    """The table at (index_1 x, index_2 y): bilinear between the two grid points around each value,
    straight-line beyond the ends (as OpenSTA reads a table)."""
    import bisect

    def seg(idx, q):
        k = max(1, min(len(idx) - 1, bisect.bisect_left(idx, q)))
        return k - 1, k
    i1, i2, v = table.index_1, table.index_2, table.values
    a, b = seg(i1, x)
    c, d = seg(i2, y)
    fx = (x - i1[a]) / (i1[b] - i1[a])
    fy = (y - i2[c]) / (i2[d] - i2[c])
    return (v[a][c] * (1 - fx) * (1 - fy) + v[b][c] * fx * (1 - fy) + v[a][d] * (1 - fx) * fy
            + v[b][d] * fx * fy)


def _path_rows(sec: str) -> list[tuple[list[float], str]]:
    """(numbers, description) of each row of a full_clock_expanded path up to its data arrival time."""
    rows = []
    for ln in sec.splitlines():
        m = re.match(r"^\s*((?:-?\d+(?:\.\d+)?\s+)+)(\S.*)$", ln)
        if not m:
            continue
        if m.group(2).strip() == "data arrival time":
            break
        rows.append(([float(x) for x in m.group(1).split()], m.group(2).strip()))
    return rows


def _views(blk: Path, corner: str) -> dict:
    """The Liberty view of each cell of the netlist at the corner."""
    from signoff.resim.libread import CellView, read
    cn = next(x for x in cons.load().corners if x.name == corner)
    lib = read(blk.parent / "lib" / f"unleak_hv_{cn.liberty_name}.lib")
    return {m: CellView(lib, m) for m in BLOCK.masters()}


def _inst_cell(pin: str) -> str:
    """The cell of the netlist instance of an instance pin (inst/PIN)."""
    cells = {i.name: i.cell for i in BLOCK.insts}
    return cells[pin.rsplit("/", 1)[0]]


# OpenSTA set-up of the tests' own Tcl: the corner's Liberty, ns/pF units, the routed netlist, the SDC and
# the corner's SPEF (environment variables set by the test)
STA_PREAMBLE = """foreach f $::env(UNLEAK_LIBERTY) { read_liberty $f }
set_cmd_units -time ns -capacitance pF
read_verilog $::env(UNLEAK_NETLIST)
link_design $::env(UNLEAK_TOP)
read_sdc $::env(UNLEAK_SDC)
read_spef $::env(UNLEAK_SPEF)
"""


DCALC_TCL = STA_PREAMBLE + """foreach {a y} $::env(UNLEAK_ARCS) {
  puts "unleak: dcalc $y"
  report_dcalc -from $a -to $y -$::env(UNLEAK_MINMAX) -digits 6
}
"""


def _sta_env(blk: Path, corner: str, **extra) -> dict:
    import os

    cn = next(x for x in cons.load().corners if x.name == corner)
    return dict(os.environ, UNLEAK_LIBERTY=str(blk.parent / "lib" / f"unleak_hv_{cn.liberty_name}.lib"),
                UNLEAK_NETLIST=str(blk / f"{TOP}.routed.v"), UNLEAK_TOP=TOP, UNLEAK_SDC=str(blk / f"{TOP}.sdc"),
                UNLEAK_SPEF=str(blk / f"{TOP}.{corner}.spef"), **extra)


def _ceff(blk: Path, tmp: Path, corner: str, minmax: str, arcs: list[tuple[str, str, str]]) -> dict:
    """(output pin, output edge) -> (Ceff, C1 + C2) of OpenSTA's delay calculation (report_dcalc) for the
    stage arcs (input pin, output pin, output edge ^/v) on the routed netlist with the corner's SPEF:
    the effective capacitance the driver sees on its RC net, and the net's Pi model total."""
    from signoff import proc

    tcl = tmp / "dcalc.tcl"
    tcl.write_text(DCALC_TCL)
    env = _sta_env(blk, corner, UNLEAK_ARCS=" ".join(f"{a} {y}" for a, y, _ in arcs), UNLEAK_MINMAX=minmax)
    p = proc.run_tool("sta", ["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture=True, env=env, cwd=tmp)
    assert p.returncode == 0 and not re.search(r"^(Error|Warning)", p.stdout, re.M), p.stdout[-2000:] + p.stderr
    out = {}
    for y, body in re.findall(r"^unleak: dcalc (\S+)\n(.*?)(?=^unleak: dcalc |\Z)", p.stdout, re.M | re.S):
        for edge, pi in re.findall(r"^\S+ [\^v] -> \S+ ([\^v])\n(Pi model .*)$", body, re.M):
            m = re.match(r"^Pi model C2=(\S+) Rpi=\S+ C1=(\S+), Ceff=(\S+)$", pi)
            assert m, pi
            out[(y, edge)] = (float(m.group(3)), float(m.group(1)) + float(m.group(2)))
    assert all((y, e) in out for _, y, e in arcs), (arcs, sorted(out), p.stdout[-2000:])
    return out


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_worst_path_recomputed_from_the_liberty(blk, tmp_path, corner, kind):
    """The worst path STA reports, recomputed here: each cell stage delay is the corner's Liberty table of
    that stage's cell, read by this test, bilinear at the reported input slew and at the effective
    capacitance of the stage's RC output net, times the specification's cell derate (late 1.05 for
    setup, early 0.95 for hold) within 2 % or 1 ps. The effective capacitance is OpenSTA's own
    (report_dcalc on the routed netlist and SPEF: the driver of a long net sees less than the net's
    total); it must lie above zero and at most the net's Pi model total, which must be the Cap column
    of the path. The arrival is the sum of the delay column; the required time is period - uncertainty
    - output delay (setup) or uncertainty - output delay (hold), from the constraint file; the slack is
    their difference and the worst slack line."""
    c = cons.load()
    views = _views(blk, corner)
    text = (blk / f"sta_{corner}.log").read_text()
    sec = sta.split_sections(text)[kind]
    derate = c["derate"]["cell_late"] if kind == "setup" else c["derate"]["cell_early"]
    rows, last_in = [], None
    for nums, desc in _path_rows(sec):
        m = re.match(r"^([v^]) (\S+) \((\S+)\)$", desc)
        if m and m.group(3) in views:
            edge, pin, cell = m.group(1), m.group(2), m.group(3)
            assert _inst_cell(pin) == cell, (pin, cell)
            pin_in, pin_out = BLOCK.pins[cell]
            if pin.endswith("/" + pin_in):
                last_in = (pin, nums[-3])
            elif pin.endswith("/" + pin_out):
                assert last_in and last_in[0] == pin.rsplit("/", 1)[0] + "/" + pin_in, (last_in, pin)
                rows.append((nums, edge, pin, cell, last_in))
            else:
                raise AssertionError(f"pin {pin} of {cell} is neither its input {pin_in} nor its output {pin_out}")
    assert rows, sec
    ceff = _ceff(blk, tmp_path, corner, "max" if kind == "setup" else "min",
                 [(a[0], pin, edge) for _, edge, pin, _, a in rows])
    stages, delays = 0, sum(nums[-2] for nums, _ in _path_rows(sec))   # the Delay column (Time is the last)
    for nums, edge, pin, cell, (_, slew_in) in rows:
        assert len(nums) == 5, (pin, nums)   # fanout, cap, slew, delay, time
        cap, delay = nums[1], nums[3]
        eff, total = ceff[(pin, edge)]
        assert total == pytest.approx(cap, abs=1e-4), (pin, total, cap)
        assert 0 < eff <= total + 1e-6, (pin, eff, total)
        table = views[cell].table("cell_rise" if edge == "^" else "cell_fall")
        want = derate * _bilinear(table, slew_in, eff)
        assert delay == pytest.approx(want, rel=0.02, abs=0.001), (corner, kind, pin, delay, want)
        stages += 1
    assert stages >= 1, sec
    arrival = float(re.search(r"^\s*(-?[\d.]+)\s+data arrival time", sec, re.M).group(1))
    required = float(re.search(r"^\s*(-?[\d.]+)\s+data required time", sec, re.M).group(1))
    slack = float(re.search(r"^\s*(-?[\d.]+)\s+slack \(", sec, re.M).group(1))
    ck, io = c["clock"], c["io"]
    want_req = (ck["period"] - ck["uncertainty_setup"] - io["output_delay"] if kind == "setup"
                else ck["uncertainty_hold"] - io["output_delay"])
    assert required == pytest.approx(want_req, abs=1e-4)
    assert arrival == pytest.approx(delays, abs=5e-4)       # the column's 4-digit figures summed
    want_slack = required - arrival if kind == "setup" else arrival - required
    assert slack == pytest.approx(want_slack, abs=1.5e-4)
    worst = sta.judge(text, c["limits"], ["VDD", "VSS"], *CLOCK)["worst_setup" if kind == "setup" else "worst_hold"]
    assert worst == pytest.approx(slack, abs=1.5e-4)


def _limit_pin(text: str, check: str) -> str:
    lim = sta.split_sections(text)["limits"]
    m = re.search(rf"^{check}\s*\n\s*\nPin (\S+)", lim, re.M)
    assert m, lim
    return m.group(1)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_max_capacitance_limit_is_the_liberty_figure(blk, corner):
    """The unleak specification, section "The block": max capacitance per output pin as in the Liberty.
    The limit STA judged at each corner is the max_capacitance, in that corner's Liberty, of the cell of
    the pin it reports (the tt and ss figures of that cell differ)."""
    c = cons.load()
    text = (blk / f"sta_{corner}.log").read_text()
    cell = _inst_cell(_limit_pin(text, "max capacitance"))
    figs = {cn.name: _views(blk, cn.name)[cell].max_capacitance() for cn in c.corners}
    assert figs["tt"] != figs["ss"]
    r = sta.judge(text, c["limits"], ["VDD", "VSS"], *CLOCK)
    assert r["limits"]["max capacitance"]["limit"] == pytest.approx(figs[corner], abs=5e-5)


def _routed_inputs(blk: Path) -> dict[str, int]:
    """Net -> number of cell input pins on it, in the routed Verilog (each cell's input pin from the
    library)."""
    text = (blk / f"{TOP}.routed.v").read_text()
    counts: dict[str, int] = {}
    seen = 0
    for cell, body in re.findall(r"^\s*(\S+)\s+\S+\s*\((.*?)\);", text, re.M | re.S):
        if cell not in BLOCK.pins:
            continue
        seen += 1
        pins = dict(re.findall(r"\.(\w+)\((\S+?)\)", body))
        net = pins[BLOCK.pins[cell][0]]
        counts[net] = counts.get(net, 0) + 1
    assert seen == len(BLOCK.insts)
    return counts


def test_reported_max_fanout_is_the_netlist_count(blk, run_dir):
    """The netlist step's "max fanout N" equals the largest count of cell inputs on one net of the
    routed Verilog, and the fanout of the pin STA judged against max fanout at each corner."""
    counts = _routed_inputs(blk)
    assert counts
    reported = int(re.search(r"^step netlist: PASS .* max fanout (\d+)\s*$",
                             (run_dir / "block_summary.txt").read_text(), re.M).group(1))
    assert reported == max(counts.values())
    for corner in ("tt", "ss"):
        lim = sta.split_sections((blk / f"sta_{corner}.log").read_text())["limits"]
        fo = re.search(r"^max fanout\s*\n\s*\nPin .*\nmax fanout\s+\d+\s*\nfanout\s+(\d+)", lim, re.M)
        assert fo and int(fo.group(1)) == reported, lim


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_worst_limit_pins_are_no_better_than_any_pin_seen(blk, corner):
    """The max slew and max capacitance checks report the worst pin: their slack is no larger than the
    slack of any cell pin slew, or cell output load against that cell's Liberty max_capacitance, printed
    on the worst setup and hold paths (the best pin taken for the worst would break this)."""
    c = cons.load()
    views = _views(blk, corner)
    text = (blk / f"sta_{corner}.log").read_text()
    r = sta.judge(text, c["limits"], ["VDD", "VSS"], *CLOCK)
    secs = sta.split_sections(text)
    slews, cap_slacks = [], []
    for kind in ("setup", "hold"):
        for nums, desc in _path_rows(secs[kind]):
            m = re.search(r"\((\S+)\)$", desc)
            if m and m.group(1) in views:
                slews.append(nums[-3])
                if len(nums) == 5:
                    cap_slacks.append(views[m.group(1)].max_capacitance() - nums[1])
    assert slews and cap_slacks
    lim = r["limits"]
    assert lim["max slew"]["slack"] <= lim["max slew"]["limit"] - max(slews) + 1e-4, (lim, max(slews))
    assert lim["max capacitance"]["slack"] <= min(cap_slacks) + 1e-4, (lim, min(cap_slacks))


# ---------------------------------------------------------------- clock arrival (the fan-out's duty-cycle distortion)
_CLOCK_LINE = re.compile(r"^clock (\S+) (\S+): rise (\d+\.\d{4}) ns, fall (\d+\.\d{4}) ns, difference "
                         r"([+-]\d+\.\d{4}) ns \(rise - fall; output edges (rise|fall) / (rise|fall)\)$")


def test_summary_states_every_clock_output_at_every_corner(blk, run_dir):
    """The unleak specification, section "The block": the summary states, for each clock output at both
    corners, the rising and falling arrival times and their difference. Every clock output of the
    netlist has one line per corner, its figures are those of that corner's STA report, and the
    difference is rise minus fall."""
    c = cons.load()
    text = (run_dir / "block_summary.txt").read_text()
    got = {}
    for ln in text.splitlines():
        if ln.startswith("clock "):
            m = _CLOCK_LINE.match(ln)
            assert m, ln
            key = (m.group(1), m.group(2))
            assert key not in got, ln
            got[key] = m
    want = {(o, cn.name) for o in BLOCK.clock_outputs for cn in c.corners}
    assert set(got) == want
    for cn in c.corners:
        rep = sta.judge((blk / f"sta_{cn.name}.log").read_text(), c["limits"], ["VDD", "VSS"], *CLOCK)["clock"]
        for o in BLOCK.clock_outputs:
            m = got[(o, cn.name)]
            rise, fall, diff = float(m.group(3)), float(m.group(4)), float(m.group(5))
            assert rise == pytest.approx(rep[o]["rise"], abs=5e-5) and fall == pytest.approx(rep[o]["fall"], abs=5e-5)
            assert diff == pytest.approx(rise - fall, abs=1.5e-4)
            assert (m.group(6), m.group(7)) == (rep[o]["rise_edge"], rep[o]["fall_edge"])
        # the clock lines of a corner follow that corner's STA step line
        lines = text.splitlines()
        at = lines.index(_step_line(run_dir, f"sta_{cn.name}"))
        assert [ln.split()[1] for ln in lines[at + 1:at + 1 + len(BLOCK.clock_outputs)]] == BLOCK.clock_outputs


CHECK_TCL = STA_PREAMBLE + """foreach o $::env(UNLEAK_CLOCK_OUTPUTS) {
  foreach rf {rise fall} {
    puts "unleak: path $o $rf"
    report_checks -${rf}_from [get_ports $::env(UNLEAK_CLOCK_PORT)] -to [get_ports $o] -path_delay max \\
      -format full -digits 4
  }
}
"""


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_clock_arrival_agrees_with_report_checks(blk, tmp_path, corner):
    """The clock arrivals of the STA report (find_timing_paths in block/sta.tcl) read again another way:
    OpenSTA's report_checks from each edge of the clock input to each clock output, on the same routed
    netlist, SDC and SPEF; its data arrival time minus the input external delay is the report's rise or
    fall within 0.1 ps, and its first edge is the clock input's."""
    import os

    c = cons.load()
    cn = next(x for x in c.corners if x.name == corner)
    tcl = tmp_path / "check.tcl"
    tcl.write_text(CHECK_TCL)
    env = dict(os.environ, UNLEAK_LIBERTY=str(blk.parent / "lib" / f"unleak_hv_{cn.liberty_name}.lib"),
               UNLEAK_NETLIST=str(blk / f"{TOP}.routed.v"), UNLEAK_TOP=TOP, UNLEAK_SDC=str(blk / f"{TOP}.sdc"),
               UNLEAK_SPEF=str(blk / f"{TOP}.{corner}.spef"), UNLEAK_CLOCK_PORT=CLOCK[0],
               UNLEAK_CLOCK_OUTPUTS=" ".join(CLOCK[1]))
    from signoff import proc
    p = proc.run_tool("sta", ["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture=True, env=env, cwd=tmp_path)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    rep = sta.judge((blk / f"sta_{corner}.log").read_text(), c["limits"], ["VDD", "VSS"], *CLOCK)["clock"]
    parts = re.split(r"^unleak: path (\S+) (rise|fall)\n", p.stdout, flags=re.M)[1:]
    assert len(parts) == 3 * 2 * len(CLOCK[1]), p.stdout[-2000:]
    for o, rf, body in zip(parts[0::3], parts[1::3], parts[2::3]):
        ext = re.search(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+) ([v^]) input external delay$", body, re.M)
        arr = re.search(r"^\s+(-?\d+\.\d+)\s+data arrival time$", body, re.M)
        assert ext and arr, body
        assert ext.group(3) == ("^" if rf == "rise" else "v"), body
        delay = float(arr.group(1)) - float(ext.group(2))
        assert delay == pytest.approx(rep[o][rf], abs=1.5e-4), (o, rf, delay, rep[o][rf])


@pytest.mark.parametrize("extra", ["ctrl_out0", "clk_out_absent"])
def test_clock_arrival_of_a_port_off_the_clock_fan_out_is_refused(blk, tmp_path, extra):
    """STA asked for the arrival at a port that the clock input does not reach (a control output) or that
    does not exist: the report has no arrival line for it, and the STA step is undecided (StaError),
    never a pass."""
    c = cons.load()
    cn = c.corners[0]
    clock = (CLOCK[0], CLOCK[1] + [extra])
    with pytest.raises(sta.StaError):
        text = sta.run(cn.name, [blk.parent / "lib" / f"unleak_hv_{cn.liberty_name}.lib"], blk / f"{TOP}.routed.v",
                       TOP, blk / f"{TOP}.sdc", blk / f"{TOP}.{cn.name}.spef", tmp_path / "sta.log", clock=clock)
        sta.judge(text, c["limits"], ["VDD", "VSS"], *clock)
