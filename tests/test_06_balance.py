"""The balance gate of the clock buffers (signoff/balance.py): the unleak specification, section "The
library": "Clock buffers are balanced: at every point of their delay tables, at both corners, cell_rise
and cell_fall differ by at most 5 % of their mean or 5 ps, whichever is larger; rise_transition and
fall_transition by at most 10 % or 5 ps."

The cases are small Liberty files written by tests/cases/balance/make_cases.py: just inside and just
past each limit on each side, for delay and transition, for the relative and the absolute term; one
point, one corner, one arc, one cell failing while the rest pass; the worst point on unequal points in
both orders; units other than ns and pF; inputs the gate cannot judge. The flow's step writes
RUN/balance.txt (test_run_folder_balance_report reads it).
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from cells_support import load_module
from flow import library as fl
from signoff import balance as bal
from unleak import library

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT.parent / "shared" / "specification.md"
PY = sys.executable


MC = load_module(ROOT / "tests" / "cases" / "balance" / "make_cases.py", "balance_make_cases")
VERDICT = re.compile(r"^(pass|FAIL)\s+(\S+)\s+(\S+)\s+\(.*?\): (\d+) arc\(s\); points judged: delay (\d+) "
                     r"\((\d+) out of balance\), transition (\d+) \((\d+) out of balance\)$")
WORST = re.compile(r"^\s+worst (delay|transition): arc (.+?), slew (\S+) ns, load (\S+) pF: ")


def _section(title: str) -> str:
    assert SPEC.is_file(), f"the unleak specification is not at {SPEC}"
    m = re.search(rf"^## {re.escape(title)}\s*\n(.*?)(?=^## )", SPEC.read_text(), re.M | re.S)
    assert m, f"the unleak specification has no section {title!r}"
    return m.group(1)


# --- the limits --------------------------------------------------------------------------------------

def test_limits_are_the_specification_text():
    """signoff/liberty_limits.yaml `balance` against the section "The library" of the specification."""
    text = _section("The library")
    m = re.findall(r"`cell_rise` and `cell_fall` differ by at most ([\d.]+) % of their mean or ([\d.]+) ps, "
                   r"whichever is larger; `rise_transition` and `fall_transition` by at most ([\d.]+) % or "
                   r"([\d.]+) ps", text)
    assert len(m) == 1, "the balance sentence is not found once in the section 'The library'"
    d_rel, d_abs, t_rel, t_abs = (float(x) for x in m[0])
    lim = bal.limits()
    assert lim["delay"].rel == pytest.approx(d_rel / 100, rel=1e-12)
    assert lim["delay"].abs_ns == pytest.approx(d_abs / 1000, rel=1e-12)
    assert lim["transition"].rel == pytest.approx(t_rel / 100, rel=1e-12)
    assert lim["transition"].abs_ns == pytest.approx(t_abs / 1000, rel=1e-12)
    # the case generator's copy of the same numbers
    assert MC.SPEC == {"delay": (d_rel / 100, d_abs / 1000), "transition": (t_rel / 100, t_abs / 1000)}


def test_limits_missing_garbled_or_incomplete_fail(tmp_path):
    with pytest.raises(bal.BalanceError):
        bal.limits(tmp_path / "absent.yaml")
    p = tmp_path / "limits.yaml"
    p.write_text("balance: [unclosed\n")
    with pytest.raises(bal.BalanceError):
        bal.limits(p)
    full = yaml.safe_load(bal.LIMITS.read_text())
    for bad in ({k: v for k, v in full.items() if k != "balance"},
                {**full, "balance": {"delay": full["balance"]["delay"]}},
                {**full, "balance": {**full["balance"], "power": {"rel": 0.1, "abs_ns": 0.005}}},
                {**full, "balance": {**full["balance"], "delay": {"rel": 0.05}}},
                {**full, "balance": {**full["balance"], "delay": {"rel": 0.05, "abs_ns": 0}}},
                {**full, "balance": {**full["balance"], "transition": {"rel": "10 %", "abs_ns": 0.005}}}):
        p.write_text(yaml.safe_dump(bad))
        with pytest.raises(bal.BalanceError):
            bal.limits(p)


def test_allowance_is_the_larger_term():
    lim = bal.Limit(0.05, 0.005)
    assert lim.allowed(1.02, 0.98) == pytest.approx(0.05)        # 5 % of the mean 1.0 ns
    assert lim.allowed(0.98, 1.02) == pytest.approx(0.05)
    assert lim.allowed(0.051, 0.049) == pytest.approx(0.005)     # 5 % of 0.05 ns is 2.5 ps: 5 ps
    assert lim.allowed(0.049, 0.051) == pytest.approx(0.005)


def _pt(slew, rise, fall, allowed):
    return bal.Point("A->X", slew, 0.01, rise, fall, allowed)


def test_worst_point_in_both_orders():
    """The worst point is the one with the largest fraction of its allowance, whichever comes first, and
    whichever of its two values is the larger."""
    small_diff_worse = _pt(0.05, 0.1, 0.1045, 0.005)    # 0.9 of its allowance
    large_diff_better = _pt(1.5, 1.015, 0.985, 0.05)     # 0.6 of its allowance
    assert bal.worst([small_diff_worse, large_diff_better]) is small_diff_worse
    assert bal.worst([large_diff_better, small_diff_worse]) is small_diff_worse
    swapped = _pt(0.05, 0.1045, 0.1, 0.005)
    assert bal.worst([large_diff_better, swapped]) is swapped
    assert bal.worst([swapped, large_diff_better]) is swapped
    with pytest.raises(bal.BalanceError):
        bal.worst([])


def test_worst_point_on_a_tie_is_the_first_in_table_order():
    a, b = _pt(0.05, 1.0, 1.5, 1.0), _pt(1.5, 2.0, 2.5, 1.0)      # both at 0.5 of the allowance, exactly
    assert bal.worst([a, b]) is a and bal.worst([b, a]) is b


# --- the generated cases -----------------------------------------------------------------------------

def _run(case_dir: Path, out: Path, *extra) -> tuple[int, list[str]]:
    p = subprocess.run([PY, "-m", "signoff.balance", "--lib-dir", str(case_dir / "lib"),
                        "--library", str(case_dir / "library.yaml"), "--out", str(out), *extra],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.stderr == "", p.stderr
    assert out.is_file() and out.read_text() == p.stdout, "the report file differs from what was printed"
    return p.returncode, p.stdout.splitlines()


def _parse(lines: list[str]) -> tuple[dict, dict, dict]:
    verdicts, counts, worst = {}, {}, {}
    key = None
    for ln in lines:
        m = VERDICT.match(ln)
        if m:
            key = (m.group(2), m.group(3))
            assert key not in verdicts, f"two verdict lines for {key}"
            verdicts[key] = m.group(1) == "pass"
            counts[key] = tuple(int(m.group(k)) for k in (4, 5, 6, 7, 8))
            continue
        w = WORST.match(ln)
        if w:
            assert key is not None
            worst[key + (w.group(1),)] = (w.group(2), float(w.group(3)), float(w.group(4)))
    return verdicts, counts, worst


@pytest.mark.parametrize("name", list(MC.CASES))
def test_case(tmp_path, name):
    case = MC.CASES[name]
    d = MC.write(name, tmp_path)
    code, lines = _run(d, tmp_path / "balance.txt")
    assert code == case.exit, "\n".join(lines)
    if case.exit == 2:
        assert len(lines) == 1, lines
        assert lines[0].startswith("signoff.balance: error: ") and case.error in lines[0], lines[0]
        return
    assert lines[-1] == ("PASS" if case.exit == 0 else "FAIL")
    verdicts, counts, worst = _parse(lines)
    clock = [c for c, on in case.clock.items() if on]
    # every clock cell at every corner judged once, nothing else
    assert set(verdicts) == {(c, k) for c in clock for k in MC.CORNERS}, verdicts
    for key, ok in case.verdicts.items():
        assert verdicts[key] is ok, (key, lines)
    for (c, k), (arcs, nd, bd, nt, bt) in counts.items():
        n_arcs = len(case.cells[k][c].arcs)
        assert arcs == n_arcs and nd == nt == 9 * n_arcs, counts
        assert (bd + bt == 0) is verdicts[(c, k)]
    for key, want in case.worst.items():
        arc, slew, load = worst[key]
        assert (arc, slew, load) == (want[0], pytest.approx(want[1]), pytest.approx(want[2])), (key, lines)


def test_limit_cases_cover_every_side_term_and_kind():
    names = {n for n in MC.CASES if n.startswith("lim_")}
    want = {f"lim_{k}_{t}_{s}_{w}" for k in ("delay", "transition") for t in ("rel", "abs")
            for s in ("rise", "fall") for w in ("inside", "past")}
    assert names == want


def test_one_line_on_a_missing_library_list(tmp_path):
    d = MC.write("lim_delay_rel_rise_inside", tmp_path)
    (d / "library.yaml").unlink()
    code, lines = _run(d, tmp_path / "balance.txt")
    assert code == 2 and len(lines) == 1 and "missing library cell list" in lines[0], lines


def test_per_cell_files(tmp_path):
    """--per-cell reads DIR/<cell>/<cell>__<liberty_name>.lib (the committed cells/ layout)."""
    d = MC.write("one_cell_past", tmp_path)
    cells = tmp_path / "cells"
    for corner in MC.CORNERS:
        for c, cell in MC.CASES["one_cell_past"].cells[corner].items():
            (cells / c).mkdir(parents=True, exist_ok=True)
            (cells / c / f"{c}__{corner}.lib").write_text(MC.liberty_text(corner, {c: cell}))
    p = subprocess.run([PY, "-m", "signoff.balance", "--lib-dir", str(cells), "--per-cell",
                        "--library", str(d / "library.yaml")], cwd=ROOT, capture_output=True, text=True)
    verdicts, _, _ = _parse(p.stdout.splitlines())
    assert p.returncode == 1 and verdicts == {("clk_a", k): True for k in MC.CORNERS} | {
        ("clk_b", k): False for k in MC.CORNERS}, p.stdout
    (cells / "clk_b" / "clk_b__ss_3p00v_125c.lib").unlink()
    p = subprocess.run([PY, "-m", "signoff.balance", "--lib-dir", str(cells), "--per-cell",
                        "--library", str(d / "library.yaml")], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2 and p.stdout.count("\n") == 1 and "missing Liberty file" in p.stdout


# --- the flow step -----------------------------------------------------------------------------------

def _balance_step(run: Path) -> fl.Step:
    steps = [s for phase in fl.phases(run) for s in phase]
    names = [s.name for s in steps]
    assert names.count("balance") == 1
    return steps[names.index("balance")]


def test_flow_runs_balance_after_the_liberty_step(tmp_path):
    phases = fl.phases(tmp_path)
    where = {s.name: i for i, phase in enumerate(phases) for s in phase}
    assert where["balance"] > where["liberty"]
    step = _balance_step(tmp_path)
    assert step.outputs == [tmp_path / "balance.txt"]
    assert step.cmd[step.cmd.index("--lib-dir") + 1] == str(tmp_path / "lib")


@pytest.mark.parametrize("name,step_ok,passes", [("lim_transition_abs_fall_inside", True, True),
                                                 ("lim_transition_abs_fall_past", True, False),
                                                 ("no_clock_cell", False, False)])
def test_flow_step_on_a_library_list_with_a_synthetic_clock_cell(tmp_path, name, step_ok, passes):
    """The flow's balance step as the flow runs it, on a temporary library list (--library added) whose
    synthetic clock cell clk_a lies in RUN/lib. Points out of balance (exit 1) are a finding the step
    reports in RUN/balance.txt (FAIL, judged per cell and corner by the run-folder tests below); a gate
    that judged nothing (exit 2) fails the step."""
    run = tmp_path / "run"
    d = MC.write(name, tmp_path)
    run.mkdir()
    (d / "lib").rename(run / "lib")
    step = _balance_step(run)
    step.cmd += ["--library", str(d / "library.yaml")]
    _, rc, _, note = fl.run_step(step, tmp_path)
    assert (rc == 0) is step_ok, note
    assert ("exit 1 accepted" in note) is (step_ok and not passes), note
    last = (run / "balance.txt").read_text().splitlines()[-1]
    assert (last == "PASS") is passes, last


def _run_folder_report(run_dir) -> list[str]:
    rep = run_dir / "balance.txt"
    assert rep.is_file(), f"flow.library did not write {rep}"
    lines = rep.read_text().splitlines()
    assert lines, "empty report"
    return lines


def test_run_folder_balance_report_judged_every_clock_cell(run_dir):
    """RUN/balance.txt, written by the flow's balance step: a decided verdict for every clock cell of
    config/library.yaml at every corner, and a last line PASS or FAIL that agrees with them. A report
    that judged nothing (no cell marked clock: true: the gate's one error line) fails here."""
    lines = _run_folder_report(run_dir)
    verdicts, _, _ = _parse(lines)
    from signoff.charlib import config
    clock = [n for n, c in library.cells().items() if c.clock]
    assert clock, "no cell of config/library.yaml is marked clock: true"
    assert set(verdicts) == {(c, k.liberty_name) for c in clock for k in config.corners().values()}, lines
    assert lines[-1] in ("PASS", "FAIL") and (lines[-1] == "PASS") is all(verdicts.values()), lines[-1]


def _clock_corners():
    from signoff.charlib import config
    return [(n, k.liberty_name) for n, c in library.cells().items() if c.clock for k in config.corners().values()]


@pytest.mark.parametrize("cell, corner", _clock_corners())
def test_run_folder_clock_cell_is_balanced(run_dir, cell, corner):
    """The balance gate's verdict on one clock cell at one corner (the unleak specification, section
    "The library"): every point of its delay tables within the limits."""
    lines = _run_folder_report(run_dir)
    verdicts, _, worst = _parse(lines)
    assert (cell, corner) in verdicts, f"no verdict for {cell} at {corner}"
    assert verdicts[(cell, corner)], "\n".join(ln for ln in lines if cell in ln or ln.startswith("  "))