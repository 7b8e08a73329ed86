# DELIBERATE TEST BUG helpers: shared code of the ring fault scripts in this folder, which damage a
# COPY of a built cell's GDS on purpose so that the unleak deck's ring rule must catch it.
# Nothing here is product code; the product never imports it.
"""Helpers of the ring fault scripts: read a GDS, flatten one cell into a copy, find its ring."""
from __future__ import annotations

import sys
from pathlib import Path

_REPO = Path(__file__).resolve().parents[2]
if str(_REPO) not in sys.path:
    sys.path.insert(0, str(_REPO))

from unleak.db import kdb  # noqa: E402
from unleak.kit import LAYERS  # noqa: E402


class Copy:
    """A flattened copy of one cell of a GDS, with layer regions to edit and write back."""

    def __init__(self, src: Path, cell: str):
        self.src = Path(src)
        self.ly = kdb.Layout()
        self.ly.read(str(self.src))
        c = self.ly.cell(cell)
        if c is None:
            raise SystemExit(f"fault: cell {cell} not in {src}")
        c.flatten(True)
        self.cell = c

    def li(self, name):
        return self.ly.layer(*LAYERS[name])

    def region(self, name):
        return kdb.Region(self.cell.begin_shapes_rec(self.li(name)))

    def replace(self, name, region):
        shapes = self.cell.shapes(self.li(name))
        shapes.clear()
        shapes.insert(region)

    def cut_ring(self, cut, away_from_poly: str = ""):
        """Removes the Activ of ``cut`` (a Region) and every Cont touching it. With ``away_from_poly``
        (a few words naming the cut), stops when GatPoly lies within the cut sized by the kit's Gat_d."""
        if away_from_poly:
            from unleak.kit import rule
            if not (cut.sized(self.um(rule("Gat_d"))) & self.region("GatPoly")).is_empty():
                raise SystemExit(f"fault: {away_from_poly} would touch GatPoly")
        self.replace("Activ", self.region("Activ") - cut)
        self.replace("Cont", self.region("Cont").not_interacting(cut))

    def write(self, out: Path):
        out = Path(out)
        if out.resolve() == self.src.resolve():
            raise SystemExit("fault: refusing to write over the input; faults go on a copy")
        # keep only the damaged cell (flat) in the copy
        for ci in [ci for ci in self.ly.each_top_cell() if ci != self.cell.cell_index()]:
            self.ly.delete_cell_rec(ci)
        self.ly.write(str(out))

    def um(self, v):
        return int(round(v / self.ly.dbu))

    def ring_and_hole(self):
        """The p+ Activ polygon outside NWell that has a hole holding n+ Activ, and that hole."""
        activ, psd, nwell = self.region("Activ"), self.region("pSD"), self.region("NWell")
        ring = ((activ & psd) - nwell).merged()
        nplus = (activ - psd - nwell).merged()
        for p in ring.each():
            for h in range(p.holes()):
                hole = kdb.Region(kdb.Polygon(list(p.each_point_hole(h))))
                if not nplus.inside(hole).is_empty():
                    return kdb.Region(p), hole
        raise SystemExit("fault: no p+ ring with n+ Activ in its hole found")
