# DELIBERATE TEST BUG: writes a damaged COPY of the routed block's SDC for the block STA test.
# It raises the output delay by --add ns, which takes the same amount off every setup slack: an
# amount just above the worst setup slack must make the STA gate FAIL, one just below must PASS.
#   python tests/faults/block_sdc_output_delay.py IN.sdc OUT.sdc --add 14.1606
from __future__ import annotations

import argparse
import re
from pathlib import Path


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("sdc")
    ap.add_argument("out")
    ap.add_argument("--add", type=float, required=True)
    a = ap.parse_args()
    text = Path(a.sdc).read_text()
    pat = re.compile(r"^set_output_delay (\S+) ", re.M)
    m = pat.findall(text)
    if len(m) != 1:
        raise SystemExit(f"expected one set_output_delay line, found {len(m)}")
    new = float(m[0]) + a.add
    Path(a.out).write_text(pat.sub(f"set_output_delay {new:.6f} ", text))
    print(f"output delay {m[0]} -> {new:.6f} ns")


if __name__ == "__main__":
    main()
