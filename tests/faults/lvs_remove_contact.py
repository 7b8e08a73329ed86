# DELIBERATE TEST BUG: writes a damaged COPY of a cell GDS for the LVS gate tests.
# It removes the Cont that join one node to Metal1 (the unleak specification, section "Sign-off",
# damaged copies: "the only contact of a node removed"). The node is found in the cell's own shapes
# (tests/faults/_nets.py): of the nodes of --node KIND (nmos_gate, pmos_gate: a gate poly; ring: the
# p+ guard ring or substrate tie; well_tie: the n+ well tie; nmos_sd, pmos_sd: a source/drain) the one
# with the fewest Cont (among equals the lowest, then the left-most). With --keep 0 (the default)
# every Cont of that node goes, the node no longer reaches Metal1 and LVS must report it; with
# --keep 1 all but its lowest, left-most Cont go, the node stays joined and LVS must pass. It prints
# how many Cont the node held and how many were removed.
#   python tests/faults/lvs_remove_contact.py IN.gds CELL OUT.gds --node pmos_gate [--keep 0]
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _nets import NODE_KINDS, Copy, Nets, kdb  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("--node", choices=NODE_KINDS, required=True)
    ap.add_argument("--keep", type=int, default=0, help="Cont left on the node (0: all removed)")
    a = ap.parse_args()
    c = Copy(Path(a.gds), a.cell)
    nodes = [n for n in Nets(c).nodes(a.node) if n.conts]
    if not nodes:
        raise SystemExit(f"fault: {a.cell} has no {a.node} node with a Cont")
    node = min(nodes, key=lambda n: len(n.conts))      # stable: the first by position among the fewest
    if len(node.conts) <= a.keep:
        raise SystemExit(f"fault: the {a.node} node at {node.where(c.ly.dbu)} has {len(node.conts)} Cont, "
                         f"nothing to remove with --keep {a.keep}")
    gone = kdb.Region(node.conts[a.keep:])
    c.replace("Cont", c.region("Cont").not_interacting(gone))
    c.write(Path(a.out))
    print(f"{a.cell}: the {a.node} node at {node.where(c.ly.dbu)} held {len(node.conts)} Cont; "
          f"removed {len(node.conts) - a.keep}, kept {a.keep}")


if __name__ == "__main__":
    main()
