# DELIBERATE TEST BUG: deletes parasitic element lines from a COPY of a cell's extracted SPICE netlist.
# Without --net: every resistor and capacitor line goes, leaving a device-only netlist (devices and tie
# devices kept). With --net NET --kind R|C: only the resistors with both terminals on NET, or only the
# capacitors with a terminal on NET, go (a terminal is on NET when it is NET, NET.$k.Layer or
# NET.Pk.Layer), every other line is copied. The extraction gate (signoff/extract.py, check_parasitics)
# and the re-simulation (signoff/resim) must refuse such a copy.
"""usage: python tests/faults/netlist_drop_parasitics.py IN.spice OUT.spice [--net NET --kind R|C]"""
import re
import sys
from pathlib import Path

TIES = ("ptap1", "ntap1")


def on_net(tok: str, net: str) -> bool:
    t = tok.replace("\\", "")
    return t == net or re.fullmatch(rf"{re.escape(net)}\.(\$\d+|P\d+)\.\w+", t) is not None


def main(argv):
    if len(argv) not in (2, 6):
        print(__doc__, file=sys.stderr)
        return 2
    src, dst = argv[0], argv[1]
    net = kind = None
    if len(argv) == 6:
        if argv[2] != "--net" or argv[4] != "--kind" or argv[5] not in ("R", "C"):
            print(__doc__, file=sys.stderr)
            return 2
        net, kind = argv[3], argv[5]
    if Path(dst).resolve() == Path(src).resolve():
        print("refusing to write over the input", file=sys.stderr)
        return 1
    keep, dropped, dropping = [], 0, False
    for line in Path(src).read_text().splitlines():
        if line.startswith("+"):
            if not dropping:
                keep.append(line)
            continue
        w = line.split()
        head = w[0][0].upper() if w else ""
        pos = [x for x in w[1:] if "=" not in x]
        element = head in ("R", "C") and len(pos) == 3 and pos[2] not in TIES
        if element and net is not None:
            if head != kind:
                element = False
            elif kind == "R":
                element = on_net(pos[0], net) and on_net(pos[1], net)
            else:
                element = on_net(pos[0], net) or on_net(pos[1], net)
        dropping = element
        if element:
            dropped += 1
        else:
            keep.append(line)
    if not dropped:
        print(f"no line to drop in {src}", file=sys.stderr)
        return 1
    Path(dst).write_text("\n".join(keep) + "\n")
    print(f"dropped {dropped} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
