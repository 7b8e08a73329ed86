# DELIBERATE TEST BUG: halves one cell_rise value of a cell in a COPY of a Liberty file (the unleak
# specification, section "Sign-off", damaged copies: "a Liberty delay halved"). The regenerated-vs-
# committed comparison and the Liberty-vs-simulation check (signoff/liberty_check.py) must both fail
# the copy.
"""usage: python tests/faults/liberty_halve_delay.py IN.lib CELL I J OUT.lib

Halves cell_rise[I][J] (0-based index_1, index_2 positions) of CELL; every other byte is copied.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _liberty_fault_lib import scale_value  # noqa: E402


def main(argv: list[str]) -> int:
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    src, cell, i, j, dst = argv
    text = Path(src).read_text()
    Path(dst).write_text(scale_value(text, cell, "cell_rise", int(i), int(j), 0.5))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
