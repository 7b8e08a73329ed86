"""Running a kit script with a time-out that ends everything it started.

The kit's run_drc.py and run_lvs.py start KLayout through a shell. ``subprocess.run(timeout=...)``
kills only the Python process it started; the shell and KLayout below it would run on. Here the
command runs in a process group of its own, and on time-out the whole group is killed and reaped.
"""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
import time
from pathlib import Path

from unleak.kit import KitError, kit_file


def run_group(cmd: list[str], timeout_s: float, **kw) -> int:
    """Exit code of ``cmd``; raises subprocess.TimeoutExpired after killing its process group."""
    p = subprocess.Popen(cmd, start_new_session=True, **kw)
    try:
        return p.wait(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        p.wait()
        raise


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


def run_kit_script(cmd: list[str], run_dir: Path, out_name: str, timeout_s: float) -> tuple[int | None, float, str | None]:
    """Runs the kit script ``cmd`` (interpreter, script, arguments) in ``run_dir`` with PDK set (default
    ihp-sg13g2): the command line goes to command.txt, its output to ``out_name``. Returns (exit code,
    seconds, error): on time-out the exit code is None and the error names the script and the limit."""
    (run_dir / "command.txt").write_text(" ".join(cmd) + "\n")
    t0 = time.monotonic()
    code, err = None, None
    try:
        with open(run_dir / out_name, "w") as out:
            code = run_group(cmd, timeout_s, stdout=out, stderr=subprocess.STDOUT, cwd=run_dir,
                             env={**os.environ, "PDK": os.environ.get("PDK", "ihp-sg13g2")})
    except subprocess.TimeoutExpired:
        err = f"{Path(cmd[1]).name} did not finish within {timeout_s} s"
    return code, time.monotonic() - t0, err
