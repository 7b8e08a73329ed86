# DELIBERATE TEST BUG: deletes every tie device line of one kind (ptap1 or ntap1) from a COPY of a cell's
# (extracted) SPICE netlist, as if the layout had lost that tie. The tap cell's stated DC test
# (signoff/extract.py, tap_dc_check) must fail the copy.
"""usage: python tests/faults/netlist_drop_tie.py IN.spice ptap1|ntap1 OUT.spice"""
import re
import sys
from pathlib import Path


def main(argv):
    if len(argv) != 3 or argv[1] not in ("ptap1", "ntap1"):
        print(__doc__, file=sys.stderr)
        return 2
    src, kind, dst = argv
    lines = Path(src).read_text().splitlines()
    keep = [x for x in lines if not re.match(rf"^[RX]\S*\s+\S+\s+\S+\s+{kind}\b", x)]
    if len(keep) == len(lines):
        print(f"no {kind} line in {src}", file=sys.stderr)
        return 1
    Path(dst).write_text("\n".join(keep) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
