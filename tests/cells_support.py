"""Shared helpers of the cell, DRC, LVS and LEF tests (test_01/02/04/05/06).

``built()`` runs ``python -m generators.build`` once per test session into a folder shared by the
pytest-xdist workers (a file lock keeps it to one build); the tests read the cell GDS, the arrays
and their parent netlists from there. Fault scripts (tests/faults/) write damaged copies into each
test's own tmp folder.
"""
from __future__ import annotations

import fcntl
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PY = sys.executable


def env() -> dict:
    e = dict(os.environ)
    e.setdefault("PDK_ROOT", "/opt/pdk")
    e["PDK"] = "ihp-sg13g2"
    e.setdefault("PYTHON_EXE", "/opt/eda/bin/python3")
    return e


def setup_env() -> None:
    os.environ.update({k: v for k, v in env().items() if k in ("PDK_ROOT", "PDK", "PYTHON_EXE")})


def shared_dir(tmp_path_factory) -> Path:
    base = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        base = base.parent
    return base


def built(tmp_path_factory) -> Path:
    """Folder holding the output of ``python -m generators.build`` (built once per session)."""
    d = shared_dir(tmp_path_factory) / "unleak_cells_build"
    d.mkdir(parents=True, exist_ok=True)
    done = d / "BUILD_OK"
    with open(d / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        try:
            if not done.is_file():
                p = subprocess.run([PY, "-m", "generators.build", "--out", str(d)], cwd=ROOT, env=env(),
                                   capture_output=True, text=True)
                if p.returncode != 0:
                    raise RuntimeError(f"generators.build failed:\n{p.stdout}\n{p.stderr}")
                done.write_text(p.stdout)
        finally:
            fcntl.flock(lk, fcntl.LOCK_UN)
    return d


def fault(script: str, *args) -> subprocess.CompletedProcess:
    p = subprocess.run([PY, str(FAULTS / script), *map(str, args)], cwd=ROOT, env=env(),
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"fault script {script} failed:\n{p.stdout}\n{p.stderr}")
    return p


def procs_in(d: Path, wait_s: float = 0.0) -> list[int]:
    """Process ids whose working folder lies in ``d`` (a kit script and the KLayout it started run
    there), after waiting up to ``wait_s`` seconds for killed ones to finish exiting."""
    d = Path(d).resolve()
    end = time.monotonic() + wait_s
    while True:
        found = []
        for p in Path("/proc").iterdir():
            if p.name.isdigit():
                try:
                    if Path(os.readlink(p / "cwd")).is_relative_to(d):
                        found.append(int(p.name))
                except OSError:
                    pass
        if not found or time.monotonic() >= end:
            return found
        time.sleep(0.2)
