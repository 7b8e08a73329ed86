"""Reading the GDS: the cells the deck judges and their merged (flat) layer regions.

The deck works on the merged view of a cell: every shape of the cell and of the cells it places is
taken flat, so that for a top cell made of several cells the neighbours' shapes are part of what is
judged. Layers are named as in ``unleak.kit.LAYERS`` (the kit's GDS layer/datatype numbers).
"""
from __future__ import annotations

from pathlib import Path

from .db import kdb
from .errors import InputError
from .kit import LAYERS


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
