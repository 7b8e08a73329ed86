"""The orchestrator `python -m flow.library`: how it judges one step (flow/library.py, run_step), and
that the run folder's summary says every step passed.

A step passes only when its command exits with an accepted code AND every output it names exists; an
exit code outside the accepted ones, or a missing output, fails the step (and the run).
"""
from __future__ import annotations

import re
import sys

import pytest

from flow import library as fl

PY = sys.executable


def _step(tmp_path, code: int, write: bool, ok_codes=(0,)):
    out = tmp_path / "out.txt"
    script = (f"import pathlib, sys\n"
              + (f"pathlib.Path({str(out)!r}).write_text('x')\n" if write else "")
              + f"sys.exit({code})\n")
    return fl.Step("case", [PY, "-c", script], [out], ok_codes=ok_codes)


@pytest.mark.parametrize("code,write,ok_codes,passes", [
    (0, True, (0,), True),       # exit 0, output written
    (0, False, (0,), False),     # exit 0, output missing
    (1, True, (0,), False),      # a failing command, even with its output
    (1, True, (0, 1), True),     # exit 1 accepted where findings are reported, not required to be zero
    (2, True, (0, 1), False),    # bad input is never accepted
    (1, False, (0, 1), False),   # accepted exit but no output
])
def test_run_step_verdict(tmp_path, code, write, ok_codes, passes):
    step, rc, _, note = fl.run_step(_step(tmp_path, code, write, ok_codes), tmp_path)
    assert (rc == 0) is passes, (rc, note)
    if not write and code in ok_codes:
        assert rc == 3 and "missing output" in note


def test_run_step_of_a_command_that_cannot_start_fails(tmp_path):
    step = fl.Step("case", [PY, str(tmp_path / "absent_script.py")], [])
    _, rc, _, _ = fl.run_step(step, tmp_path)
    assert rc != 0


def test_run_folder_summary_every_step_passed(run_dir):
    lines = (run_dir / "library_summary.txt").read_text().splitlines()
    names = [s.name for phase in fl.phases(run_dir) for s in phase]
    for name in names:
        hit = [ln for ln in lines if re.match(rf"^\S+\s+{re.escape(name)}\s+exit", ln)]
        assert len(hit) == 1, f"no single line for step {name!r} in library_summary.txt"
        assert hit[0].startswith("pass ") and re.search(r"exit\s+0\b", hit[0]), hit[0]
    assert not any(ln.startswith("stopped") for ln in lines)
