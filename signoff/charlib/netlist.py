"""The cell's CDL turned into an ngspice subcircuit for characterisation.

- `M` lines become `X` calls of the kit's device subcircuits (`sg13_hv_nmos d g s b ...`), their
  parameters kept (w, l, ng, m, ...). A device line without `l` is refused: the kit devices' default
  L lies below the model minimum.
- The LVS tie devices (`R<name> <tie net> <sub!|well net> ptap1|ntap1 ...`) are not simulated: each one
  joins its second net (the substrate or well) to its first (the tie net), so the device bulks are
  tied as the layout ties them. A bulk net left without a tie is an error.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from unleak.cdl import CdlError, logical_lines

from .config import CharError

TIE_MODELS = ("ptap1", "ntap1")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


@dataclass
class Device:
    name: str
    nets: list[str]          # d g s b
    model: str
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    ties: list[tuple[str, str, str]] = field(default_factory=list)  # (tie net, bulk net, model)


def _params(tokens: list[str], where: str) -> tuple[list[str], dict[str, str]]:
    pos, par = [], {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            if not k or not v:
                raise CharError(f"{where}: unreadable parameter '{t}'")
            par[k.lower()] = v
        else:
            if par:
                raise CharError(f"{where}: positional token '{t}' after parameters")
            pos.append(t)
    return pos, par


def read_cdl(path: Path, cell: str) -> Subckt:
    if not path.is_file():
        raise CharError(f"missing CDL: {path}")
    try:
        lines = logical_lines(re.sub(r"\s+=\s+", "=", path.read_text()), str(path))
    except CdlError as e:
        raise CharError(f"CDL: {e}") from None
    sub: Subckt | None = None
    found = None
    for line in lines:
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if sub is not None:
                raise CharError(f"{path}: nested .SUBCKT")
            if len(tok) < 2:
                raise CharError(f"{path}: .SUBCKT without a name")
            pos, _ = _params(tok[2:], f"{path}: .SUBCKT {tok[1]}")
            sub = Subckt(tok[1], pos)
            continue
        if head == ".ends":
            if sub is None:
                raise CharError(f"{path}: .ENDS without .SUBCKT")
            if sub.name == cell:
                found = sub
            sub = None
            continue
        if head.startswith("."):
            if head in (".global", ".param", ".include", ".lib"):
                raise CharError(f"{path}: '{tok[0]}' is not handled by the characterizer")
            continue
        if sub is None:
            raise CharError(f"{path}: element outside a .SUBCKT: {line}")
        where = f"{path}: {tok[0]}"
        kind = head[0]
        if kind == "m":
            pos, par = _params(tok[1:], where)
            if len(pos) != 5:
                raise CharError(f"{where}: a MOS line needs 4 nets and a model")
            if pos[4] not in MOS_MODELS:
                raise CharError(f"{where}: unknown MOS model '{pos[4]}'")
            if "l" not in par or "w" not in par:
                raise CharError(f"{where}: w and l must be given")
            sub.devices.append(Device(tok[0], pos[:4], pos[4], par))
        elif kind == "r":
            pos, par = _params(tok[1:], where)
            if len(pos) == 3 and pos[2] in TIE_MODELS:
                sub.ties.append((pos[0], pos[1], pos[2]))
            else:
                raise CharError(f"{where}: only ptap1/ntap1 tie devices are handled among R lines")
        else:
            raise CharError(f"{where}: element type '{tok[0][0]}' is not handled by the characterizer")
    if sub is not None:
        raise CharError(f"{path}: .SUBCKT {sub.name} has no .ENDS")
    if found is None:
        raise CharError(f"{path}: no .SUBCKT {cell}")
    return found


def tie_map(sub: Subckt) -> dict[str, str]:
    """net -> the net it is tied to (substrate and well nets to their tie nets)."""
    m: dict[str, str] = {}
    for tie, bulk, model in sub.ties:
        if bulk in m and m[bulk] != tie:
            raise CharError(f"{sub.name}: bulk net '{bulk}' is tied to both '{m[bulk]}' and '{tie}'")
        m[bulk] = tie
    return m


def body_ports(sub: Subckt) -> dict[str, str]:
    """Ports that are a tie's bulk net (the NWell or substrate body ports), each with the port it is
    tied to; the bench connects them to that port's net."""
    ties = tie_map(sub)
    out = {}
    for p in sub.ports:
        if p in ties:
            t = ties[p]
            seen = {p}
            while t in ties and t not in seen:
                seen.add(t)
                t = ties[t]
            if t not in sub.ports:
                raise CharError(f"{sub.name}: body port '{p}' is tied to '{t}', which is not a port")
            out[p] = t
    return out


def spice_subckt(sub: Subckt, name: str | None = None) -> str:
    """ngspice text of the cell: ports in CDL order, bulks tied, devices as kit subcircuit calls."""
    ties = tie_map(sub)

    def net(n: str) -> str:
        seen = set()
        while n in ties:
            if n in seen:
                raise CharError(f"{sub.name}: tie loop at '{n}'")
            seen.add(n)
            n = ties[n]
        return n

    if not sub.devices:
        raise CharError(f"{sub.name}: no devices to simulate")
    inner = {net(n) for d in sub.devices for n in d.nets} - set(sub.ports)
    bulks = {net(d.nets[3]) for d in sub.devices}
    loose = sorted(bulks - set(sub.ports))
    if loose:
        raise CharError(f"{sub.name}: bulk net(s) {', '.join(loose)} have no ptap1/ntap1 tie to a port in the CDL")
    for n in inner | set(sub.ports):
        if not re.fullmatch(r"[A-Za-z0-9_#\[\]<>.!$]+", n):
            raise CharError(f"{sub.name}: net name '{n}' is not usable in ngspice")
    lines = [f".subckt {name or sub.name} {' '.join(sub.ports)}"]
    for d in sub.devices:
        ps = " ".join(f"{k}={v}" for k, v in d.params.items())
        lines.append(f"X{d.name} {' '.join(net(n) for n in d.nets)} {d.model} {ps}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
