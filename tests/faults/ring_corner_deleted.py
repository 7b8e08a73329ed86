# DELIBERATE TEST BUG: deletes the lower left corner square of the p+ guard ring (ring width by ring
# height of the bottom side), away from any poly crossing, in a COPY of a built cell's GDS. The
# unleak deck's ring rule must fail the copy in both modes and report the gap's box at the corner.
"""usage: python tests/faults/ring_corner_deleted.py IN.gds CELL OUT.gds

Cuts the box from the ring's outer lower left corner to its hole's lower left corner (Activ removed
there, and every Cont that touches the cut). The two sides of the ring then meet at one point only.
Stops with an error if GatPoly lies within the cut sized by the kit's Gat_d.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _ring_fault_lib import Copy, kdb  # noqa: E402


def main(src, cell, out):
    c = Copy(Path(src), cell)
    ring, hole = c.ring_and_hole()
    rb, hb = ring.bbox(), hole.bbox()
    cut = kdb.Region(kdb.Box(rb.left, rb.bottom, hb.left, hb.bottom))
    c.cut_ring(cut, away_from_poly="the cut at the ring's corner")
    c.write(Path(out))
    print(f"ring_corner_deleted: cut {cut.bbox().to_dtype(c.ly.dbu)} um from the ring of {cell} -> {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
