# DELIBERATE TEST BUG: runs the characterizer's max_capacitance search with the FASTER output edge in
# place of the slower one (min taken for max), for one cell at one corner on the extracted netlist
# given, in this process only; the product code on disk is not changed. Its result, written into a COPY
# of the Liberty file, must be failed by the Liberty-vs-simulation check (signoff/liberty_check.py).
"""usage: python tests/faults/charlib_faster_edge.py CELL CORNER NETLIST WORKDIR

NETLIST: the cell's extracted netlist. Prints the max_capacitance (pF) that the search finds when it
judges a load by the faster edge.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from signoff.charlib import characterize as ch  # noqa: E402
from signoff.charlib import config, select  # noqa: E402


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    cell, corner, net, work = argv
    select.worst_transition = lambda rise, fall: min(rise, fall)   # the deliberate bug
    r = ch.characterize(cell, config.corners()[corner], Path(work), Path(net))
    print(f"{r.max_capacitance:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
