# DELIBERATE TEST BUG: turns a buffer's Verilog model into an inverter (`assign X = A;` becomes
# `assign X = ~A;`) in a COPY of the model. The extraction test (signoff/extract.py, functional_check),
# which simulates the extracted layout against the model, must fail the copy.
"""usage: python tests/faults/verilog_inverter_for_buffer.py IN.v OUT.v"""
import re
import sys
from pathlib import Path


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    text = Path(argv[0]).read_text()
    new, n = re.subn(r"assign\s+(\w+)\s*=\s*(\w+)\s*;", r"assign \1 = ~\2;", text)
    if n != 1:
        print("no single non-inverting assign in the model", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
