"""The kit's own verdict on a rule's generated cases: one run of the kit's run_drc.py on all of them.

The unleak specification, section "Proof": where a deck spacing equals a kit rule, its verdict
agrees with run_drc.py on the same shapes. A full kit run takes about as long on forty small cases
as on one, so the cases of a rule are placed side by side, flat, in one top cell (the atlas), each
in a frame of its own with `gap_um` of empty space to the next (wider than the farthest any kit
rule compared here reaches: LU.a/LU.b grow ties by 20 um). The kit's run is signoff.drc.run, the
same call as the DRC gate (--no_density, extra rules on, hang guard); it must have run in full
(every expected category present, every report readable), else the comparison stops with that
reason. Each kit marker (item) is given to the case whose frame holds the centre of its box; a
marker in no frame stops the comparison (it cannot be given to a case).

  atlas(cases, out, gap_um)        -> (atlas GDS, {case: frame DBox})
  kit_markers(atlas_gds, run_dir)  -> {category: [DBox]} of one full kit run
  verdicts(frames, markers, cats)  -> {case: sorted kit categories among `cats` that flag it}
"""
from __future__ import annotations

import math
from pathlib import Path

from unleak.db import kdb, rdb

TOP = "atlas"


class AgreementError(RuntimeError):
    """The kit's verdict on the cases could not be read in full."""


def atlas(cases: list[tuple[str, Path, str]], out: Path, gap_um: float) -> tuple[Path, dict[str, object]]:
    """Place each case (name, GDS, cell), flattened, in one top cell; frames in um."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    placed = []
    for name, gds, cell in cases:
        src = kdb.Layout()
        src.read(str(gds))
        c = src.cell(cell)
        if c is None:
            raise AgreementError(f"case {name}: cell {cell} not in {gds}")
        if abs(src.dbu - ly.dbu) > 1e-12:
            raise AgreementError(f"case {name}: database unit {src.dbu} um, the atlas uses {ly.dbu} um")
        tgt = ly.create_cell(f"case_{name}")
        tgt.copy_tree(c)
        tgt.flatten(True)
        placed.append((name, tgt))
    # a square-ish grid of equal pitch, wide enough for the largest case plus the gap
    gap = int(round(gap_um / ly.dbu))
    size = max(max(t.bbox().width(), t.bbox().height()) for _, t in placed)
    pitch = size + gap
    cols = max(1, math.ceil(math.sqrt(len(placed))))
    frames = {}
    for i, (name, tgt) in enumerate(placed):
        b = tgt.bbox()
        dx = (i % cols) * pitch - b.left
        dy = (i // cols) * pitch - b.bottom
        top.insert(kdb.CellInstArray(tgt.cell_index(), kdb.Trans(dx, dy)))
        fb = b.moved(dx, dy).enlarged(gap // 2, gap // 2)
        frames[name] = fb.to_dtype(ly.dbu)
    # flat: the kit reports a marker in the coordinates of the cell that holds its shapes, so a case
    # left as a placed cell would have its markers at that cell's own origin
    top.flatten(-1, True)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, frames


def kit_markers(atlas_gds: Path, run_dir: Path) -> dict[str, list]:
    """One full kit run on the atlas; the box (um) of every marker, by category."""
    from signoff import drc
    res = drc.run(atlas_gds, TOP, run_dir)
    if res.errors or res.missing or not res.reports:
        raise AgreementError(f"the kit's run_drc.py on {atlas_gds} did not run in full: "
                             f"{'; '.join(res.errors) or ''} missing categories {res.missing[:5]}")
    out: dict[str, list] = {}
    for rep in res.reports:
        db = rdb.ReportDatabase("")
        db.load(str(rep))
        names = {}
        for cat in _categories(db):
            names[cat.rdb_id()] = cat.path().replace("'", "")  # path() quotes each name: 'Gat.d'
        for item in db.each_item():
            where = db.cell_by_id(item.cell_id()).name()
            if where != TOP:
                raise AgreementError(f"{rep}: a marker of {names.get(item.category_id())} is given in cell {where}, "
                                     f"not in the flat top cell {TOP}")
            box = kdb.DBox()
            for v in item.each_value():
                box += _value_box(v)
            if box.empty():
                raise AgreementError(f"{rep}: a marker of {names.get(item.category_id())} has no shape")
            out.setdefault(names[item.category_id()], []).append(box)
    n = sum(len(v) for v in out.values())
    if n != res.items:
        raise AgreementError(f"read {n} kit markers with a shape, the run reported {res.items}")
    return out


def _categories(db):
    todo = list(db.each_category())
    while todo:
        c = todo.pop()
        yield c
        todo.extend(c.each_sub_category())


def _value_box(v):
    if v.is_polygon():
        return v.polygon().bbox()
    if v.is_box():
        return v.box()
    if v.is_edge_pair():
        return v.edge_pair().bbox()
    if v.is_edge():
        return v.edge().bbox()
    if v.is_path():
        return v.path().bbox()
    return kdb.DBox()


def verdicts(frames: dict[str, object], markers: dict[str, list], cats) -> dict[str, list[str]]:
    """Per case, the categories among `cats` with a marker in its frame (a marker of those
    categories in no frame stops the comparison)."""
    out = {name: set() for name in frames}
    for cat in cats:
        for box in markers.get(cat, []):
            c = box.center()
            owners = [n for n, f in frames.items() if f.contains(c)]
            if len(owners) != 1:
                raise AgreementError(f"kit marker {cat} at {box} lies in {len(owners)} case frames")
            out[owners[0]].add(cat)
    return {n: sorted(v) for n, v in out.items()}


__all__ = ["AgreementError", "atlas", "kit_markers", "verdicts"]
