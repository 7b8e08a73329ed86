# DELIBERATE TEST BUG: deletes a piece of the p+ guard ring, away from any poly crossing, in a COPY
# of a built cell's GDS. The unleak deck's ring rule must fail the copy in both modes (the unleak
# specification, section "Proof": "a ring segment deleted away from any poly crossing").
"""usage: python tests/faults/ring_segment_deleted.py IN.gds CELL OUT.gds

Cuts the ring's left side across its whole width, over the middle third of the ring's hole height
(Activ and any Cont in the cut are removed). Stops with an error if GatPoly lies within the cut
sized by the kit's Gat_d, i.e. if the cut would not be away from poly.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _ring_fault_lib import Copy, kdb  # noqa: E402


def main(src, cell, out):
    c = Copy(Path(src), cell)
    ring, hole = c.ring_and_hole()
    rb, hb = ring.bbox(), hole.bbox()
    third = hb.height() // 3
    cut = kdb.Region(kdb.Box(rb.left, hb.bottom + third, hb.left, hb.top - third))
    c.cut_ring(cut, away_from_poly="the cut on the ring's left side")
    c.write(Path(out))
    print(f"ring_segment_deleted: cut {cut.bbox().to_dtype(c.ly.dbu)} um from the ring of {cell} -> {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
