# DELIBERATE TEST BUG: adds a resistor between the supply and ground ports of a cell in a COPY of its
# (extracted) SPICE netlist, so that a chosen current flows between them at a chosen supply. The tap
# cell's stated DC test (signoff/extract.py, tap_dc_check) must fail the copy when that current is past
# its limit and pass it when the current is inside.
"""usage: python tests/faults/netlist_supply_leak.py IN.spice CELL SUPPLY GROUND VOLTS AMPS OUT.spice

Inserts `Rfault_leak SUPPLY GROUND <VOLTS/AMPS>` before the .ENDS of CELL; every other line is copied.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import _spice  # noqa: E402


def main(argv):
    if len(argv) != 7:
        print(__doc__, file=sys.stderr)
        return 2
    src, cell, sup, gnd, volts, amps, dst = argv
    r = float(volts) / float(amps)
    _spice.add_before_ends(src, cell, f"Rfault_leak {sup} {gnd} {r:.9g}", dst)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
