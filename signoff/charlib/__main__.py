"""Characterise cells of the unleak library with ngspice and write their Liberty.

    python -m signoff.charlib --cell hv_inv_1 --corner tt --out DIR
        characterise one cell at one corner: DIR/<cell>__<liberty_name>.lib
    python -m signoff.charlib --all --out DIR [--jobs 2]
        every cell at every corner: DIR/<cell>__<liberty_name>.lib, and the library-wide
        DIR/unleak_hv_<liberty_name>.lib per corner
    python -m signoff.charlib --all --update-cells
        the same, writing the per-cell files where they are committed (cells/<cell>/)
    python -m signoff.charlib --assemble --out DIR
        only the library-wide files DIR/unleak_hv_<liberty_name>.lib, from the committed per-cell files

Scratch decks and ngspice logs go to --work (default DIR/work, runs/lib/work with --update-cells).
Writes charlib_times.txt (into DIR, or runs/lib with --update-cells) with the seconds each cell and
corner took. At most 2 cell/corner jobs run at once, each one ngspice process with one thread.
Exit 1 with one line on any error.
"""
from __future__ import annotations

import argparse
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import config, liberty
from .job import characterize_and_write
from .config import CharError
from unleak.kit import KitError

MAX_JOBS = 2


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


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signoff.charlib", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", action="append", help="cell name (repeatable)")
    ap.add_argument("--corner", action="append", help="corner key of config/corners.yaml (repeatable)")
    ap.add_argument("--all", action="store_true", help="every cell of config/library.yaml at every corner")
    ap.add_argument("--assemble", action="store_true", help="only write library-wide files from committed per-cell files")
    ap.add_argument("--update-cells", action="store_true", help="write per-cell files into cells/<cell>/")
    ap.add_argument("--out", type=Path, help="output folder")
    ap.add_argument("--work", type=Path, help="scratch folder (default OUT/work)")
    ap.add_argument("--lef", help="LEF to read cell areas from (default: each cell's committed LEF)")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs (at most {MAX_JOBS})")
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
        for c in cells:
            config.cell_setup(c, s)
        for k in corners:
            if k not in config.corners():
                raise CharError(f"unknown corner '{k}' (config/corners.yaml: {', '.join(config.corners())})")
        if a.update_cells:
            out = None
        elif a.out:
            out = a.out
        else:
            raise CharError("give --out DIR or --update-cells")
        base = a.out or config.ROOT / "runs" / "lib"
        work = (a.work or base / "work").resolve()
        jobs = max(1, min(MAX_JOBS, a.jobs))
        t0 = time.monotonic()
        times = []
        with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("spawn")) as ex:
            futs = [ex.submit(characterize_and_write, c, k, out.resolve() if out else None, work, a.lef) for c in cells for k in corners]
            for f in futs:
                cell, key, secs, path = f.result()
                times.append(f"{cell} {key} {secs:.1f} s")
                print(f"wrote {path} ({secs:.1f} s)", flush=True)
        if a.all and out:
            for p in assemble(lambda c: out, out, cells):
                print(f"wrote {p}")
        times.append(f"total {time.monotonic() - t0:.1f} s")
        base.mkdir(parents=True, exist_ok=True)
        (base / "charlib_times.txt").write_text("\n".join(times) + "\n")
        return 0
    except (CharError, KitError, OSError) as e:
        print(f"signoff.charlib: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
