"""Abutment test arrays of the unleak row cells, with a parent netlist for each.

``row_tap_inv_tap``, ``row_tap_buf_4_tap``, ...: each comb cell of the library (config/library.yaml)
alone between two hv_tap, abutted in one row (``tap_row_name``; hv_inv_1's row keeps its first name).
``row_tap_fill_inv_tap``: hv_tap | the other comb cells of the library abutted (R0, MY, ...) | hv_tap |
hv_fill_1 | hv_inv_1 | hv_fill_2 | hv_inv_1 (MY) | hv_fill_1 | hv_fill_2 | hv_tap: gaps of one, two and
three sites between cells, each filled with fill cells, and every cell of the library in one row.
``abut_array``: two rows sharing the VDD rail (the upper row flipped, MX); in each row every ordered
pairing (left cell, right cell) of the library's cells (config/library.yaml), a cell with itself
included, in each pair of the row's orientations (R0, MY in the lower row; MX, R180 in the upper row)
stands side by side once: (2 n)^2 + 1 cells per row for n cells, starting and ending with hv_tap
(see ``neighbour_walk``).

Each array carries Metal1 labels (8/25) of its own nets at the parent level, placed on the pins of
the instances; its parent netlist (written from the same placement list, instantiating the cells by
position in their .subckt port order) names the same nets.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdsfactory as gf
import klayout.db as kdb

from unleak import library
from unleak.layers import layer

# (rotation in 90-degree steps, mirror at the x axis first): KLayout Trans(rot, mirror, x, y)
ORIENT = {"R0": (0, False), "MY": (2, True), "MX": (0, True), "R180": (2, False)}


@dataclass(frozen=True)
class Placement:
    cell: str
    orient: str
    x: int          # left edge of the cell's boundary in the parent (nm)
    row: int        # 0: y in [0, H]; 1: flipped row y in [H, 2H]
    nets: dict      # cell pin -> parent net


def _trans(orient: str, x: int, w: int, row: int, H: int) -> kdb.Trans:
    mirror_x = orient in ("MY", "R180")
    flip_y = orient in ("MX", "R180")
    if (row == 1) != flip_y:
        raise ValueError(f"orientation {orient} does not belong in row {row}")
    rot, mir = ORIENT[orient]
    return kdb.Trans(rot, mir, x + (w if mirror_x else 0), 2 * H if flip_y else 0)


def cell_labels(cell: gf.Component) -> dict[str, kdb.Point]:
    li = cell.kcl.layer(*layer("Metal1.text"))
    out = {}
    for s in cell.shapes(li).each():
        if s.is_text():
            out[s.text.string] = kdb.Point(s.text.trans.disp.x, s.text.trans.disp.y)
    return out


def build_array(name: str, cells: dict[str, gf.Component], plan: list[Placement], H: int) -> gf.Component:
    top = gf.Component(name=name)
    li = top.kcl.layer(*layer("Metal1.text"))
    for pl in plan:
        cell = cells[pl.cell]
        w = int(round(cell.info["width_um"] * 1000))
        t = _trans(pl.orient, pl.x, w, pl.row, H)
        ref = top.add_ref(cell)
        ref.trans = t
        for pin, pt in cell_labels(cell).items():
            net = pl.nets.get(pin)
            if net is None:
                raise ValueError(f"{name}: no parent net for pin {pin} of {pl.cell}")
            top.shapes(li).insert(kdb.Text(net, kdb.Trans(t * pt)))
    return top


def parent_cdl(name: str, plan: list[Placement], ports: dict[str, list[str]],
               body: tuple[str, ...]) -> str:
    """Parent .SUBCKT: one X line per placement, nets in each cell's port order (its *.PININFO
    line); body ports (NWell, substrate) go to internal nets of the same name."""
    nets = []
    for pl in plan:
        for n in pl.nets.values():
            if n not in nets:
                nets.append(n)
    lines = [f".SUBCKT {name} {' '.join(nets)}"]
    for i, pl in enumerate(plan):
        row = []
        for p in ports[pl.cell]:
            if p in pl.nets:
                row.append(pl.nets[p])
            elif p in body:
                row.append(p)
            else:
                raise ValueError(f"{name}: no net for port {p} of {pl.cell}")
        lines.append(f"X{i} {' '.join(row)} {pl.cell}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def neighbour_walk(nodes: list) -> list:
    """A sequence starting and ending with ``nodes[0]`` in which each ordered pair (a, b) of nodes, a == b
    included, stands side by side exactly once (an Euler circuit of the complete directed graph with
    loops, by Hierholzer's method; successors taken in the order of ``nodes``): len(nodes)**2 + 1 items."""
    left = {n: list(nodes) for n in nodes}
    stack, walk = [nodes[0]], []
    while stack:
        v = stack[-1]
        if left[v]:
            stack.append(left[v].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def tap_row_name(cell: str) -> str:
    """Name of the array that places ``cell`` between two hv_tap. hv_inv_1's keeps its first name."""
    return "row_tap_inv_tap" if cell == "hv_inv_1" else f"row_tap_{cell.removeprefix('hv_')}_tap"


def _signal_nets(cell: str, k: int) -> dict[str, str]:
    """Parent nets of the ``k``-th instance of a comb cell (its input and output pins, from
    config/library.yaml): A3, Y3 for hv_inv_1 (its first names), buf_4_A3, buf_4_X3 for hv_buf_4."""
    lc = library.cells()[cell]
    if lc.kind != "comb":
        return {}
    tag = "" if cell == "hv_inv_1" else cell.removeprefix("hv_") + "_"
    return {lc.input: f"{tag}{lc.input}{k}", lc.output: f"{tag}{lc.output}{k}"}


def plans(widths: dict[str, int]) -> dict[str, list[Placement]]:
    """Placement lists of the arrays; widths in nm by cell name (every cell of config/library.yaml)."""
    missing = [c for c in library.names() if c not in widths]
    if missing:
        raise ValueError(f"arrays: no width for library cell(s) {', '.join(missing)}")
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    out: dict[str, list[Placement]] = {}
    # each comb cell alone between two taps (the unleak specification, section "Sign-off": tapless
    # cells placed between tap cells)
    wt = widths["hv_tap"]
    for cell in library.names("comb"):
        lc = library.cells()[cell]
        out[tap_row_name(cell)] = [
            Placement("hv_tap", "R0", 0, 0, dict(supplies)),
            Placement(cell, "R0", wt, 0, {lc.input: lc.input, lc.output: lc.output, **supplies}),
            Placement("hv_tap", "R0", wt + widths[cell], 0, dict(supplies)),
        ]
    # the other comb cells abutted between two taps, so that the row holds every cell of the library;
    # then gaps of one, two and three sites, each filled, the last one up to a tap that stands alone
    # (as in the row's first form, so that a copy with the fills removed meets the same kit rules)
    fill_row = []
    x, count = 0, {}
    others = [c for c in library.names("comb") if c != "hv_inv_1"]
    for cell, orient in (([("hv_tap", "R0")] + [(c, ("R0", "MY")[i % 2]) for i, c in enumerate(others)]
                          if others else [])
                         + [("hv_tap", "R0"), ("hv_fill_1", "R0"), ("hv_inv_1", "R0"), ("hv_fill_2", "R0"),
                            ("hv_inv_1", "MY"), ("hv_fill_1", "R0"), ("hv_fill_2", "R0"), ("hv_tap", "R0")]):
        k = count.get(cell, 0)
        count[cell] = k + 1
        fill_row.append(Placement(cell, orient, x, 0, {**_signal_nets(cell, k), **supplies}))
        x += widths[cell]
    out["row_tap_fill_inv_tap"] = fill_row
    # Each row walks once from each (cell, mirrored) to each (cell, mirrored), itself included: every
    # ordered pairing of the library's cells in the row's two orientations stands side by side once.
    # hv_tap leads, so that each row starts and ends with a tap.
    walk_cells = sorted(library.names(), key=lambda c: c != "hv_tap")
    seq = neighbour_walk([(c, m) for c in walk_cells for m in (False, True)])
    arr = []
    count = {}
    for rowi in (0, 1):
        x = 0
        vss = f"VSS{rowi}"
        for cell, mir in seq:
            orient = {(0, False): "R0", (0, True): "MY", (1, False): "MX", (1, True): "R180"}[(rowi, mir)]
            k = count.get(cell, 0)
            count[cell] = k + 1
            nets = {**_signal_nets(cell, k), "VDD": "VDD", "VSS": vss}
            arr.append(Placement(cell, orient, x, rowi, nets))
            x += widths[cell]
    out["abut_array"] = arr
    return out
