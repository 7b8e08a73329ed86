"""Row filling for the block: every row completely covered, no gaps.

This release has no fill cell (the unleak specification, section "The library", lists fill and decap
in the core set; none is built). A gap left between two cells leaves NWell and ThickGateOx slots that
break the kit's space rules (NW.b, TGO.e, also corner to corner between rows), so every gap is filled
with hv_tap, which needs each gap to be a whole number of hv_tap widths. After OpenROAD's detailed
placement, this module
  1. cuts each row into segments between the fixed tap columns,
  2. moves cells between segments until every segment's free length is a whole number of tap widths
     (nearest segment first; a single move fixes two bad segments when the cells are of odd width and
     the tap two sites wide, as in this release; two cells of a third segment fill two bad segments
     that have no cell to give),
  3. shifts cells within a segment, keeping their order and staying as near their placed positions as
     the tap-width grid allows,
  4. fills every gap with taps.
All lengths are in sites. A case that cannot be solved raises LegalizeError; nothing is left half done.
"""
from __future__ import annotations

from dataclasses import dataclass, field


class LegalizeError(RuntimeError):
    """The rows cannot be filled without gaps."""


@dataclass
class Cell:
    name: str
    x: int          # left edge, sites from the row origin
    w: int          # width in sites


@dataclass
class Segment:
    row: int
    left: int       # first free site
    right: int      # one past the last free site
    cells: list[Cell] = field(default_factory=list)

    @property
    def length(self) -> int:
        return self.right - self.left

    def free(self) -> int:
        return self.length - sum(c.w for c in self.cells)


def segments(row_sites: int, fixed: list[tuple[int, int]], row: int) -> list[Segment]:
    """Free intervals of one row between fixed (x, w) instances."""
    out, x = [], 0
    for fx, fw in sorted(fixed):
        if fx < x:
            raise LegalizeError(f"fixed instances overlap in row {row} at site {fx}")
        if fx > x:
            out.append(Segment(row, x, fx))
        x = fx + fw
    if x < row_sites:
        out.append(Segment(row, x, row_sites))
    return out


def assign(segs: list[Segment], row: int, cells: list[Cell]) -> None:
    for c in cells:
        mid2 = 2 * c.x + c.w
        for s in segs:
            if s.row == row and 2 * s.left <= mid2 <= 2 * s.right:
                if c.x < s.left or c.x + c.w > s.right:
                    raise LegalizeError(f"cell {c.name} straddles a tap column in row {row}")
                s.cells.append(c)
                break
        else:
            raise LegalizeError(f"cell {c.name} lies in no free segment of row {row}")


def fix_residues(segs: list[Segment], tw: int, max_moves: int = 1000) -> int:
    """Move cells between segments until every free length is a multiple of tw. Returns moves made."""
    def bad(s: Segment) -> bool:
        return s.free() % tw != 0

    def centre(s: Segment) -> float:
        return (s.left + s.right) / 2.0

    moves = 0
    while any(bad(s) for s in segs):
        if moves >= max_moves:
            raise LegalizeError("segment residues not fixed within the move limit")
        best = None
        for a in segs:
            if not bad(a) or not a.cells:
                continue
            for c in a.cells:
                for b in segs:
                    if b is a or b.free() < c.w:
                        continue
                    before = bad(a) + bad(b)
                    a_after = (a.free() + c.w) % tw != 0
                    b_after = (b.free() - c.w) % tw != 0
                    gain = before - (a_after + b_after)
                    if gain <= 0:
                        continue
                    dist = abs(a.row - b.row) * 1000 + abs(centre(a) - centre(b))
                    key = (-gain, dist, a.row, a.left, c.name, b.row, b.left)
                    if best is None or key < best[0]:
                        best = (key, (a, c, b))
        if best is None:
            best = _double_move(segs, bad, centre)
        if best is None:
            total = sum(s.free() for s in segs)
            raise LegalizeError(f"cannot make every segment a whole number of tap widths ({tw} sites): "
                                f"total free {total} sites; the cell count or widths do not allow it")
        for a, c, b in best[1:]:
            a.cells.remove(c)
            # enter the segment at the end nearest the segment it came from
            c.x = b.left if (b.row, b.left) > (a.row, a.left) else b.right - c.w
            b.cells.append(c)
            moves += 1
    return moves


def _double_move(segs: list[Segment], bad, centre):
    """Two cells of one segment C moved into two bad segments A and B (C keeps its residue): for bad
    segments that hold no cell to give. Returns (key, (C, c1, A), (C, c2, B)) or None."""
    best = None
    empties = [s for s in segs if bad(s)]
    for i, a in enumerate(empties):
        for b in empties[i + 1:]:
            for cseg in segs:
                if cseg is a or cseg is b or len(cseg.cells) < 2:
                    continue
                cs = sorted(cseg.cells, key=lambda c: c.name)
                c1, c2 = cs[0], cs[1]
                if a.free() < c1.w or b.free() < c2.w:
                    continue
                after_a = bad(Segment(a.row, a.left, a.right, a.cells + [c1]))
                after_b = bad(Segment(b.row, b.left, b.right, b.cells + [c2]))
                after_c = bad(Segment(cseg.row, cseg.left, cseg.right, cs[2:]))
                if after_a or after_b or (after_c and not bad(cseg)):
                    continue
                dist = sum(abs(x.row - cseg.row) * 1000 + abs(centre(x) - centre(cseg)) for x in (a, b))
                key = (dist, a.row, a.left, b.row, b.left, cseg.row, cseg.left)
                if best is None or key < best[0]:
                    best = (key, (cseg, c1, a), (cseg, c2, b))
    return best


def place_segment(s: Segment, tw: int) -> list[tuple[int, int]]:
    """Shift cells so that every gap is a multiple of tw; returns the gaps as (x, length)."""
    cells = sorted(s.cells, key=lambda c: (c.x, c.name))
    if sum(c.w for c in cells) > s.length:
        raise LegalizeError(f"segment at row {s.row} site {s.left} holds more cells than fit")
    # offsets o_i from s.left with o_i == sum of the widths before i (mod tw)
    pre, acc = [], 0
    for c in cells:
        pre.append(acc)
        acc += c.w
    off = []
    end = 0
    for c, p in zip(cells, pre):
        o = max(end, c.x - s.left)
        o += (p - o) % tw
        off.append(o)
        end = o + c.w
    limit = s.length
    for i in range(len(cells) - 1, -1, -1):
        if off[i] + cells[i].w > limit:
            o = limit - cells[i].w
            o -= (o - pre[i]) % tw
            off[i] = o
        limit = off[i]
    if off and off[0] < 0:
        raise LegalizeError(f"segment at row {s.row} site {s.left}: cells do not fit")
    gaps, x = [], 0
    for c, o in zip(cells, off):
        if o > x:
            gaps.append((s.left + x, o - x))
        c.x = s.left + o
        x = o + c.w
    if x < s.length:
        gaps.append((s.left + x, s.length - x))
    for g in gaps:
        if g[1] % tw:
            raise LegalizeError(f"gap of {g[1]} sites at row {s.row} site {g[0]} is not a whole number of taps")
    s.cells = cells
    return gaps


def legalize(rows: dict[int, dict], tw: int) -> tuple[dict[str, tuple[int, int]], list[tuple[int, int]], int]:
    """rows: {row: {"sites": n, "fixed": [(x, w)], "cells": [Cell]}}.
    Returns ({cell: (row, x)}, [(row, x) of each fill tap], moves between segments)."""
    segs: list[Segment] = []
    for r, d in sorted(rows.items()):
        rs = segments(d["sites"], d["fixed"], r)
        assign(rs, r, d["cells"])
        segs += rs
    moves = fix_residues(segs, tw)
    where: dict[str, tuple[int, int]] = {}
    fills: list[tuple[int, int]] = []
    for s in segs:
        for gx, gl in place_segment(s, tw):
            fills += [(s.row, gx + k * tw) for k in range(gl // tw)]
        for c in s.cells:
            where[c.name] = (s.row, c.x)
    return where, fills, moves
