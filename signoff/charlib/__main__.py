"""Characterise cells of the unleak library with ngspice on their extracted netlists and write their Liberty.

    python -m signoff.charlib --all --update-cells
        every cell at every corner, the per-cell files written where they are committed (cells/<cell>/)
    python -m signoff.charlib --cell hv_inv_1 [--cell C ...] [--corner tt] --out DIR
        the cells named (at the corners named, default every corner): DIR/<cell>__<liberty_name>.lib
    python -m signoff.charlib --all --out DIR
        every cell at every corner into DIR, and the library-wide DIR/unleak_hv_<liberty_name>.lib per corner
    python -m signoff.charlib --assemble --out DIR
        only the library-wide files DIR/unleak_hv_<liberty_name>.lib, from the committed per-cell files

Where the circuit comes from. Each comb cell is characterised on its extracted netlist: the cells are
built from source (`python -m generators.build --out WORK/gds`, a process of its own) or taken from
`--gds DIR` (DIR/<cell>.gds, e.g. a run folder's gds/), and each comb cell is extracted with
signoff.extract (klayout-pex 2.5D, RC; its gate must pass: R and C on every signal net) into
WORK/pex/<cell>.RC.pex.spice. `--netlist CELL=PATH` gives the extracted netlist of CELL instead (no
build or extraction for it); it must pass the same gate. The cells' CDL is read for their ports and body
ports only. Cells without logic (tap, fill) get area and supply pins and need no netlist.

Parallel jobs: --jobs (default: the cores this process may run on). The build runs first; then the
extractions and the characterisations share one pool of that many processes, each characterisation (a
cell at a corner) one ngspice process with one thread, each extraction one klayout-pex run with one
thread; a cell's corners start as soon as its extraction is done.

Scratch decks, ngspice logs, the build and the extracted netlists go to --work (default DIR/work, or
runs/lib/work with --update-cells). The wall time of the build, of each extraction, of each cell and
corner, and the total are printed and written to charlib_times.txt (in DIR, or runs/lib with
--update-cells). Exit 1 with one line on any error.
"""
from __future__ import annotations

import argparse
import multiprocessing
import os
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, Future, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from . import config, liberty
from .config import CharError
from .job import characterize_and_write, extract_cell
from unleak.kit import KitError


def default_jobs() -> int:
    """The cores this process may run on (its CPU affinity), else os.cpu_count()."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def assemble(folder_of, out: Path, cells: list[str]) -> list[Path]:
    s = config.setup()
    sup, gnd = config.supply_nets()
    written = []
    for key, corner in config.corners().items():
        files = [config.liberty_path(c, corner, folder_of(c)) for c in cells]
        text = liberty.assemble(files, corner, float(s["max_transition_ns"]), sup, gnd)
        p = out / f"{config.library_name(corner)}.lib"
        p.write_text(text)
        written.append(p)
    return written


def parse_netlists(items: list[str] | None, cells: dict) -> dict[str, Path]:
    """--netlist CELL=PATH items: {cell: path}; each cell a comb cell of the list, named once."""
    out: dict[str, Path] = {}
    for it in items or []:
        cell, sep, path = it.partition("=")
        if not sep or not cell or not path:
            raise CharError(f"--netlist wants CELL=PATH, got '{it}'")
        if cell not in cells:
            raise CharError(f"--netlist {it}: cell '{cell}' is not in the library's cell list (config/library.yaml)")
        if cells[cell].get("kind") != "comb":
            raise CharError(f"--netlist {it}: {cell} has no logic; it is not characterised on a netlist")
        if cell in out:
            raise CharError(f"--netlist names {cell} twice")
        p = Path(path).resolve()
        if not p.is_file():
            raise CharError(f"--netlist {it}: missing extracted netlist {p}")
        out[cell] = p
    return out


def build_cells(out: Path) -> float:
    """``python -m generators.build --out OUT`` in a process of its own (generators/ and signoff/ do not
    import each other); its seconds. CharError with its last line when it fails."""
    t0 = time.monotonic()
    out.mkdir(parents=True, exist_ok=True)
    p = subprocess.run([sys.executable, "-m", "generators.build", "--out", str(out)], cwd=config.ROOT,
                       capture_output=True, text=True)
    (out / "build.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0:
        last = (p.stderr.strip() or p.stdout.strip() or "no output").splitlines()[-1]
        raise CharError(f"generators.build exit {p.returncode}: {last} (log {out / 'build.log'})")
    return time.monotonic() - t0


def run_jobs(cells: list[str], corners: list[str], kinds: dict[str, str], netlists: dict[str, Path],
             gds: Path | None, work: Path, out: Path | None, lef: str | None, jobs: int,
             report) -> None:
    """Extractions and characterisations on one pool of ``jobs`` processes. ``report(line)`` gets one
    line per finished job ('extract CELL S s' or 'CELL CORNER S s')."""
    pex = work / "pex"
    # the largest drives first: their extraction and characterisation take longest
    cells = sorted(cells, key=lambda c: -float(config.cell_setup(c).get("drive", 0)))
    todo_extract = [c for c in cells if kinds[c] == "comb" and c not in netlists]
    ctx = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=jobs, mp_context=ctx) as ex:
        pending: dict[Future, tuple] = {}

        def submit_corners(cell: str, net: str | None) -> None:
            for k in corners:
                f = ex.submit(characterize_and_write, cell, k, out, work, lef, net)
                pending[f] = ("char", cell, k)

        try:
            for c in todo_extract:
                pending[ex.submit(extract_cell, c, gds, pex)] = ("extract", c)
            for c in cells:
                if c not in todo_extract:
                    submit_corners(c, str(netlists[c]) if c in netlists else None)
            while pending:
                done, _ = wait(list(pending), return_when=FIRST_COMPLETED)
                for f in done:
                    what = pending.pop(f)
                    res = f.result()
                    if what[0] == "extract":
                        cell, path, secs, line = res
                        report(f"extract {cell} {secs:.1f} s", f"extracted {path} ({secs:.1f} s): {line}")
                        submit_corners(cell, path)
                    else:
                        cell, key, secs, path = res
                        report(f"{cell} {key} {secs:.1f} s", f"wrote {path} ({secs:.1f} s)")
        except BaseException:
            for f in pending:
                f.cancel()
            raise


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signoff.charlib", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", action="append", help="cell name (repeatable)")
    ap.add_argument("--corner", action="append", help="corner key of config/corners.yaml (repeatable)")
    ap.add_argument("--all", action="store_true", help="every cell of config/library.yaml at every corner")
    ap.add_argument("--assemble", action="store_true", help="only write library-wide files from committed per-cell files")
    ap.add_argument("--update-cells", action="store_true", help="write per-cell files into cells/<cell>/")
    ap.add_argument("--out", type=Path, help="output folder")
    ap.add_argument("--work", type=Path, help="scratch folder (default OUT/work)")
    ap.add_argument("--gds", type=Path, help="folder of built cells (<cell>.gds) to extract; default: build them into WORK/gds")
    ap.add_argument("--netlist", action="append", metavar="CELL=PATH",
                    help="extracted netlist of CELL, used as it is (repeatable)")
    ap.add_argument("--lef", help="LEF to read cell areas from (default: each cell's committed LEF)")
    ap.add_argument("--jobs", type=int, default=default_jobs(),
                    help="parallel processes: extractions and ngspice runs (default: the cores available)")
    a = ap.parse_args(argv)
    try:
        s = config.setup()
        all_cells = list(s["cells"])
        if a.assemble:
            if not a.out:
                raise CharError("--assemble needs --out")
            a.out.mkdir(parents=True, exist_ok=True)
            for p in assemble(lambda c: None, a.out, all_cells):
                print(f"wrote {p}")
            return 0
        cells = all_cells if a.all else (a.cell or [])
        corners = list(config.corners()) if a.all or not a.corner else a.corner
        if not cells:
            raise CharError("name a --cell or give --all")
        kinds = {c: config.cell_setup(c, s)["kind"] for c in cells}
        for k in corners:
            if k not in config.corners():
                raise CharError(f"unknown corner '{k}' (config/corners.yaml: {', '.join(config.corners())})")
        netlists = parse_netlists(a.netlist, s["cells"])
        unused = [c for c in netlists if c not in cells]
        if unused:
            raise CharError(f"--netlist given for {', '.join(unused)}, which is not characterised in this run")
        if a.update_cells:
            out = None
        elif a.out:
            out = a.out.resolve()
        else:
            raise CharError("give --out DIR or --update-cells")
        if a.jobs < 1:
            raise CharError("--jobs must be 1 or more")
        if a.lef and not Path(a.lef).is_file():
            raise CharError(f"--lef {a.lef}: missing file")
        base = (a.out or config.ROOT / "runs" / "lib").resolve()
        work = (a.work or base / "work").resolve()
        base.mkdir(parents=True, exist_ok=True)
        times: list[str] = []

        def report(time_line: str, line: str) -> None:
            times.append(time_line)
            print(line, flush=True)

        t0 = time.monotonic()
        need_gds = any(kinds[c] == "comb" and c not in netlists for c in cells)
        gds = None
        if need_gds:
            if a.gds:
                gds = a.gds.resolve()
                if not gds.is_dir():
                    raise CharError(f"--gds {gds}: not a folder")
            else:
                gds = work / "gds"
                secs = build_cells(gds)
                report(f"build {secs:.1f} s", f"built the cells into {gds} ({secs:.1f} s)")
        print(f"{len(cells)} cells, corners {', '.join(corners)}, {a.jobs} parallel jobs", flush=True)
        run_jobs(cells, corners, kinds, netlists, gds, work, out, a.lef, a.jobs, report)
        if a.all and out:
            for p in assemble(lambda c: out, out, cells):
                print(f"wrote {p}")
        total = time.monotonic() - t0
        times.append(f"total {total:.1f} s ({a.jobs} jobs)")
        print(f"total {total:.1f} s ({a.jobs} jobs)", flush=True)
        (base / "charlib_times.txt").write_text("\n".join(times) + "\n")
        return 0
    except (CharError, KitError, OSError) as e:
        print(f"signoff.charlib: error: {e}", file=sys.stderr)
        return 1
    except BrokenProcessPool as e:
        print(f"signoff.charlib: error: a worker process ended without a result ({e})", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
