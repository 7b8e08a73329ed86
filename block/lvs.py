"""LVS of the routed block: the project's kit LVS gate (signoff.lvs: the kit's run_lvs.py, deep mode,
strict top ports) on the merged GDS against the block schematic written here.

The schematic is written from the routed DEF (components, pins and nets as routed, instances by
position in the port order of each cell's *.PININFO line) and the cells' CDL. Body ports:
every row cell has VNW (its NWell) and VSUB (the substrate under its guard ring). The template draws the
NWell on the VDD side of each row, reaching past the row edge so that the two rows sharing a VDD rail
share one NWell: the schematic ties VNW of all cells of such a row pair to one net VNW_<k>. VSUB of
every cell is one net VSUB (one p substrate). Neither is a port of the block.
"""
from __future__ import annotations

import re
from pathlib import Path

from signoff import lvs as gate
from unleak.cdl import CdlError, cell_cdl, parse_cdl, port_order

from . import merge


class LvsError(RuntimeError):
    """The block schematic could not be written."""


def read_def(def_path: Path) -> dict:
    """Components (name, master, x, y, orient), pins, signal nets and the supply nets of a DEF."""
    summ = merge.def_summary(def_path)  # raises on a missing or truncated DEF
    text = Path(def_path).read_text(errors="replace")
    comps = {}
    sec = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S).group(1)
    # an optional "+ SOURCE DIST|NETLIST|TIMING|USER" before the placement (OpenROAD's fill instances carry
    # SOURCE DIST)
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)(?:\s+\+\s+SOURCE\s+\S+)?\s+\+\s+(?:PLACED|FIXED|FIRM|COVER)"
                         r"\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", sec, re.M):
        comps[m.group(1)] = {"master": m.group(2), "x": int(m.group(3)), "y": int(m.group(4)), "orient": m.group(5)}
    if len(comps) != len(summ["components"]):
        raise LvsError(f"DEF {def_path}: {len(summ['components'])} components, {len(comps)} placed")
    conns: dict[tuple[str, str], str] = {}
    nets = re.search(r"^NETS\s+\d+\s*;(.*?)^END NETS", text, re.M | re.S)
    if not nets:
        raise LvsError(f"DEF {def_path} has no NETS section")
    for m in re.finditer(r"^\s*-\s+(\S+)((?:\s+\(\s*\S+\s+\S+\s*\))+)", nets.group(1), re.M):
        net = m.group(1)
        for inst, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", m.group(2)):
            if inst != "PIN":
                conns[(inst, pin)] = net
    supplies = {}
    spec = re.search(r"^SPECIALNETS\s+\d+\s*;(.*?)^END SPECIALNETS", text, re.M | re.S)
    if not spec:
        raise LvsError(f"DEF {def_path} has no SPECIALNETS section (power)")
    for m in re.finditer(r"^\s*-\s+(\S+)((?:\s+\(\s*\S+\s+\S+\s*\))+)", spec.group(1), re.M):
        for inst, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", m.group(2)):
            if inst == "*":
                supplies[pin] = m.group(1)
    return {"design": summ["design"], "components": comps, "pins": summ["pins"], "conns": conns,
            "supplies": supplies}


def nwell_groups(comps: dict, row_height_dbu: int) -> dict[str, int]:
    """Instance -> NWell group: rows that share a VDD edge (N rows have it on top, FS rows at the bottom)."""
    edge = {}
    for name, c in comps.items():
        if c["orient"] in ("N", "FN"):
            edge[name] = c["y"] + row_height_dbu
        elif c["orient"] in ("FS", "S"):
            edge[name] = c["y"]
        else:
            raise LvsError(f"instance {name} has orientation {c['orient']}, not a row orientation")
    ys = sorted(set(edge.values()))
    return {name: ys.index(y) for name, y in edge.items()}


def schematic(def_path: Path, cells_dir: Path, row_height_dbu: int, out: Path) -> Path:
    d = read_def(def_path)
    groups = nwell_groups(d["components"], row_height_dbu)
    orders = {}
    try:
        for master in sorted({c["master"] for c in d["components"].values()}):
            path, sub = cell_cdl(master, cells_dir)
            orders[master] = port_order(sub, str(path))
    except CdlError as e:
        raise LvsError(str(e)) from None
    lines = [f"* {d['design']}: block schematic written by block/lvs.py from the routed DEF and the cells' CDL",
             f".SUBCKT {d['design']} {' '.join(d['pins'])}"]
    for name in sorted(d["components"]):
        c = d["components"][name]
        nets = []
        for port in orders[c["master"]]:
            if port == "VNW":
                nets.append(f"VNW_{groups[name]}")
            elif port == "VSUB":
                nets.append("VSUB")
            elif port in d["supplies"]:
                nets.append(d["supplies"][port])
            elif (name, port) in d["conns"]:
                nets.append(d["conns"][(name, port)])
            else:
                raise LvsError(f"port {port} of {name} ({c['master']}) is connected to no net in the DEF")
        lines.append(f"X{name} {' '.join(nets)} {c['master']}")
    lines.append(".ENDS")
    Path(out).write_text("\n".join(lines) + "\n")
    try:
        parse_cdl(Path(out).read_text(), str(out))
    except CdlError as e:
        raise LvsError(str(e)) from None
    return Path(out)


def run(gds: Path, top: str, block_cdl: Path, cells_dir: Path, run_dir: Path) -> gate.LvsResult:
    return gate.run(Path(gds), top, Path(run_dir), cells_dir=Path(cells_dir), parent_cdl=Path(block_cdl))
