# DELIBERATE TEST BUG: adds a tie device line (`Xfault_tie TIE BULK ptap1|ntap1`, the form an
# extracted netlist writes) to one cell in a COPY of its (extracted) SPICE netlist, as if the layout
# had grown a tie. The fill cell's stated DC test (signoff/extract.py, fill_dc_check: no device) must
# fail the copy.
"""usage: python tests/faults/netlist_add_tie.py IN.spice CELL ptap1|ntap1 TIE BULK OUT.spice"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import _spice  # noqa: E402


def main(argv):
    if len(argv) != 6 or argv[2] not in ("ptap1", "ntap1"):
        print(__doc__, file=sys.stderr)
        return 2
    src, cell, kind, tie, bulk, dst = argv
    _spice.add_before_ends(src, cell, f"Xfault_tie {tie} {bulk} {kind}", dst)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
