"""The jobs of the characterizer's process pool, in a module of their own so that a spawned worker
process can import them: the extraction of one built cell, and the characterisation of one cell at
one corner."""
from __future__ import annotations

import time
from pathlib import Path

from signoff import extract

from . import config, liberty
from .characterize import characterize
from .config import CharError


def extract_cell(cell: str, gds_dir: Path, out: Path) -> tuple[str, str, float, str]:
    """klayout-pex (2.5D, RC) on the built cell ``gds_dir``/<cell>.gds into ``out``, through
    signoff.extract (its gate included). Returns (cell, netlist path, seconds, the gate's line)."""
    t0 = time.monotonic()
    try:
        path, line = extract.extract(Path(gds_dir) / f"{cell}.gds", cell, Path(out))
    except extract.ExtractError as e:
        raise CharError(f"extraction of {cell}: {e}") from None
    return cell, str(path), time.monotonic() - t0, line


def characterize_and_write(cell: str, corner_key: str, out: Path | None, work: Path, lef: str | None,
                           netlist: str | None) -> tuple[str, str, float, str]:
    """One cell at one corner, its per-cell Liberty written into ``out`` (cells/<cell>/ when None).
    Returns (cell, corner key, seconds, Liberty path)."""
    t0 = time.monotonic()
    corner = config.corners()[corner_key]
    r = characterize(cell, corner, work / f"{cell}_{corner_key}", Path(netlist) if netlist else None,
                     Path(lef) if lef else None)
    path = config.liberty_path(cell, corner, out if out else None)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.cell_library(r))
    return cell, corner_key, time.monotonic() - t0, str(path)
