# DELIBERATE TEST BUG: writes a damaged COPY of a LEF for the LEF gate tests.
#   --fault move_pin   the first RECT of PIN A (of the first MACRO that has one) moves +dx um in x,
#                      off the drawn Metal1 of net A (default dx 1.0); with --shrink S its left edge
#                      first moves S um to the right (S one step of the kit's grid and dx minus one
#                      step: the RECT stays on its shape, the gate must PASS; dx minus two steps: one
#                      step off it, the gate must FAIL)
#   --fault site_size  the SITE SIZE width becomes 0.42 (not the template's site width)
#   --fault macro_size the first MACRO SIZE height becomes 7.14 (not the template's height)
#   --fault class      the CLASS of MACRO --macro NAME swaps: CORE SPACER becomes CORE (a fill cell
#                      no longer a spacer), CORE becomes CORE SPACER (a cell with devices taken for fill)
#   python tests/faults/lef_edit.py IN.lef OUT.lef --fault move_pin
from __future__ import annotations

import argparse
import re


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("lef")
    ap.add_argument("out")
    ap.add_argument("--fault", required=True, choices=["move_pin", "site_size", "macro_size", "class"])
    ap.add_argument("--macro", help="MACRO whose CLASS --fault class changes")
    ap.add_argument("--dx", type=float, default=1.0)
    ap.add_argument("--shrink", type=float, default=0.0)
    a = ap.parse_args()
    lines = open(a.lef).read().splitlines()
    out, done, in_pin_a, in_site = [], False, False, False
    in_macro = False
    if a.fault == "class" and not a.macro:
        raise SystemExit("--fault class needs --macro NAME")
    for line in lines:
        s = line.strip()
        if a.fault == "class":
            if s == f"MACRO {a.macro}":
                in_macro = True
            elif in_macro and s.startswith("CLASS ") and not done:
                new = "CORE" if s == "CLASS CORE SPACER ;" else "CORE SPACER" if s == "CLASS CORE ;" else None
                if new is None:
                    raise SystemExit(f"fault class: unexpected line {s!r}")
                line = line[: len(line) - len(line.lstrip())] + f"CLASS {new} ;"
                done, in_macro = True, False
        elif a.fault == "move_pin":
            if s == "PIN A":
                in_pin_a = True
            elif s == "END A":
                in_pin_a = False
            elif in_pin_a and s.startswith("RECT") and not done:
                v = s.split()
                x0, y0, x1, y1 = (float(t) for t in v[1:5])
                x0 += a.shrink
                line = (line[: len(line) - len(line.lstrip())]
                        + f"RECT {round(x0 + a.dx, 4):g} {y0:g} {round(x1 + a.dx, 4):g} {y1:g} ;")
                done = True
        elif a.fault == "site_size":
            if s.startswith("SITE ") and not s.endswith(";"):
                in_site = True
            elif in_site and s.startswith("SIZE") and not done:
                line = re.sub(r"SIZE\s+\S+", "SIZE 0.42", line)
                done, in_site = True, False
        elif a.fault == "macro_size" and s.startswith("SIZE") and not in_site and "BY" in s and not done:
            if out and any(o.strip().startswith("MACRO") for o in out):
                line = re.sub(r"BY\s+\S+", "BY 7.14", line)
                done = True
        out.append(line)
    if not done:
        raise SystemExit(f"fault {a.fault}: nothing to change in {a.lef}")
    open(a.out, "w").write("\n".join(out) + "\n")
    print(f"applied {a.fault}")


if __name__ == "__main__":
    main()
