"""Shared helpers of the tests: the environment, the cell build, the fault scripts and the helper
modules loaded from their files (the ring cases, the Liberty fault library).

``built()`` runs ``python -m generators.build`` once per test session into a folder shared by the
pytest-xdist workers (a file lock keeps it to one build); the tests read the cell GDS, the arrays
and their parent netlists from there. Fault scripts (tests/faults/) write damaged copies into each
test's own tmp folder.
"""
from __future__ import annotations

import fcntl
import functools
import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PY = sys.executable


def env() -> dict:
    """The environment of the tools the tests start: PDK_ROOT and PYTHON_EXE as the machine sets them
    (a tool that needs an unset one fails with its own one line), PDK naming the kit."""
    e = dict(os.environ)
    e["PDK"] = "ihp-sg13g2"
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


@functools.cache
def load_module(path: Path, name: str | None = None):
    """The module in the file ``path`` (a helper outside the test modules), loaded once per process.
    With ``name`` it is also entered in sys.modules under that name (a module whose dataclasses look
    their module up by name needs it; several case scripts share the file name make_cases.py)."""
    spec = importlib.util.spec_from_file_location(name or Path(path).stem, path)
    mod = importlib.util.module_from_spec(spec)
    if name:
        sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


def ring_cases():
    """tests/cases/ring/make_cases.py: the ring rule's own test layouts and their expected verdicts."""
    return load_module(ROOT / "tests" / "cases" / "ring" / "make_cases.py")


def liberty_fault_lib():
    """tests/faults/_liberty_fault_lib.py: edits of a Liberty text for the damaged copies."""
    return load_module(FAULTS / "_liberty_fault_lib.py")


def extracted_cells(run_dir: Path, tmp_path_factory, cells: tuple[str, ...] | None = None) -> dict[str, Path]:
    """{cell: extracted netlist} of the run folder's built cells (RUN/gds/<cell>.gds), each through
    ``python -m signoff.extract --gds`` (klayout-pex 2.5D, RC; a fill cell with --no-devices), which must
    exit 0 and print the netlist path last. Extracted once per test session into a folder shared by the
    pytest-xdist workers (a file lock per cell), a few cells at a time; default: every cell of the
    library's cell list."""
    from concurrent.futures import ThreadPoolExecutor

    from unleak import library
    cells = tuple(cells or library.names())
    d = shared_dir(tmp_path_factory) / "unleak_pex"
    d.mkdir(parents=True, exist_ok=True)

    def one(cell: str) -> Path:
        done = d / f"{cell}.done"
        with open(d / f".{cell}.lock", "w") as lk:
            fcntl.flock(lk, fcntl.LOCK_EX)
            try:
                if not done.is_file():
                    gds = run_dir / "gds" / f"{cell}.gds"
                    if not gds.is_file():
                        raise RuntimeError(f"flow.library did not write {gds}")
                    fill = library.cells()[cell].kind == "fill"
                    p = subprocess.run([PY, "-m", "signoff.extract", "--gds", str(gds), "--cell", cell,
                                        "--out", str(d)] + (["--no-devices"] if fill else []),
                                       cwd=ROOT, env=env(), capture_output=True, text=True)
                    if p.returncode != 0:
                        raise RuntimeError(f"signoff.extract on {cell} exit {p.returncode}: {p.stdout}{p.stderr}")
                    path = Path(p.stdout.strip().splitlines()[-1])
                    if not path.is_file():
                        raise RuntimeError(f"signoff.extract on {cell} printed no netlist path: {p.stdout}")
                    done.write_text(str(path))
            finally:
                fcntl.flock(lk, fcntl.LOCK_UN)
        return Path(done.read_text())

    threads = max(1, min(len(cells), (os.cpu_count() or 1) // 4))
    with ThreadPoolExecutor(max_workers=threads) as ex:
        return dict(zip(cells, ex.map(one, cells)))


def gds_cell(path: Path, name: str):
    """(layout, cell) of the cell ``name`` read from the GDS ``path``; the cell must be there."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(path))
    c = ly.cell(name)
    assert c is not None, f"{name} not in {path}"
    return ly, c


def gds_region(ly, c, name: str):
    """Every shape of the project layer ``name`` (unleak/layers.py) in the tree of cell ``c``, as one
    region; empty when the layout lacks the layer."""
    import klayout.db as kdb
    from unleak.layers import layer
    li = ly.find_layer(*layer(name))
    return kdb.Region(c.begin_shapes_rec(li)) if li is not None else kdb.Region()
