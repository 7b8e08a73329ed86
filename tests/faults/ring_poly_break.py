# DELIBERATE TEST BUG: breaks the p+ guard ring where the gate poly crosses from the NMOS to the
# PMOS, in a COPY of a built cell's GDS. The unleak deck's ring rule must pass the copy in partial
# mode and fail it in full mode (the unleak specification, section "Proof": "A ring break at a legal
# poly crossing still passes in partial mode").
"""usage: python tests/faults/ring_poly_break.py IN.gds CELL OUT.gds

Finds the NMOS gate poly (GatPoly over n+ Activ outside NWell) and the PMOS gate poly (GatPoly over
p+ Activ in NWell) whose x ranges overlap; draws a GatPoly strip over the overlap from the NMOS
poly to the PMOS poly, through the ring's top side; cuts the ring's top side (Activ, and Cont in
the cut) from the kit's Gat_d left of the strip to Gat_d right of it.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _ring_fault_lib import Copy, kdb  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from unleak.kit import rule  # noqa: E402


def main(src, cell, out):
    c = Copy(Path(src), cell)
    ring, hole = c.ring_and_hole()
    rb, hb = ring.bbox(), hole.bbox()
    activ, psd, nwell = c.region("Activ"), c.region("pSD"), c.region("NWell")
    gat = c.region("GatPoly").merged()
    npoly = gat.interacting(gat & ((activ - psd) - nwell))
    ppoly = gat.interacting(gat & ((activ & psd) & nwell))
    pair = None
    for a in npoly.each():
        for b in ppoly.each():
            x0, x1 = max(a.bbox().left, b.bbox().left), min(a.bbox().right, b.bbox().right)
            if x1 > x0 and a.bbox().top < b.bbox().bottom:
                pair = (a.bbox(), b.bbox(), x0, x1)
    if pair is None:
        raise SystemExit("fault: no NMOS and PMOS gate poly facing each other")
    na, pb, x0, x1 = pair
    strip = kdb.Region(kdb.Box(x0, na.top - 1, x1, pb.bottom + 1))
    gd = c.um(rule("Gat_d"))
    cut = kdb.Region(kdb.Box(x0 - gd, hb.top, x1 + gd, rb.top))
    c.replace("GatPoly", (gat + strip).merged())
    c.cut_ring(cut)  # at the crossing poly on purpose: no away-from-poly check
    c.write(Path(out))
    print(f"ring_poly_break: poly strip {strip.bbox().to_dtype(c.ly.dbu)} um, ring cut "
          f"{cut.bbox().to_dtype(c.ly.dbu)} um in {cell} -> {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
