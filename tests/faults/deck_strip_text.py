# DELIBERATE TEST BUG: deletes every Metal1 text (8/25) and Metal2 text (10/25) shape from every cell
# of a COPY of a GDS, so that the copy holds no net label at all. The unleak deck must still judge the
# copy (the unleak specification, section "Inputs": a layer that a GDS lacks is stated, and the rules
# judge what is there) and its ring rule must fail each guarded n+ region: no ring is tied to a named
# ground net.
"""usage: python tests/faults/deck_strip_text.py IN.gds CELL OUT.gds

CELL must be a cell of IN.gds (it names the cell the test judges); the labels are deleted in every
cell of the file, so that the two text layers are absent from the copy.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _gds import open_cell, parser, write  # noqa: E402

TEXT_LAYERS = ((8, 25), (10, 25))


def main(argv=None):
    a = parser().parse_args(argv)
    ly, _ = open_cell(a.gds, a.cell)
    removed = 0
    for ld in TEXT_LAYERS:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        for c in ly.each_cell():
            removed += c.shapes(li).size()
        ly.clear_layer(li)
        ly.delete_layer(li)
    if removed == 0:
        raise SystemExit(f"fault: {a.gds} holds no Metal1 or Metal2 text to delete")
    write(ly, a.out, a.gds)
    print(f"deck_strip_text: deleted {removed} text shapes on 8/25 and 10/25 -> {a.out}")


if __name__ == "__main__":
    main()
