"""Row coverage of the placed block: every site of every row is covered by exactly one instance.

A gap left between two cells leaves NWell and ThickGateOx slots that break the kit's space rules
(NW.b, TGO.e, also corner to corner between rows; seen with the kit DRC on gaps of 1, 2 and 3 sites).
OpenROAD's ``filler_placement`` fills every free site with the library's fill cells after detailed
placement (block/pnr_place.tcl); this module reads the placement dump that follows it and states what
covers the rows, and fails the placement when any site is left free or covered twice, when an
instance lies off a row or off the site grid, or when a fill instance is not a fill cell.
All lengths are in sites.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field


class RowsError(RuntimeError):
    """The rows are not covered exactly once, or the dump cannot be read."""


@dataclass
class Inst:
    name: str
    master: str
    x: int          # left edge, sites from the row origin
    w: int          # width in sites
    status: str


@dataclass
class Row:
    sites: int
    insts: list[Inst] = field(default_factory=list)


def problems(rows: dict[int, Row]) -> list[str]:
    """Gaps, overlaps and instances past the row ends, one line each (empty: every site covered once)."""
    out = []
    for r, row in sorted(rows.items()):
        pos = 0
        for i in sorted(row.insts, key=lambda i: (i.x, i.name)):
            if i.x > pos:
                out.append(f"row {r}: sites {pos}..{i.x - 1} free ({i.x - pos} sites) before {i.name}")
            elif i.x < pos:
                out.append(f"row {r}: {i.name} at site {i.x} overlaps the instance before it (ends at site {pos})")
            pos = max(pos, i.x + i.w)
        if pos < row.sites:
            out.append(f"row {r}: sites {pos}..{row.sites - 1} free ({row.sites - pos} sites) at the row end")
        elif pos > row.sites:
            out.append(f"row {r}: instances reach site {pos}, past the row end at {row.sites}")
    return out


def counts(rows: dict[int, Row]) -> Counter:
    """Instances per master over all rows."""
    return Counter(i.master for row in rows.values() for i in row.insts)


def check(rows: dict[int, Row], fill_cells: tuple[str, ...], fill_prefix: str) -> Counter:
    """Every site covered once, and every instance named with the fill prefix is one of the fill cells
    (and every fill cell instance carries the prefix). Returns the instance count per master."""
    bad = problems(rows)
    for row in rows.values():
        for i in row.insts:
            if i.name.startswith(fill_prefix) != (i.master in fill_cells):
                bad.append(f"instance {i.name} of {i.master}: fill prefix '{fill_prefix}' and fill cells "
                           f"{', '.join(fill_cells)} disagree")
    if bad:
        raise RowsError("; ".join(bad))
    return counts(rows)


def read_dump(path) -> tuple[dict[int, Row], dict[int, dict]]:
    """Rows and instances of the placement dump that block/pnr_place.tcl writes (database units)
    -> ({row: Row}, {row: geometry})."""
    from pathlib import Path

    geo, insts = {}, []
    dbu = None
    for ln in Path(path).read_text().splitlines():
        f = ln.split()
        if not f:
            continue
        if f[0] == "dbu":
            dbu = int(f[1])
        elif f[0] == "row":
            geo[int(f[1])] = {"x": int(f[2]), "y": int(f[3]), "orient": f[4], "sites": int(f[5]), "site": int(f[6])}
        elif f[0] == "inst":
            insts.append((f[1], f[2], int(f[3]), int(f[4]), int(f[5]), f[6]))
        else:
            raise RowsError(f"placement dump {path}: unparsed line {ln!r}")
    if dbu is None or not geo or not insts:
        raise RowsError(f"placement dump {path} lacks dbu, rows or instances")
    by_y = {g["y"]: r for r, g in geo.items()}
    rows = {r: Row(g["sites"]) for r, g in geo.items()}
    for name, master, x, y, w, status in insts:
        if y not in by_y:
            raise RowsError(f"instance {name} at y {y} is on no row")
        r = by_y[y]
        g = geo[r]
        if (x - g["x"]) % g["site"] or w % g["site"]:
            raise RowsError(f"instance {name} is off the site grid")
        if status not in ("PLACED", "FIRM", "FIXED", "LOCKED", "COVER"):
            raise RowsError(f"instance {name} has placement status {status}")
        rows[r].insts.append(Inst(name, master, (x - g["x"]) // g["site"], w // g["site"], status))
    return rows, geo
