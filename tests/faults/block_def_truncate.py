# DELIBERATE TEST BUG: writes a damaged COPY of the routed block's DEF for the block merge test:
# the first --keep fraction of its lines only (the file ends inside a section). The merge must FAIL.
#   python tests/faults/block_def_truncate.py IN.def OUT.def --keep 0.5
from __future__ import annotations

import argparse
from pathlib import Path


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("def_in")
    ap.add_argument("out")
    ap.add_argument("--keep", type=float, default=0.5)
    a = ap.parse_args()
    lines = Path(a.def_in).read_text().splitlines(keepends=True)
    Path(a.out).write_text("".join(lines[: int(len(lines) * a.keep)]))
    print(f"kept {int(len(lines) * a.keep)} of {len(lines)} lines")


if __name__ == "__main__":
    main()
