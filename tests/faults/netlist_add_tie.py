# DELIBERATE TEST BUG: adds a tie device line (`Xfault_tie TIE BULK ptap1|ntap1`, the form an
# extracted netlist writes) to one cell in a COPY of its (extracted) SPICE netlist, as if the layout
# had grown a tie. The fill cell's stated DC test (signoff/extract.py, fill_dc_check: no device) must
# fail the copy.
"""usage: python tests/faults/netlist_add_tie.py IN.spice CELL ptap1|ntap1 TIE BULK OUT.spice"""
import re
import sys
from pathlib import Path


def main(argv):
    if len(argv) != 6 or argv[2] not in ("ptap1", "ntap1"):
        print(__doc__, file=sys.stderr)
        return 2
    src, cell, kind, tie, bulk, dst = argv
    if Path(dst).resolve() == Path(src).resolve():
        print("refusing to write over the input", file=sys.stderr)
        return 1
    text = Path(src).read_text()
    head = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b", text, re.M | re.I)
    if not head:
        print(f"no .SUBCKT {cell} in {src}", file=sys.stderr)
        return 1
    end = re.compile(r"^\.ENDS\b", re.M | re.I).search(text, head.end())
    if not end:
        print(f".SUBCKT {cell} has no .ENDS", file=sys.stderr)
        return 1
    at = end.start()
    Path(dst).write_text(text[:at] + f"Xfault_tie {tie} {bulk} {kind}\n" + text[at:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
