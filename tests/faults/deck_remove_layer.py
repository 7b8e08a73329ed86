# DELIBERATE TEST BUG: deletes every shape of one kit layer (NWell, Activ, ...) from every cell of a COPY
# of a GDS, so that the copy holds no shape on that layer. A deck rule that needs the layer to judge a
# cell (nwell_distance: NWell beside n+ Activ; narrow: Activ under GatPoly) must give that cell the
# verdict ERROR with one line, never a pass; rule thick_oxide must fail every gate of a copy without
# ThickGateOx as not covered.
"""usage: python tests/faults/deck_remove_layer.py IN.gds CELL OUT.gds LAYER

LAYER is a kit layer name of unleak.kit.LAYERS (e.g. NWell, Activ). CELL must be a cell of IN.gds (it
names the cell the test judges); the layer is deleted in every cell of the file. Stops with an error
when the file holds no shape on LAYER.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from _gds import open_cell, parser, write  # noqa: E402

from unleak.kit import LAYERS  # noqa: E402


def main(argv=None):
    ap = parser()
    ap.add_argument("layer")
    a = ap.parse_args(argv)
    if a.layer not in LAYERS:
        raise SystemExit(f"fault: '{a.layer}' is not a kit layer name ({', '.join(LAYERS)})")
    ly, _ = open_cell(a.gds, a.cell)
    li = ly.find_layer(*LAYERS[a.layer])
    removed = sum(c.shapes(li).size() for c in ly.each_cell()) if li is not None else 0
    if removed == 0:
        raise SystemExit(f"fault: {a.gds} holds no shape on {a.layer}")
    ly.clear_layer(li)
    ly.delete_layer(li)
    write(ly, a.out, a.gds)
    print(f"deck_remove_layer: deleted {removed} shapes on {a.layer} "
          f"({'/'.join(map(str, LAYERS[a.layer]))}) -> {a.out}")


if __name__ == "__main__":
    main()
