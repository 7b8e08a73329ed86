"""Running a kit script with a time-out that ends everything it started.

The kit's run_drc.py and run_lvs.py start KLayout through a shell. ``subprocess.run(timeout=...)``
kills only the Python process it started; the shell and KLayout below it would run on. Here the
command runs in a process group of its own, and on time-out the whole group is killed and reaped.
"""
from __future__ import annotations

import os
import signal
import subprocess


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
