# DELIBERATE TEST BUG: writes a damaged COPY of a cell CDL for the LVS gate tests.
# The device is --device NAME, or else the first transistor (M line) of the .SUBCKT; its w= or l=
# value (in um, as the cell CDLs write it) grows by an exact decimal fraction of itself. The kit LVS
# compares W and L with the relative tolerance of KLayout's netlist comparer, 1e-6 of the two values'
# mean (the kit deck sets none for MOS; on hv_inv_1 W 1.0000009u passed and 1.0000011u failed against
# the drawn 1.0 um, L 0.45000044u passed and 0.45000046u failed against 0.45 um), so:
#   --fault w_past      w times (1 + 1.1e-6): just past LVS's W comparison, must FAIL
#   --fault w_inside    w times (1 + 0.9e-6): just inside it, must PASS
#   --fault l_past      l times (1 + 1.1e-6): just past LVS's L comparison, must FAIL
#   --fault l_inside    l times (1 + 0.9e-6): just inside it, must PASS
#   --fault swap_ports  two ports of the .SUBCKT line change places (--ports P Q, or else the first
#                       two; the *.PININFO line is unchanged)
#   --fault unparsable  a line that is no CDL statement is added inside the .SUBCKT
# It prints the device (or ports) and the value before and after.
#   python tests/faults/cdl_edit.py IN.cdl OUT.cdl --fault w_past [--device MN0]
from __future__ import annotations

import argparse
import re
from decimal import Decimal

STEP = {"past": Decimal("0.0000011"), "inside": Decimal("0.0000009")}   # fractions of the value


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cdl")
    ap.add_argument("out")
    ap.add_argument("--fault", required=True, choices=["w_past", "w_inside", "l_past", "l_inside",
                                                     "swap_ports", "unparsable"])
    ap.add_argument("--device", help="the transistor to change (its name as in the CDL, e.g. MN0)")
    ap.add_argument("--ports", nargs=2, metavar=("P", "Q"), help="the ports to swap")
    a = ap.parse_args()
    lines = open(a.cdl).read().splitlines()
    out, done, note, in_sub = [], False, "", False
    for line in lines:
        head = line.split()[0].upper() if line.split() else ""
        if head == ".SUBCKT":
            in_sub = True
        elif head == ".ENDS":
            in_sub = False
        if a.fault[:2] in ("w_", "l_") and in_sub and head.startswith("M") and not done \
                and (a.device is None or line.split()[0] == a.device):
            key, step = a.fault[0], STEP[a.fault[2:]]
            m = re.search(rf"\b{key}=([0-9.]+)u\b", line)
            if not m:
                raise SystemExit(f"fault {a.fault}: no {key}=...u on the line {line!r}")
            old = Decimal(m.group(1))
            new = format((old + old * step).normalize(), "f")
            line = line[:m.start(1)] + f"{new}" + line[m.end(1):]
            done, note = True, f"{line.split()[0]} {key}={m.group(1)}u -> {key}={new}u"
        elif a.fault == "swap_ports" and head == ".SUBCKT" and not done:
            t = line.split()
            p, q = a.ports or t[2:4]
            if p not in t[2:] or q not in t[2:]:
                raise SystemExit(f"fault swap_ports: {p} or {q} is not a port of {t[1]}")
            i, j = t.index(p, 2), t.index(q, 2)
            t[i], t[j] = t[j], t[i]
            line, done, note = " ".join(t), True, f"{t[1]} ports {p} and {q} swapped: {' '.join(t[2:])}"
        elif a.fault == "unparsable" and head == ".SUBCKT" and not done:
            out.append(line)
            line, done, note = "this line is no CDL statement", True, "a line that is no CDL statement added"
        out.append(line)
    if not done:
        raise SystemExit(f"fault {a.fault}: nothing to change in {a.cdl}")
    open(a.out, "w").write("\n".join(out) + "\n")
    print(f"applied {a.fault}: {note}")


if __name__ == "__main__":
    main()
