"""Reading the GDS: the cells the deck judges and their merged (flat) layer regions.

The deck works on the merged view of a cell: every shape of the cell and of the cells it places is
taken flat, so that for a top cell made of several cells the neighbours' shapes are part of what is
judged. Layers are named as in ``unleak.kit.LAYERS`` (the kit's GDS layer/datatype numbers).

The unleak specification, section "Inputs": a GDS holding none of the kit's device layers (drawn in
another layer map) is bad input; a layer that a GDS lacks is not by itself bad input (the summary
states it, and the rules judge what is there). A layer counts as held when some cell of the file has
a shape on it. With no cell named, the deck judges every cell whose tree (the cell and the cells it
places, at any depth) holds Activ; when no cell of the file holds Activ (a fill cell's own GDS), its
top cells are judged, each with nothing to judge.
"""
from __future__ import annotations

from pathlib import Path

from .db import kdb
from .errors import InputError
from .kit import LAYERS

# The kit layers that form its devices (active area, gate, implants, wells, thick oxide, contact).
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "ThickGateOx")


class Design:
    """One GDS file, read once."""

    def __init__(self, path: str | Path):
        self.path = Path(path)
        if not self.path.is_file():
            raise InputError(f"GDS file not found: {self.path}")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(self.path))
        except Exception as e:  # KLayout raises RuntimeError with the reader's message
            first = str(e).splitlines()[0] if str(e) else type(e).__name__
            raise InputError(f"GDS file {self.path} cannot be read: {first}") from None
        if self.layout.cells() == 0:
            raise InputError(f"GDS file {self.path} holds no cell")
        self.dbu = self.layout.dbu
        self._held = {name for name in LAYERS if self._holds(name)}
        if not self._held & set(DEVICE_LAYERS):
            kinds = sorted({f"{i.layer}/{i.datatype}" for i in self.layout.layer_infos()},
                           key=lambda t: tuple(map(int, t.split("/"))))
            raise InputError(f"GDS file {self.path} holds none of the kit's device layers ("
                             + ", ".join(f"{n} {'/'.join(map(str, LAYERS[n]))}" for n in DEVICE_LAYERS)
                             + f"); it holds {', '.join(kinds[:8]) or 'no layer'}"
                             + (f" and {len(kinds) - 8} more" if len(kinds) > 8 else "")
                             + ": another layer map?")

    def _holds(self, name: str) -> bool:
        li = self.layer_index(name)
        return li is not None and any(not c.shapes(li).is_empty() for c in self.layout.each_cell())

    def holds(self, name: str) -> bool:
        """True when some cell of the file has a shape on the named kit layer."""
        if name not in LAYERS:
            raise KeyError(f"layer name '{name}' is not in unleak.kit.LAYERS")
        return name in self._held

    def absent(self, names) -> list[str]:
        """The named kit layers (in the order given) that no cell of the file has a shape on."""
        return [n for n in names if not self.holds(n)]

    def cells_holding(self, name: str) -> tuple[list[str], list[str]]:
        """(cells whose tree holds a shape on the layer, the other cells), each sorted by name."""
        li = self.layer_index(name)
        has: set[int] = set()
        if li is not None:
            # children before parents: a cell's tree holds the layer when it or a child's tree does
            for ci in self.layout.each_cell_bottom_up():
                c = self.layout.cell(ci)
                if not c.shapes(li).is_empty() or any(k in has for k in c.each_child_cell()):
                    has.add(ci)
        yes = sorted(self.layout.cell(ci).name for ci in has)
        no = sorted(c.name for c in self.layout.each_cell() if c.cell_index() not in has)
        return yes, no

    def top_cells(self) -> list[str]:
        return sorted(c.name for c in self.layout.top_cells())

    def layer_index(self, name: str) -> int | None:
        """Index of a named kit layer in this GDS, or None when the GDS does not hold that layer."""
        if name not in LAYERS:
            raise KeyError(f"layer name '{name}' is not in unleak.kit.LAYERS")
        layer, datatype = LAYERS[name]
        return self.layout.find_layer(kdb.LayerInfo(layer, datatype))

    def has_layer(self, name: str) -> bool:
        return self.layer_index(name) is not None

    def cell(self, name: str) -> "CellView":
        c = self.layout.cell(name)
        if c is None:
            raise InputError(f"cell '{name}' is not in GDS file {self.path}")
        return CellView(self, c)


class CellView:
    """The flat, merged view of one cell of a design."""

    def __init__(self, design: Design, cell):
        self.design = design
        self.source_cell = cell
        self.name = cell.name
        self.dbu = design.dbu
        self._regions: dict[str, object] = {}
        # A flat copy of the cell (in a layout of its own, so the design itself is not changed):
        # shapes, texts and nets of placed cells all belong to the one cell that is judged.
        self.layout = kdb.Layout()
        self.layout.dbu = design.dbu
        self.cell = self.layout.create_cell(cell.name)
        self.cell.copy_tree(cell)
        self.cell.flatten(True)

    def layer_index(self, name: str) -> int | None:
        """Index in the flat copy of a named kit layer, or None when the GDS does not hold it."""
        if not self.design.has_layer(name):
            return None
        layer, datatype = LAYERS[name]
        return self.layout.find_layer(kdb.LayerInfo(layer, datatype))

    def iterator(self, name: str):
        """A shape iterator over one layer of the flat copy; None when the GDS lacks the layer."""
        li = self.layer_index(name)
        if li is None:
            return None
        return self.cell.begin_shapes_rec(li)

    def region(self, name: str):
        """All polygons of a layer in this cell and below, flat (empty when the GDS lacks the layer)."""
        if name not in self._regions:
            it = self.iterator(name)
            self._regions[name] = kdb.Region(it) if it is not None else kdb.Region()
        return self._regions[name].dup()

    def bbox(self):
        return self.cell.bbox()

    def to_um(self, value_dbu: int) -> float:
        return round(value_dbu * self.dbu, 6)

    def to_dbu(self, value_um: float) -> int:
        return int(round(value_um / self.dbu))
