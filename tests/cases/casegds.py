"""Shared by the case generators (tests/cases/<rule>/make_cases.py): a case's GDS written once.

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
