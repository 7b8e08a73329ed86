# DELIBERATE TEST BUG: adds a resistor between the supply and ground ports of a cell in a COPY of its
# (extracted) SPICE netlist, so that a chosen current flows between them at a chosen supply. The tap
# cell's stated DC test (signoff/extract.py, tap_dc_check) must fail the copy when that current is past
# its limit and pass it when the current is inside.
"""usage: python tests/faults/netlist_supply_leak.py IN.spice CELL SUPPLY GROUND VOLTS AMPS OUT.spice

Inserts `Rfault_leak SUPPLY GROUND <VOLTS/AMPS>` before the .ENDS of CELL; every other line is copied.
"""
import re
import sys
from pathlib import Path


def main(argv):
    if len(argv) != 7:
        print(__doc__, file=sys.stderr)
        return 2
    src, cell, sup, gnd, volts, amps, dst = argv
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
    r = float(volts) / float(amps)
    Path(dst).write_text(text[:at] + f"Rfault_leak {sup} {gnd} {r:.9g}\n" + text[at:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
