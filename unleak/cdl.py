"""Reader of the cells' CDL netlists (cells/<cell>/<cell>.cdl): subcircuits, ports, *.PININFO.

Strict: every line must be one of the forms the project's CDL uses; anything else raises ``CdlError``
with the file and line. The generators (parent netlists of the abutment arrays), the sign-off views
(LEF pin directions, the LVS gate's parent netlist, characterisation) and the block's schematic read
the cells' CDL through this module. It lies in the unleak package, below generators/ and signoff/,
so that neither of those imports the other.

Every row cell has two body ports in its CDL, ``BODY_PORTS``: ``VNW`` (its NWell) and ``VSUB`` (the
substrate under its p+ guard ring).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

BODY_PORTS = ("VNW", "VSUB")


class CdlError(RuntimeError):
    """A CDL netlist is missing or cannot be read in full; the message names the file and line."""


_DEV = re.compile(r"^[MRXCDQ]\S*\s+\S+", re.I)
_PARAM = re.compile(r"^[A-Za-z_][\w]*=\S+$")


def logical_lines(text: str, origin: str = "netlist") -> list[str]:
    """The logical lines of a SPICE or CDL text: comment (``*``) and blank lines dropped, each ``+``
    continuation joined to the line before it. A continuation with no line before it raises
    ``CdlError``."""
    out: list[str] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise CdlError(f"{origin}:{no}: continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


@dataclass
class Subckt:
    name: str
    ports: list[str]
    pininfo: list[str] = field(default_factory=list)
    pin_dirs: dict[str, str] = field(default_factory=dict)
    lines: list[str] = field(default_factory=list)


def parse_cdl(text: str, origin: str = "CDL") -> dict[str, Subckt]:
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            m = re.match(r"\*\.PININFO\s+(.*)$", line, re.I)
            if m and cur is not None:
                for tok in m.group(1).split():
                    if not re.match(r"^[^:\s]+:[IOB]$", tok, re.I):
                        raise CdlError(f"{origin}:{no}: unparsable PININFO entry '{tok}'")
                    pname, letter = tok.split(":")
                    cur.pininfo.append(pname)
                    cur.pin_dirs[pname] = letter.upper()
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            toks = line.split()
            if len(toks) < 2 or cur is not None:
                raise CdlError(f"{origin}:{no}: unparsable .SUBCKT line: {line}")
            cur = Subckt(toks[1], toks[2:])
            continue
        if low.startswith(".ends"):
            if cur is None:
                raise CdlError(f"{origin}:{no}: .ENDS without .SUBCKT")
            subs[cur.name] = cur
            cur = None
            continue
        if low.startswith(".global") or low.startswith(".param") or low.startswith(".include"):
            continue
        if line.startswith("+") and cur is not None:
            cur.lines.append(line)
            continue
        if cur is not None and _DEV.match(line):
            toks = line.split()
            kind = toks[0][0].upper()
            params = [t for t in toks[1:] if "=" in t]
            if any(not _PARAM.match(p) for p in params):
                raise CdlError(f"{origin}:{no}: unparsable parameter in: {line}")
            nodes = [t for t in toks[1:] if "=" not in t]
            need = {"M": 5, "R": 3, "X": 2, "C": 3, "D": 3, "Q": 4}[kind]
            if len(nodes) < need:
                raise CdlError(f"{origin}:{no}: too few nodes in: {line}")
            cur.lines.append(line)
            continue
        raise CdlError(f"{origin}:{no}: unparsable line: {line}")
    if cur is not None:
        raise CdlError(f"{origin}: .SUBCKT {cur.name} has no .ENDS")
    if not subs:
        raise CdlError(f"{origin}: no .SUBCKT")
    return subs


def cell_cdl(cell: str, cells_dir: Path) -> tuple[Path, Subckt]:
    path = Path(cells_dir) / cell / f"{cell}.cdl"
    if not path.is_file():
        raise CdlError(f"CDL missing: {path}")
    subs = parse_cdl(path.read_text(), str(path))
    if cell not in subs:
        raise CdlError(f"{path}: no .SUBCKT {cell}")
    return path, subs[cell]


def port_order(sub: Subckt, origin: str = "CDL") -> list[str]:
    """The cell's port order for instantiation by position: its *.PININFO line, which must name the
    same ports as its .SUBCKT line (the .SUBCKT order itself is what LVS checks)."""
    if not sub.pininfo:
        raise CdlError(f"{origin}: .SUBCKT {sub.name} has no *.PININFO line")
    if sorted(sub.pininfo) != sorted(sub.ports):
        raise CdlError(f"{origin}: *.PININFO {sub.pininfo} and .SUBCKT ports {sub.ports} differ")
    return list(sub.pininfo)
