# DELIBERATE TEST BUG: flips the sense of a cell's Verilog model in a COPY of the model: an inverter's
# `assign Y = ~A;` becomes `assign Y = A;` (a buffer), a buffer's `assign X = A;` becomes
# `assign X = ~A;` (an inverter). The extraction test (signoff/extract.py, functional_check), which
# simulates the extracted layout against the model, must fail the copy.
"""usage: python tests/faults/verilog_flip_function.py IN.v OUT.v"""
import re
import sys
from pathlib import Path


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    text = Path(argv[0]).read_text()
    found = re.findall(r"assign\s+\w+\s*=\s*~?\s*\w+\s*;", text)
    if len(found) != 1:
        print(f"{len(found)} one-input assigns in the model, one wanted", file=sys.stderr)
        return 1
    new = re.sub(r"assign\s+(\w+)\s*=\s*(~?)\s*(\w+)\s*;",
                 lambda m: f"assign {m.group(1)} = {'' if m.group(2) else '~'}{m.group(3)};", text)
    Path(argv[1]).write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
