# DELIBERATE TEST BUG: adds a second label to the Metal1 of the p+ guard ring in a COPY of a built
# cell's GDS, so that the ring's ground net also carries another net's name (a ring shorted to a
# signal). The unleak deck's ring rule must fail the copy in both modes and name that other net.
"""usage: python tests/faults/ring_label_short.py IN.gds CELL OUT.gds [LABEL]

Finds a Cont on the ring and puts a Metal1 text (8/25) LABEL (default A) at its centre, in the
damaged cell itself. Stops with an error if no Metal1 covers that Cont.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _ring_fault_lib import Copy, kdb  # noqa: E402


def main(src, cell, out, label="A"):
    c = Copy(Path(src), cell)
    ring, _ = c.ring_and_hole()
    conts = c.region("Cont").inside(ring)
    m1 = c.region("Metal1")
    on = [p for p in conts.each() if not kdb.Region(p).inside(m1).is_empty()]
    if not on:
        raise SystemExit("fault: no Cont of the ring lies under Metal1")
    at = on[0].bbox().center()
    c.cell.shapes(c.li("Metal1.text")).insert(kdb.Text(label, kdb.Trans(at.x, at.y)))
    c.write(Path(out))
    print(f"ring_label_short: Metal1 text {label} at {at.to_dtype(c.ly.dbu)} um on the ring of {cell} -> {out}")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    main(*sys.argv[1:])
