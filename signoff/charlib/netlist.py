"""The netlists the characterizer reads: the cell's CDL for its ports, and the extracted netlist of the
built cell for the circuit it simulates.

The CDL (cells/<cell>/<cell>.cdl, ``read_cdl``) is read for what a schematic states: the ports and their
order, the body ports (the second net of each LVS tie device `R<name> <tie net> <sub!|well net>
ptap1|ntap1 ...`), and, for the cells without logic (tap, fill), which devices they hold. It is never
simulated.

The extracted netlist (klayout-pex SPICE, ``read_extracted``) is the circuit that is simulated, as it is:
- `X` (or `M`) lines with four nets and an `sg13_*` model become calls of the kit's device subcircuits,
  their parameters kept (w, l, as, ad, ps, pd, ...); a device line without `l` or `w` is refused (the
  kit devices' default L lies below the model minimum);
- tie devices (`X<name> <tie net> <body net> ptap1|ntap1`, or the `R` form) become calls of the kit's
  ptap1/ntap1 subcircuits (resistors of the kit's cornerRES.lib), so that the body nets are tied as
  the layout ties them;
- `R` and `C` lines (the parasitics) are kept with their values;
- every other line inside the cell's .SUBCKT is refused.
Net names are made ngspice-safe (``safe``: every character other than a letter, a digit or `_` becomes
`_<hex>_`), e.g. klayout-pex's `A.$1.GatPoly` and `\\$7`.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from unleak.cdl import CdlError, logical_lines

from signoff.netgroups import NetGroups

from .config import CharError

TIE_MODELS = ("ptap1", "ntap1")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
# a SPICE number: mantissa, optional exponent, optional scale suffix (and unit letters after it)
_VALUE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|mil|[fpnumkgt])?[a-z]*$", re.I)


@dataclass
class Device:
    name: str
    nets: list[str]          # d g s b
    model: str
    params: dict[str, str]


@dataclass
class Subckt:
    """A cell's CDL: ports, transistors and LVS tie devices."""
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    ties: list[tuple[str, str, str]] = field(default_factory=list)  # (tie net, bulk net, model)


@dataclass
class Extracted:
    """A cell's extracted netlist: ports, transistors, tie devices and parasitics, names as written
    (a leading backslash escape removed)."""
    name: str
    path: Path
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    ties: list[tuple[str, str, str]] = field(default_factory=list)      # (tie net, body net, model)
    resistors: list[tuple[str, str, str, str]] = field(default_factory=list)   # (name, a, b, value)
    capacitors: list[tuple[str, str, str, str]] = field(default_factory=list)  # (name, a, b, value)

    @property
    def body_nets(self) -> list[str]:
        """The body nets: the second net of each tie device (the substrate, a well)."""
        return sorted({b for _, b, _ in self.ties})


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


def body_ports(sub: Subckt) -> list[str]:
    """The CDL ports that are a tie device's bulk net (the NWell and substrate body ports)."""
    bulks = {b for _, b, _ in sub.ties}
    return [p for p in sub.ports if p in bulks]


def _unescape(tok: str) -> str:
    return tok.replace("\\", "")


def read_extracted(path: Path, cell: str) -> Extracted:
    """The .SUBCKT ``cell`` of an extracted netlist, read strictly (see the module text). CharError with
    one line on a missing file, an unreadable line, a missing or unclosed .SUBCKT."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"missing extracted netlist: {path}")
    try:
        lines = logical_lines(path.read_text(errors="replace"), str(path))
    except CdlError as e:
        raise CharError(f"extracted netlist: {e}") from None
    ext: Extracted | None = None
    inside = False
    for line in lines:
        w = line.split()
        head = w[0].upper()
        if head == ".SUBCKT":
            if inside:
                raise CharError(f"{path}: nested .SUBCKT")
            if len(w) > 1 and w[1] == cell:
                if ext is not None:
                    raise CharError(f"{path}: .SUBCKT {cell} twice")
                ext = Extracted(cell, path, [_unescape(x) for x in w[2:] if "=" not in x])
                inside = True
            else:
                inside = None     # another subcircuit: skipped to its .ENDS
            continue
        if head == ".ENDS":
            if inside is False:
                raise CharError(f"{path}: .ENDS without .SUBCKT")
            inside = False
            continue
        if inside is None:
            continue
        if head.startswith("."):
            if head == ".END" and not inside:
                continue
            raise CharError(f"{path}: '{w[0]}' is not handled by the characterizer")
        if not inside:
            raise CharError(f"{path}: element outside a .SUBCKT: {line}")
        where = f"{path}: {w[0]}"
        pos, par = _params(w[1:], where)
        kind = head[0]
        if kind in ("X", "R") and len(pos) == 3 and pos[2] in TIE_MODELS:
            ext.ties.append((_unescape(pos[0]), _unescape(pos[1]), pos[2]))
        elif kind in ("X", "M") and len(pos) == 5 and pos[4] in MOS_MODELS:
            if "l" not in par or "w" not in par:
                raise CharError(f"{where}: w and l must be given")
            for k, v in par.items():
                if not _VALUE.match(v):
                    raise CharError(f"{where}: parameter {k}={v} is not a number")
            ext.devices.append(Device(w[0], [_unescape(x) for x in pos[:4]], pos[4], par))
        elif kind in ("R", "C") and len(pos) == 3 and not par:
            if not _VALUE.match(pos[2]):
                raise CharError(f"{where}: value '{pos[2]}' is not a number")
            item = (w[0], _unescape(pos[0]), _unescape(pos[1]), pos[2])
            (ext.resistors if kind == "R" else ext.capacitors).append(item)
        else:
            raise CharError(f"{where}: line not understood by the characterizer: {line}")
    if inside:
        raise CharError(f"{path}: .SUBCKT {cell} not closed")
    if ext is None:
        raise CharError(f"{path}: no .SUBCKT {cell}")
    return ext


def safe(name: str) -> str:
    """An ngspice-safe node name: every character other than a letter, a digit or '_' as _<hex>_."""
    return re.sub(r"[^A-Za-z0-9_]", lambda m: f"_{ord(m.group(0)):x}_", name)


def dc_groups(ext: Extracted) -> dict[str, str]:
    """net -> the net that stands for its group when every wire resistor is taken as a short (the DC
    form of ``spice_extracted``): a port when the group holds one, else the group's first name in
    sorted order. Two ports in one group (joined by wire resistors alone) raise CharError."""
    nets = set(ext.ports) | {n for d in ext.devices for n in d.nets} | {n for t in ext.ties for n in t[:2]} \
        | {n for r in ext.resistors + ext.capacitors for n in r[1:3]}
    groups = NetGroups(sorted(nets))
    for _, a, b, _ in ext.resistors:
        groups.join(a, b)
    out: dict[str, str] = {}
    for group in groups.members().values():
        ports = [p for p in ext.ports if p in group]
        if len(ports) > 1:
            raise CharError(f"{ext.path}: ports {', '.join(ports)} are joined by wire resistors alone")
        head = ports[0] if ports else sorted(group)[0]
        out.update({n: head for n in group})
    return out


def spice_extracted(ext: Extracted, name: str | None = None, dc: bool = False) -> str:
    """ngspice text of the extracted cell: ports in the netlist's order (ngspice-safe names), devices as
    calls of the kit's subcircuits, ties as calls of the kit's ptap1/ntap1, R and C as written.

    ``dc``: the form for DC operating points (leakage): every wire resistor taken as a short (each group
    of nets joined by resistors one node, ``dc_groups``) and the capacitors left out (open at DC); the
    devices and ties are the same. At DC the wire resistors (tens of ohms at most) carry the leakage
    current (picoamperes) and drop a negligible voltage, while the milliohm resistors of the rails limit
    ngspice's resolution of the supply current to steps of about 3e-14 A: on hv_inv_1's extracted netlist
    at the typical corner, the supply current of each leakage state came out as a whole multiple of
    2^-45 A, 1 to 17 steps, in this bench and in the re-simulation bench alike, differing between them
    by up to 3 steps, while the leakage itself is 4 to 18 steps (1.2e-13 and 5.0e-13 A with the wires
    taken as shorts)."""
    if not ext.devices:
        raise CharError(f"{ext.path}: no transistors in {ext.name}")
    if dc:
        g = dc_groups(ext)
        ext = Extracted(ext.name, ext.path, list(ext.ports),
                        [Device(d.name, [g[n] for n in d.nets], d.model, d.params) for d in ext.devices],
                        [(g[a], g[b], m) for a, b, m in ext.ties], [], [])
    seen: dict[str, str] = {}
    for n in ext.ports + [x for d in ext.devices for x in d.nets] + [x for t in ext.ties for x in t[:2]] \
            + [x for r in ext.resistors + ext.capacitors for x in r[1:3]]:
        s = safe(n)
        if seen.setdefault(s, n) != n:
            raise CharError(f"{ext.path}: nets '{seen[s]}' and '{n}' have the same ngspice name")
    lines = [f".subckt {name or safe(ext.name)} {' '.join(safe(p) for p in ext.ports)}"]
    for k, d in enumerate(ext.devices):
        ps = " ".join(f"{key}={v}" for key, v in d.params.items())
        lines.append(f"Xd{k}_{safe(d.name)} {' '.join(safe(n) for n in d.nets)} {d.model} {ps}")
    for k, (a, b, model) in enumerate(ext.ties):
        lines.append(f"Xt{k} {safe(a)} {safe(b)} {model}")
    for k, (nm, a, b, v) in enumerate(ext.resistors):
        lines.append(f"R{k}_{safe(nm)} {safe(a)} {safe(b)} {v}")
    for k, (nm, a, b, v) in enumerate(ext.capacitors):
        lines.append(f"C{k}_{safe(nm)} {safe(a)} {safe(b)} {v}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
