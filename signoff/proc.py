"""Every run of an external tool, bounded: a hang guard per tool and the count bounds of ngspice.

Every place the project starts an external tool runs it through ``run_tool`` here:

    tool        started by                                          count bound where the tool has one
    ngspice     signoff/resim/bench.py, signoff/charlib/bench.py    accepted timepoints per transient
                                                                    (``stop after N``), Newton iterations
                                                                    per point (.option itl1/itl2/itl4)
    kpex        signoff/extract.py                                  none offered (its 2.5D engine is
                                                                    analytical, without iterations)
    openroad    block/pnr.py (placement, routing), block/run.py     detailed_route -droute_end_iter and
                (extraction)                                        global_route -congestion_iterations
                                                                    (block/pnr.py SETTINGS)
    sta         block/sta.py, signoff/liberty_check.py              none offered by OpenSTA
    run_drc.py  signoff/drc.py (the kit's DRC script)               none offered by the script
    run_lvs.py  signoff/lvs.py (the kit's LVS script)               none offered by the script

The hang guard. A tool runs in a process group of its own (the kit's run_drc.py and run_lvs.py start
KLayout through a shell, and ``subprocess.run(timeout=...)`` would kill only the first process). When a
run passes its tool's seconds in HANG_GUARD_S, the whole group is killed and reaped and ``HangGuard``
is raised with one line, e.g. "ngspice did not finish within 600 s (hang guard)"; each gate turns it
into its own failure with that line. The seconds are generous (many times the longest run seen), so
that only a stuck tool meets them: the work of a run is bounded by count wherever the tool allows it,
and the guard is the one bound in seconds. Each run function takes the seconds as a parameter
(``timeout_s``) whose default is the value here.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import signal
import subprocess
import time
from pathlib import Path

from unleak.kit import KitError, kit_file

# Hang guards, seconds per run of each tool. Longest runs seen on a machine of this kind: ngspice about
# 20 s (a characterisation deck of one cell and corner), kpex about 5 s per cell, openroad about 30 s
# (placement or routing of the block), sta about 1 s, run_drc.py about 10 s per cell and a few minutes
# on the block, run_lvs.py about 3 s per cell.
HANG_GUARD_S: dict[str, float] = {
    "ngspice": 900,
    "kpex": 900,
    "openroad": 3600,
    "sta": 900,
    "run_drc.py": 1800,
    "run_lvs.py": 1800,
}

# ngspice count bounds (written into every deck by the benches):
#  * accepted timepoints of one transient: at most NGSPICE_POINTS_PER_TMAX x (tstop / tmax) +
#    NGSPICE_POINTS_EXTRA (`stop after N` of the control language; ngspice has no option for it). A
#    transient takes a little over tstop / tmax points (7647 for 7625 on the re-simulation bench), so
#    the bound is met only by a run whose step collapsed; ngspice then prints "condition met: stop
#    after N" and the bench fails the run.
#  * Newton iterations: itl1 (operating point), itl2 (per DC sweep point), itl4 (per timepoint), the
#    ngspice defaults, written into the deck so that the bound is stated there.
NGSPICE_POINTS_PER_TMAX = 10
NGSPICE_POINTS_EXTRA = 1000
NGSPICE_ITL = {"itl1": 100, "itl2": 50, "itl4": 10}
NGSPICE_STOPPED = "condition met: stop"


class ToolError(RuntimeError):
    """An external tool could not be run to its end; the message is one line naming the tool."""


class HangGuard(ToolError):
    """A run passed its hang guard; its process group was killed."""

    def __init__(self, tool: str, seconds: float):
        self.tool, self.seconds = tool, seconds
        super().__init__(f"{tool} did not finish within {seconds:g} s (hang guard)")


def guard_seconds(tool: str, timeout_s: float | None = None) -> float:
    """The hang guard of ``tool``: ``timeout_s`` when given, else the tool's entry of HANG_GUARD_S."""
    if timeout_s is not None:
        return float(timeout_s)
    if tool not in HANG_GUARD_S:
        raise ToolError(f"no hang guard is set for tool '{tool}'")
    return float(HANG_GUARD_S[tool])


def _kill_group(p: subprocess.Popen) -> None:
    try:
        os.killpg(p.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    p.wait()
    for s in (p.stdin, p.stdout, p.stderr):
        if s is not None:
            s.close()


def run_group(cmd: list[str], timeout_s: float, **kw) -> int:
    """Exit code of ``cmd`` run in a process group of its own; raises subprocess.TimeoutExpired after
    killing the whole group (the older form of ``run_tool``, kept for callers that handle the time-out
    themselves)."""
    p = subprocess.Popen(cmd, start_new_session=True, **kw)
    try:
        return p.wait(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        _kill_group(p)
        raise


def run_tool(tool: str, cmd: list[str], timeout_s: float | None = None, capture: bool = False,
             **kw) -> subprocess.CompletedProcess:
    """Runs ``cmd`` (an external tool, named ``tool`` in messages) in a process group of its own and
    returns its CompletedProcess (stdout and stderr as text when ``capture``). Raises HangGuard after
    killing the whole group when the run passes its hang guard, ToolError when it cannot be started."""
    limit = guard_seconds(tool, timeout_s)
    if capture:
        kw.update(stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        p = subprocess.Popen(cmd, start_new_session=True, **kw)
    except OSError as e:
        raise ToolError(f"{tool} could not be started ({cmd[0]}): {e.strerror or e}") from None
    try:
        out, err = p.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        _kill_group(p)
        raise HangGuard(tool, limit) from None
    except BaseException:
        _kill_group(p)
        raise
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)


def ngspice_point_bound(tstop: float, tmax: float) -> int:
    """The most accepted timepoints a transient to ``tstop`` with largest step ``tmax`` may take."""
    if not (tstop > 0 and tmax > 0):
        raise ValueError(f"transient with tstop {tstop} and tmax {tmax}")
    return NGSPICE_POINTS_PER_TMAX * math.ceil(tstop / tmax) + NGSPICE_POINTS_EXTRA


def ngspice_bounds(points: int) -> str:
    """Control-language lines that put the count bounds into a deck (before its first analysis)."""
    return (f"option {' '.join(f'{k}={v}' for k, v in NGSPICE_ITL.items())}\n"
            f"stop after {int(points)}\n")


NGSPICE_ABORTED = ("timestep too small", "simulation(s) aborted")


def ngspice_aborted(output: str) -> str | None:
    """The line where ngspice says it gave up an analysis (its time step collapsed: "Timestep too
    small", "simulation(s) aborted"), or None. ngspice then still exits 0, with the analysis cut short."""
    for line in output.splitlines():
        if any(k in line.lower() for k in NGSPICE_ABORTED):
            return line.strip()
    return None


def ngspice_stopped(output: str) -> str | None:
    """The line where ngspice says it met the timepoint bound, or None."""
    for line in output.splitlines():
        if NGSPICE_STOPPED in line:
            return line.strip()
    return None


def kit_script(rel: str) -> tuple[str, Path]:
    """(interpreter, script) for the kit's KLayout script ``rel`` (a path under the kit): the
    interpreter is $PYTHON_EXE, a Python with the klayout module; klayout must be on PATH too.
    Raises KitError when any of the three is missing."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not (Path(exe).is_file() and os.access(exe, os.X_OK)):
        raise KitError(f"PYTHON_EXE (a Python with the klayout module, for the kit's {Path(rel).name}) "
                       "is not set or not executable")
    script = kit_file(rel)
    if shutil.which("klayout") is None:
        raise KitError("klayout is not on PATH")
    return exe, script


def run_kit_script(cmd: list[str], run_dir: Path, out_name: str, timeout_s: float | None = None
                   ) -> tuple[int | None, float, str | None]:
    """Runs the kit script ``cmd`` (interpreter, script, arguments) in ``run_dir`` with PDK set (default
    ihp-sg13g2): the command line goes to command.txt, its output to ``out_name``. Returns (exit code,
    seconds, error): when the run cannot start or passes its hang guard (HANG_GUARD_S under the script's
    name unless ``timeout_s`` is given) the exit code is None and the error is one line naming the
    script."""
    tool = Path(cmd[1]).name
    (run_dir / "command.txt").write_text(" ".join(cmd) + "\n")
    t0 = time.monotonic()
    code, err = None, None
    try:
        with open(run_dir / out_name, "w") as out:
            code = run_tool(tool, cmd, timeout_s, stdout=out, stderr=subprocess.STDOUT, cwd=run_dir,
                            env={**os.environ, "PDK": os.environ.get("PDK", "ihp-sg13g2")}).returncode
    except ToolError as e:
        err = str(e)
    return code, time.monotonic() - t0, err


def read_run_summary(path: Path, gate: str, script: str, keys: tuple[str, ...], error: type[Exception]) -> dict:
    """What a kit-script gate (``gate`` 'drc' or 'lvs') recorded in its summary file: the first line
    '<gate> CELL: PASS|FAIL', then one '  <key>: value' line for each of ``keys`` (exactly one each),
    among them 'exit code', a whole number (a run that timed out or never started records 'None'), and
    any '  error: ...' lines. Returns {'top', 'verdict', 'errors', key with '_' for ' ': value} with the
    exit code as int; raises ``error`` with one line naming the file otherwise."""
    p = Path(path)
    if not p.is_file():
        raise error(f"{gate.upper()} summary missing: {p}")
    text = p.read_text(errors="replace")
    head = re.match(rf"^{gate} (\S+): (PASS|FAIL)$", text.splitlines()[0] if text else "")
    if not head:
        raise error(f"{p}: first line is not '{gate} CELL: PASS|FAIL'")
    out = {"top": head.group(1), "verdict": head.group(2), "errors": re.findall(r"^  error: (.*)$", text, re.M)}
    for key in keys:
        found = re.findall(rf"^  {re.escape(key)}: (.*)$", text, re.M)
        if len(found) != 1:
            raise error(f"{p}: {len(found)} '{key}' lines, expected one")
        out[key.replace(" ", "_")] = found[0].strip()
    if not re.fullmatch(r"-?\d+", out["exit_code"]):
        raise error(f"{p}: no exit code of {script} recorded ('{out['exit_code']}')")
    out["exit_code"] = int(out["exit_code"])
    return out

