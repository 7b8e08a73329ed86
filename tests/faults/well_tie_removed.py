# DELIBERATE TEST BUG: removes the n+ well tie (n+ Activ inside NWell, with its Cont) from a COPY of a
# built cell's GDS. The unleak deck's tap_distance rule must fail the copy on the PMOS Activ (the unleak
# specification, section "Proof": "a tap removed from one buffer").
"""usage: python tests/faults/well_tie_removed.py IN.gds CELL OUT.gds

The cell is flattened in the copy. The well tie is every part of Activ that is not under pSD and lies
inside NWell (Activ not pSD, and NWell); those parts are cut out of Activ, and every Cont touching them
is deleted. Metal1 and the other layers are kept. Stops with an error when the cell has no such Activ.
Prints the box of each part removed and the number of Cont deleted.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _gds import kdb, open_cell, write  # noqa: E402

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)


def main(src, name, out):
    ly, cell = open_cell(src, name)
    cell.flatten(True)

    def layer(ld):
        return ly.layer(*ld)

    def region(ld):
        return kdb.Region(cell.shapes(layer(ld)))

    activ, psd, nwell, cont = region(ACTIV), region(PSD), region(NWELL), region(CONT)
    tie = ((activ - psd) & nwell).merged()
    if tie.is_empty():
        raise SystemExit(f"well_tie_removed: {name} holds no n+ Activ inside NWell")
    gone = cont.interacting(tie)
    cell.shapes(layer(ACTIV)).clear()
    cell.shapes(layer(ACTIV)).insert((activ - tie).merged())
    cell.shapes(layer(CONT)).clear()
    cell.shapes(layer(CONT)).insert(cont.not_interacting(tie))
    write(ly, out, src)
    boxes = "; ".join(str(p.bbox().to_dtype(ly.dbu)) for p in tie.each())
    print(f"well_tie_removed: removed n+ Activ inside NWell at {boxes} um and {gone.count()} Cont from {name} -> {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
