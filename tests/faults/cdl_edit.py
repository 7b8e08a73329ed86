# DELIBERATE TEST BUG: writes a damaged COPY of a cell CDL for the LVS gate tests.
#   --fault w_past      MN0's w=1.0u becomes 1.001u: 1 nm past LVS's W comparison (exact), must FAIL
#   --fault w_inside    MN0's w=1.0u becomes 1.0000001u: 0.1 pm, inside it, must PASS
#   --fault l_past      MN0's l=0.45u becomes 0.451u: 1 nm past LVS's L comparison (exact), must FAIL
#   --fault l_inside    MN0's l=0.45u becomes 0.4500001u: 0.1 pm, inside it, must PASS
#   --fault swap_ports  the first two ports of the .SUBCKT line change places (PININFO unchanged)
#   --fault unparsable  a line that is no CDL statement is added inside the .SUBCKT
#   python tests/faults/cdl_edit.py IN.cdl OUT.cdl --fault w_past
from __future__ import annotations

import argparse
import re


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cdl")
    ap.add_argument("out")
    ap.add_argument("--fault", required=True, choices=["w_past", "w_inside", "l_past", "l_inside",
                                                     "swap_ports", "unparsable"])
    a = ap.parse_args()
    lines = open(a.cdl).read().splitlines()
    out, done = [], False
    for line in lines:
        if a.fault in ("w_past", "w_inside") and line.startswith("MN0 ") and not done:
            new = "1.001u" if a.fault == "w_past" else "1.0000001u"
            line, n = re.subn(r"\bw=1\.0u\b", f"w={new}", line)
            done = n == 1
        elif a.fault in ("l_past", "l_inside") and line.startswith("MN0 ") and not done:
            new = "0.451u" if a.fault == "l_past" else "0.4500001u"
            line, n = re.subn(r"\bl=0\.45u\b", f"l={new}", line)
            done = n == 1
        elif a.fault == "swap_ports" and line.upper().startswith(".SUBCKT") and not done:
            t = line.split()
            t[2], t[3] = t[3], t[2]
            line, done = " ".join(t), True
        elif a.fault == "unparsable" and line.upper().startswith(".SUBCKT") and not done:
            out.append(line)
            line, done = "this line is no CDL statement", True
        out.append(line)
    if not done:
        raise SystemExit(f"fault {a.fault}: nothing to change in {a.cdl}")
    open(a.out, "w").write("\n".join(out) + "\n")
    print(f"applied {a.fault}")


if __name__ == "__main__":
    main()
