"""One characterisation job (a cell at a corner), in a module of its own so that a spawned worker
process can import it."""
from __future__ import annotations

import time
from pathlib import Path

from . import config, liberty
from .characterize import characterize


def characterize_and_write(cell: str, corner_key: str, out: Path, work: Path, lef: str | None) -> tuple[str, str, float, str]:
    t0 = time.monotonic()
    corner = config.corners()[corner_key]
    r = characterize(cell, corner, work / f"{cell}_{corner_key}", Path(lef) if lef else None)
    path = config.liberty_path(cell, corner, out if out else None)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.cell_library(r))
    return cell, corner_key, time.monotonic() - t0, str(path)
