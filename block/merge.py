"""Merged GDS of the routed block: the DEF (routing, pins, power) read by KLayout's LEF/DEF reader with
the kit's layer map, each placed cell's LEF abstract replaced by the cell's GDS layout.

Fails (MergeError) on a missing, empty or garbled DEF/LEF/GDS, on a cell placed in the DEF but absent
from the GDS, and when the merged layout does not hold every DEF component and pin label.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from unleak import kit


class MergeError(RuntimeError):
    """The merged GDS could not be made, or is not complete."""


def _need(p: Path, what: str) -> Path:
    p = Path(p)
    if not p.is_file():
        raise MergeError(f"{what} missing: {p}")
    if p.stat().st_size == 0:
        raise MergeError(f"{what} is empty: {p}")
    return p


def def_summary(def_path: Path) -> dict:
    """Design name, component masters and pin names declared in the DEF (read as text)."""
    text = _need(def_path, "DEF").read_text(errors="replace")
    m = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not m:
        raise MergeError(f"DEF {def_path} has no DESIGN line")
    comps = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    pins = re.search(r"^PINS\s+(\d+)\s*;(.*?)^END PINS", text, re.M | re.S)
    if not comps or not pins or not re.search(r"^END DESIGN", text, re.M):
        raise MergeError(f"DEF {def_path} lacks a COMPONENTS or PINS section or END DESIGN (truncated?)")
    masters = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", comps.group(2), re.M)
    pin_names = re.findall(r"^\s*-\s+(\S+)\s+\+\s+NET", pins.group(2), re.M)
    if len(masters) != int(comps.group(1)) or len(pin_names) != int(pins.group(1)):
        raise MergeError(f"DEF {def_path}: COMPONENTS/PINS counts do not match their entries")
    return {"design": m.group(1), "components": masters, "pins": pin_names}


def merge(def_path: Path, lefs: list[Path], gds: Path, out_gds: Path) -> dict:
    summ = def_summary(def_path)
    top_name = summ["design"]
    for lef in lefs:
        _need(lef, "LEF")
    _need(gds, "cell GDS")
    layer_map = kit.kit_file(kit.LAYER_MAP)

    cells = db.Layout()
    try:
        cells.read(str(gds))
    except RuntimeError as e:
        raise MergeError(f"cell GDS {gds} cannot be read: {e}") from None
    masters = sorted({m for _, m in summ["components"]})
    missing = [m for m in masters if not cells.has_cell(m)]
    if missing:
        raise MergeError(f"cells placed in the DEF but absent from {gds}: {', '.join(missing)}")

    opt = db.LoadLayoutOptions()
    c = opt.lefdef_config
    c.map_file = str(layer_map)
    c.lef_files = [str(p) for p in lefs]
    c.read_lef_with_def = False
    c.create_other_layers = False
    c.produce_cell_outlines = False
    c.produce_placement_blockages = False
    c.produce_regions = False
    c.produce_blockages = False
    c.produce_obstructions = False
    c.produce_fills = False
    c.produce_lef_pins = False
    c.produce_lef_labels = False
    c.produce_pins = True
    c.produce_labels = True
    c.produce_routing = True
    c.produce_special_routing = True
    c.produce_via_geometry = True
    ly = db.Layout()
    try:
        ly.read(str(def_path), opt)
    except RuntimeError as e:
        raise MergeError(f"DEF {def_path} cannot be read: {e}") from None
    tops = list(ly.top_cells())
    if len(tops) != 1 or tops[0].name != top_name:
        raise MergeError(f"DEF {def_path} gave top cells {[t.name for t in tops]}, expected {top_name}")
    top = tops[0]

    # Replace each LEF abstract by the cell's GDS layout.
    placed = {}
    for inst in top.each_inst():
        placed.setdefault(inst.cell.name, 0)
        placed[inst.cell.name] += 1
    for name in masters:
        if name not in placed:
            raise MergeError(f"DEF component master {name} is not placed in the read layout")
    for name in masters:
        target = ly.cell(name)
        target.clear()
        src = cells.cell(name)
        target.copy_tree(src)
    n_inst = sum(placed.get(m, 0) for m in masters)
    if n_inst != len(summ["components"]):
        raise MergeError(f"merged layout has {n_inst} cell instances, the DEF declares {len(summ['components'])}")
    # Every DEF pin must appear as a text label on a */25 layer of the merged top cell.
    labels = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != 25:
            continue
        for sh in top.shapes(li).each():
            if sh.is_text():
                labels.add(sh.text_string)
    lost = [p for p in summ["pins"] if p not in labels]
    if lost:
        raise MergeError(f"merged layout lacks labels for DEF pins: {', '.join(lost)}")
    for cell in ly.each_cell():
        if cell.name in masters and cell.is_empty():
            raise MergeError(f"cell {cell.name} is empty after the merge")
    # The router's via cells are flattened into the top: the merged layout holds the top and the
    # library cells only (the LVS gate renames and flattens exactly those).
    for inst in list(top.each_inst()):
        if inst.cell.name not in masters:
            inst.flatten()
    for cell in list(ly.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.name not in masters and cell.parent_cells() == 0:
            ly.delete_cell(cell.cell_index())
    extra = sorted({ly.cell(ci).name for ci in top.called_cells()} - set(masters))
    if extra:
        raise MergeError(f"merged layout holds cells other than the library cells: {extra}")
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    return {"top": top_name, "instances": n_inst, "masters": masters, "pins": len(summ["pins"])}


if __name__ == "__main__":
    import argparse
    import sys

    ap = argparse.ArgumentParser(description="Merge the block DEF with the cell GDS")
    ap.add_argument("--def", dest="def_path", required=True)
    ap.add_argument("--lef", action="append", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    try:
        print(merge(Path(a.def_path), [Path(x) for x in a.lef], Path(a.gds), Path(a.out)))
    except MergeError as e:
        print(f"unleak block merge: {e}", file=sys.stderr)
        sys.exit(1)
