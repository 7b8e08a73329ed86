# DELIBERATE TEST BUG: writes a damaged COPY of the routed block's merged GDS for the block LVS test.
# It swaps the text of two top-level pin labels (on every */25 text layer of the top cell), so that
# two ports of the block name each other's nets; LVS with strict top ports must FAIL.
#   python tests/faults/block_swap_labels.py IN.gds TOP OUT.gds NAME1 NAME2
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import _gds  # noqa: E402


def main():
    ap = _gds.parser("top")
    ap.add_argument("name1")
    ap.add_argument("name2")
    a = ap.parse_args()
    ly, top = _gds.open_cell(a.gds, a.top)
    swapped = {a.name1: 0, a.name2: 0}
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != 25:
            continue
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string in swapped:
                swapped[s.text_string] += 1
                t = s.text
                t.string = a.name2 if s.text_string == a.name1 else a.name1
                s.text = t
    if not all(swapped.values()):
        raise SystemExit(f"labels not found: {swapped}")
    _gds.write(ly, a.out, a.gds)
    print(f"swapped labels {a.name1} <-> {a.name2}: {swapped}")


if __name__ == "__main__":
    main()
