# DELIBERATE TEST BUG: moves every shape of every cell of a COPY of a GDS onto layer 200/0, a layer
# number the kit's layer map does not use, as if the GDS had been written with another layer map.
# The unleak deck must refuse the copy as bad input with one line (the unleak specification, section
# "Inputs": "a GDS holding none of the kit's device layers").
"""usage: python tests/faults/deck_wrong_layer_map.py IN.gds CELL OUT.gds

CELL must be a cell of IN.gds (the cell the test names on the deck's command line).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _gds import kdb, open_cell, parser, write  # noqa: E402

TARGET = (200, 0)


def main(argv=None):
    a = parser().parse_args(argv)
    ly, _ = open_cell(a.gds, a.cell)
    target = ly.layer(*TARGET)
    moved = 0
    for li in list(ly.layer_indexes()):
        if li == target:
            continue
        for c in ly.each_cell():
            moved += c.shapes(li).size()
            c.shapes(target).insert(c.shapes(li))
        ly.clear_layer(li)
        ly.delete_layer(li)
    if moved == 0:
        raise SystemExit(f"fault: {a.gds} holds no shape to move")
    write(ly, a.out, a.gds)
    print(f"deck_wrong_layer_map: moved {moved} shapes onto {TARGET[0]}/{TARGET[1]} -> {a.out}")


if __name__ == "__main__":
    main()
