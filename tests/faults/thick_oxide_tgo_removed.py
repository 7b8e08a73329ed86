# DELIBERATE TEST BUG: removes every ThickGateOx (44/0) shape from every cell of a COPY of a built
# cell's GDS, so that the copy holds no ThickGateOx at all. The unleak deck's thick_oxide rule must
# fail every gate of the copy as not covered, and its summary must say what the rule could not see
# (the unleak specification, section "Inputs": a layer that a GDS lacks is stated in the summary).
"""usage: python tests/faults/thick_oxide_tgo_removed.py IN.gds CELL OUT.gds

Stops with an error if CELL is not in IN.gds or the file holds no ThickGateOx shape to remove; refuses
to write over its input. Prints the number of shapes removed.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import _gds  # noqa: E402

TGO = (44, 0)


def main():
    a = _gds.parser().parse_args()
    ly, _ = _gds.open_cell(a.gds, a.cell)
    li = ly.find_layer(*TGO)
    n = 0
    if li is not None:
        for c in ly.each_cell():
            n += c.shapes(li).size()
            c.shapes(li).clear()
    if n == 0:
        raise SystemExit(f"{a.gds} holds no ThickGateOx shape to remove")
    _gds.write(ly, a.out, a.gds)
    print(f"thick_oxide_tgo_removed: {n} ThickGateOx shapes removed from {a.gds} -> {a.out}")


if __name__ == "__main__":
    main()
