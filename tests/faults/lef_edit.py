# DELIBERATE TEST BUG: writes a damaged COPY of a LEF for the LEF gate tests.
#   --fault move_pin   one RECT of PIN --pin of MACRO --macro moves --steps steps of the kit's grid.
#                      The RECT and the way it moves are found in the pin's own RECTs: the first RECT
#                      (in file order) and the first way (+x, -x, +y, -y) in which one grid step takes
#                      part of it off the union of the pin's RECTs (signoff/lef.py writes them from the
#                      pin's Metal1 pin shapes). With --shrink the RECT's leading edge first moves
#                      one grid step back: then one step keeps it on its shape (the gate must PASS) and
#                      two steps put it one step off (the gate must FAIL). Without --shrink it stops
#                      when the moved RECT still lies inside the pin's RECTs. It prints the RECT
#                      before and after.
#   --fault site_size  the SITE SIZE width becomes 0.42 (not the template's site width)
#   --fault macro_size the first MACRO SIZE height becomes 7.14 (not the template's height)
#   --fault class      the CLASS of MACRO --macro NAME swaps: CORE SPACER becomes CORE (a fill cell
#                      no longer a spacer), CORE becomes CORE SPACER (a cell with devices taken for fill)
#   python tests/faults/lef_edit.py IN.lef OUT.lef --fault move_pin --macro hv_inv_1 --pin A --steps 1
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from unleak.kit import rule  # noqa: E402

WAYS = (("+x", 1, 0), ("-x", -1, 0), ("+y", 0, 1), ("-y", 0, -1))


def nm(v: str) -> int:
    return int(round(float(v) * 1000))


def um(v: int) -> str:
    return f"{v / 1000:.4f}".rstrip("0").rstrip(".")


def covered(box, union) -> bool:
    """Is the box (x0, y0, x1, y1) inside the union of the boxes ``union`` (all in nm)?"""
    xs = sorted({box[0], box[2], *(u[0] for u in union), *(u[2] for u in union)})
    ys = sorted({box[1], box[3], *(u[1] for u in union), *(u[3] for u in union)})
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            if box[0] <= xa and xb <= box[2] and box[1] <= ya and yb <= box[3]:
                if not any(u[0] <= xa and xb <= u[2] and u[1] <= ya and yb <= u[3] for u in union):
                    return False
    return True


def move_pin(lines: list[str], macro: str, pin: str, steps: int, shrink: bool) -> tuple[list[str], str]:
    grid = int(round(rule("grid") * 1000))
    in_macro = in_pin = False
    rects = []   # (line index, (x0, y0, x1, y1) nm)
    layer = None
    for k, line in enumerate(lines):
        s = line.strip()
        if s == f"MACRO {macro}":
            in_macro = True
        elif in_macro and s == f"END {macro}":
            in_macro = False
        elif in_macro and s == f"PIN {pin}":
            in_pin = True
        elif in_pin and s == f"END {pin}":
            in_pin = False
        elif in_pin and s.startswith("LAYER "):
            layer = s.split()[1]
        elif in_pin and s.startswith("RECT") and layer == "Metal1":
            v = s.split()
            rects.append((k, tuple(nm(t) for t in v[1:5])))
    if not rects:
        raise SystemExit(f"fault move_pin: MACRO {macro} has no PIN {pin} with a Metal1 RECT")
    union = [r for _, r in rects]
    for k, r in rects:
        for way, dx, dy in WAYS:
            one = (r[0] + dx * grid, r[1] + dy * grid, r[2] + dx * grid, r[3] + dy * grid)
            if covered(one, union):
                continue
            x0, y0, x1, y1 = r
            if shrink:   # the leading edge one step back
                x0, x1 = (x0, x1 - grid) if dx > 0 else (x0 + grid, x1) if dx < 0 else (x0, x1)
                y0, y1 = (y0, y1 - grid) if dy > 0 else (y0 + grid, y1) if dy < 0 else (y0, y1)
            d = steps * grid
            new = (x0 + dx * d, y0 + dy * d, x1 + dx * d, y1 + dy * d)
            if not shrink and covered(new, union):
                raise SystemExit(f"fault move_pin: RECT {r} moved {steps} steps {way} still lies on PIN {pin}")
            line = lines[k]
            lines = list(lines)
            lines[k] = line[: len(line) - len(line.lstrip())] + "RECT " + " ".join(um(v) for v in new) + " ;"
            return lines, (f"MACRO {macro} PIN {pin}: RECT {' '.join(um(v) for v in r)} -> "
                           f"{' '.join(um(v) for v in new)} ({steps} grid step{'s' if steps != 1 else ''} {way}"
                           f"{', leading edge one step back first' if shrink else ''})")
    raise SystemExit(f"fault move_pin: no RECT of PIN {pin} leaves the pin's shape by one grid step")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("lef")
    ap.add_argument("out")
    ap.add_argument("--fault", required=True, choices=["move_pin", "site_size", "macro_size", "class"])
    ap.add_argument("--macro", help="MACRO whose CLASS (--fault class) or pin (--fault move_pin) changes")
    ap.add_argument("--pin", help="PIN of --macro that --fault move_pin moves")
    ap.add_argument("--steps", type=int, help="grid steps the RECT moves (--fault move_pin)")
    ap.add_argument("--shrink", action="store_true")
    a = ap.parse_args()
    lines = open(a.lef).read().splitlines()
    if a.fault == "move_pin":
        if not (a.macro and a.pin and a.steps):
            raise SystemExit("--fault move_pin needs --macro NAME --pin NAME --steps N")
        lines, note = move_pin(lines, a.macro, a.pin, a.steps, a.shrink)
        open(a.out, "w").write("\n".join(lines) + "\n")
        print(f"applied move_pin: {note}")
        return
    out, done, in_site = [], False, False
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
