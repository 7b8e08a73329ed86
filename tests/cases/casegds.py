"""Shared by the case generators (tests/cases/<rule>/make_cases.py): a case's GDS written once, and
the command line that writes them all.

write_layout(path, dbu, draw) draws a new layout with `draw(layout)` and writes it to `path` through a
part file moved into place, so that a worker reading the folder never sees half a file; a file that is
there already is kept (the tests' xdist workers share one case folder).
"""
from __future__ import annotations

from pathlib import Path


def write_layout(path: Path, dbu: float, draw) -> Path:
    from unleak.db import kdb
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists():
        ly = kdb.Layout()
        ly.dbu = dbu
        draw(ly)
        tmp = path.with_name(path.name + ".part.gds")
        ly.write(str(tmp))
        tmp.replace(path)
    return path


def main(write_all, argv) -> None:
    """`make_cases.py OUTDIR`: every case written into OUTDIR by write_all(OUTDIR) -> {name: (path, cell)},
    one line each."""
    if len(argv) != 2:
        raise SystemExit("usage: make_cases.py OUTDIR")
    for n, (p, c) in write_all(Path(argv[1])).items():
        print(f"{n}: {p} cell {c}")
