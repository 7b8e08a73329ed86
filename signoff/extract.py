"""Parasitic extraction of unleak cells with klayout-pex (kpex, 2.5D engine), and its gate.

    python -m signoff.extract --gds DIR/hv_inv_1.gds --cell hv_inv_1 --out OUT [--no-devices]
    python -m signoff.extract --netlist NET.spice --cell hv_inv_1 [--no-devices]

The first form runs `kpex extract --pdk ihp-sg13g2 --2.5D --mode RC --gds GDS --cell CELL --out-dir
OUT/CELL_RC --threads 1` (coupling capacitors and wire resistors) under its hang guard (signoff/proc.py)
and copies its SPICE netlist to OUT/CELL.RC.pex.spice, whose path it prints last; the second judges a
netlist that is already there. Both print one line on the parasitics found and exit 0 only when the
netlist passes the gate (``check_netlist``):

* kpex exited 0 within its hang guard and wrote one netlist; the netlist holds the cell's .SUBCKT;
* it holds a device line (with --no-devices, a fill cell: it holds none);
* every signal net of the cell carries at least one resistor and at least one capacitor
  (``check_parasitics``): a netlist without parasitics is not an extracted netlist.

Signal nets. The cell's CDL (cells/CELL/CELL.cdl) ports, less the supply and ground nets of the rule
file (config/unleak.yaml, nets.supply and nets.ground) and the body ports of the row cells (signoff/lvs.py
BODY_PORTS: VNW, the NWell, and VSUB, the substrate); and every further net of the extracted netlist on
a transistor's drain, gate or source that is not a supply or ground net (an inner node of the cell).
Not signal nets: the supply and ground nets, and the nets only on a transistor's bulk or a tie device's
second terminal or on capacitors alone (the well and the substrate, e.g. `sub!` and the NWell node, which
the extraction models as nodes with capacitance but no wire). kpex names the nodes of a net NET as
NET.$k.Layer and NET.Pk.Layer; each element terminal counts for the net it belongs to. A resistor counts
for a net when both its terminals belong to it; a capacitor when either terminal does. A cell with no
signal net (the tap, the fill cells: supply, ground and body ports only, no transistor) is stated as such
and needs no R or C.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from signoff import proc
from signoff.netgroups import NetGroups
from unleak.cdl import BODY_PORTS, CdlError, cell_cdl, logical_lines
from unleak.config import DEFAULT_RULES, ConfigError, load

ROOT = Path(__file__).resolve().parent.parent
KPEX = Path(sys.executable).parent / "kpex"
MODE = "RC"
CELLS = ROOT / "cells"
RULES = DEFAULT_RULES
TIE_DEVICES = ("ptap1", "ntap1")


class ExtractError(RuntimeError):
    """Extraction did not run to a usable netlist."""


def kpex_exe() -> str:
    if KPEX.is_file():
        return str(KPEX)
    found = shutil.which("kpex")
    if not found:
        raise ExtractError("kpex (klayout-pex) is not installed in this Python's environment nor on PATH")
    return found


def extract(gds: Path, cell: str, out: Path, devices: bool = True, cells_dir: Path = CELLS,
            timeout_s: float | None = None) -> tuple[Path, str]:
    """(netlist path, parasitics line) of ``cell`` extracted from ``gds`` into ``out``; raises ExtractError
    (one line) when kpex fails or meets its hang guard (``timeout_s``, default signoff/proc.py's) or the
    netlist fails ``check_netlist``."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractError(f"missing GDS: {gds}")
    if not os.environ.get("PDK_ROOT"):
        raise ExtractError("PDK_ROOT is not set")
    out = Path(out).resolve()
    run = out / f"{cell}_{MODE}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    cmd = [kpex_exe(), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", MODE, "--gds", str(gds),
           "--cell", cell, "--out-dir", str(run), "--threads", "1"]
    try:
        p = proc.run_tool("kpex", cmd, timeout_s, capture=True, env=env, cwd=run)
    except proc.ToolError as e:
        raise ExtractError(str(e)) from None
    (run / "kpex_run.log").write_text(" ".join(cmd) + "\n" + p.stdout + "\n" + p.stderr)
    if p.returncode != 0:
        raise ExtractError(f"kpex exit {p.returncode} (log {run / 'kpex_run.log'})")
    found = sorted(run.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if len(found) != 1:
        raise ExtractError(f"kpex wrote {len(found)} netlists named {cell}_k25d_pex_netlist.spice under {run}")
    text = found[0].read_text()
    line = check_netlist(text, cell, devices, cells_dir)
    dest = out / f"{cell}.{MODE}.pex.spice"
    dest.write_text(text)
    return dest, line


_DEVICE_LINE = re.compile(r"^(X\S*\s.*\b(sg13_\w+|ptap1|ntap1)\b|[MDQ]\S*\s)", re.M | re.I)


def check_netlist(text: str, cell: str, devices: bool = True, cells_dir: Path = CELLS) -> str:
    """The gate on an extracted netlist: the cell's .SUBCKT is there; it holds a device line (devices=True)
    or none (devices=False); every signal net carries R and C (``check_parasitics``, whose line it
    returns). Raises ExtractError with one line."""
    if not re.search(rf"^\.SUBCKT\s+{re.escape(cell)}(\s|$)", text, re.M | re.I):
        raise ExtractError(f"extracted netlist has no .SUBCKT {cell}")
    found = _DEVICE_LINE.search(text)
    if devices and not found:
        raise ExtractError(f"extracted netlist of {cell} holds no device")
    if not devices and found:
        raise ExtractError(f"extracted netlist of {cell} holds a device line: {found.group(0).strip()}")
    return check_parasitics(text, cell, cells_dir)


# --- parasitics per signal net ------------------------------------------------------------------------

@dataclass
class Elements:
    """The element lines of one .SUBCKT of an extracted netlist, terminals as written (unescaped)."""
    ports: list[str]
    resistors: list[tuple[str, str]]
    capacitors: list[tuple[str, str]]
    mos: list[tuple[str, str, str, str]]         # drain, gate, source, bulk
    ties: list[tuple[str, str, str]]             # (model, tie net, body net)


def _name(tok: str) -> str:
    return tok.replace("\\", "")


def elements(text: str, cell: str) -> Elements:
    """Reads the .SUBCKT ``cell`` strictly: every line inside it must be a resistor, a capacitor, a
    transistor (X or M with d g s b and an sg13_ model) or a tie device (ptap1/ntap1, X or R form)."""
    try:
        lines = logical_lines(text, f"extracted netlist of {cell}")
    except CdlError as e:
        raise ExtractError(str(e)) from None
    e, inside, seen = Elements([], [], [], [], []), False, False
    for t in lines:
        w = t.split()
        if w[0].upper() == ".SUBCKT" and len(w) > 1 and w[1] == cell:
            if seen:
                raise ExtractError(f"extracted netlist has .SUBCKT {cell} twice")
            inside = seen = True
            e.ports = [_name(x) for x in w[2:] if "=" not in x]
            continue
        if not inside:
            continue
        if w[0].upper() == ".ENDS":
            inside = False
            continue
        pos = [x for x in w[1:] if "=" not in x]
        head = w[0][0].upper()
        if head in ("R", "X") and len(pos) == 3 and pos[2] in TIE_DEVICES:
            e.ties.append((pos[2], _name(pos[0]), _name(pos[1])))
        elif head == "R" and len(pos) == 3:
            e.resistors.append((_name(pos[0]), _name(pos[1])))
        elif head == "C" and len(pos) == 3:
            e.capacitors.append((_name(pos[0]), _name(pos[1])))
        elif head in ("X", "M") and len(pos) == 5 and pos[4].startswith("sg13_"):
            e.mos.append(tuple(_name(x) for x in pos[:4]))
        else:
            raise ExtractError(f"extracted netlist of {cell}: line not understood: {t}")
    if not seen:
        raise ExtractError(f"extracted netlist has no .SUBCKT {cell}")
    if inside:
        raise ExtractError(f"extracted netlist: .SUBCKT {cell} not closed")
    return e


def rails_and_body() -> tuple[set[str], set[str]]:
    """(supply and ground nets of the rule file, body ports of the row cells)."""
    try:
        cfg = load(RULES)
    except ConfigError as e:
        raise ExtractError(f"signal nets undecided: {e}") from None
    return set(cfg.get("nets.supply")) | set(cfg.get("nets.ground")), set(BODY_PORTS)


def cdl_ports(cell: str, cells_dir: Path = CELLS) -> list[str]:
    try:
        _, sub = cell_cdl(cell, cells_dir)
    except CdlError as e:
        raise ExtractError(f"signal nets of {cell} undecided: {e}") from None
    return list(sub.ports)


def signal_nets(e: Elements, ports: list[str], rails: set[str], body: set[str]) -> list[str]:
    """The CDL's signal ports, then the further nets on a transistor's drain, gate or source (sorted)."""
    sig = [p for p in ports if p not in rails and p not in body]
    inner = {base_net(n) for d, g, s, _ in e.mos for n in (d, g, s)} - rails - body - set(sig)
    return sig + sorted(inner)


def parasitics(text: str, cell: str, cells_dir: Path = CELLS) -> dict[str, tuple[int, int]]:
    """{signal net: (resistors, capacitors)} of ``cell`` in an extracted netlist (see the module text)."""
    e = elements(text, cell)
    rails, body = rails_and_body()
    nets = signal_nets(e, cdl_ports(cell, cells_dir), rails, body)
    out = {n: (0, 0) for n in nets}
    for a, b in e.resistors:
        na, nb = base_net(a), base_net(b)
        if na == nb and na in out:
            out[na] = (out[na][0] + 1, out[na][1])
    for a, b in e.capacitors:
        for n in {base_net(a), base_net(b)}:
            if n in out:
                out[n] = (out[n][0], out[n][1] + 1)
    present = {base_net(n) for n in e.ports}
    for a, b in e.resistors + e.capacitors:
        present |= {base_net(a), base_net(b)}
    for m in e.mos:
        present |= {base_net(n) for n in m}
    missing = [n for n in out if n not in present]
    if missing:
        raise ExtractError(f"extracted netlist of {cell}: signal net {', '.join(missing)} of the CDL "
                           f"does not appear in it")
    return out


def check_parasitics(text: str, cell: str, cells_dir: Path = CELLS) -> str:
    """One line on the signal nets' R and C; raises ExtractError (one line naming each net without R
    or without C, and which is missing) when a signal net lacks either."""
    found = parasitics(text, cell, cells_dir)
    if not found:
        return (f"{cell} has no signal net (its CDL ports are supply, ground and body ports only, and no "
                f"transistor terminal lies on another net): no R or C required")
    bad = []
    for n, (r, c) in found.items():
        lack = [k for k, v in (("R", r), ("C", c)) if v == 0]
        if lack:
            bad.append(f"{n} (no {' and no '.join(lack)})")
    if bad:
        raise ExtractError(f"extracted netlist of {cell} lacks parasitics on signal net{'s' if len(bad) > 1 else ''} "
                           + ", ".join(bad))
    return f"parasitics of {cell}: " + "; ".join(f"{n} {r} R {c} C" for n, (r, c) in found.items())


def check_netlist_file(netlist: Path, cell: str, cells_dir: Path = CELLS) -> str:
    """``check_parasitics`` on a netlist file (ExtractError when it is missing)."""
    p = Path(netlist)
    if not p.is_file():
        raise ExtractError(f"missing netlist: {p}")
    return check_parasitics(p.read_text(), cell, cells_dir)


# --- tests on an extracted netlist (the unleak specification, section "Sign-off", Extraction) -----

def _limits() -> dict:
    import yaml
    path = Path(__file__).resolve().parent / "liberty_limits.yaml"
    if not path.is_file():
        raise ExtractError(f"missing {path}")
    d = (yaml.safe_load(path.read_text()) or {}).get("extraction")
    if not isinstance(d, dict) or not all(k in d for k in ("high_level", "low_level", "tap_max_supply_current")):
        raise ExtractError(f"{path}: extraction needs high_level, low_level, tap_max_supply_current")
    return d


def level_ok(y: float, vdd: float, high: bool, lim: dict) -> bool:
    """A DC output level: above high_level x VDD when high, below low_level x VDD when low."""
    return y > lim["high_level"] * vdd if high else y < lim["low_level"] * vdd


def verilog_delays(vfile: Path, cell: str, pin_in: str, pin_out: str) -> tuple[float, float]:
    """(rise, fall) of the specify path in a cell's Verilog model, ns."""
    if not Path(vfile).is_file():
        raise ExtractError(f"missing Verilog model {vfile}")
    text = Path(vfile).read_text()
    if not re.search(rf"^\s*module\s+{re.escape(cell)}\b", text, re.M):
        raise ExtractError(f"{vfile}: no module {cell}")
    m = re.search(rf"\(\s*{re.escape(pin_in)}\s*=>\s*{re.escape(pin_out)}\s*\)\s*=\s*\(\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+)\s*\)\s*;", text)
    if not m:
        raise ExtractError(f"{vfile}: no specify path ({pin_in} => {pin_out}) = (rise, fall)")
    return float(m.group(1)), float(m.group(2))


def function_of(vfile: Path, pin_in: str, pin_out: str) -> bool:
    """True when the model's assign inverts (Y = ~A), False when it buffers (Y = A)."""
    if not Path(vfile).is_file():
        raise ExtractError(f"missing Verilog model {vfile}")
    text = Path(vfile).read_text()
    m = re.search(rf"assign\s+{re.escape(pin_out)}\s*=\s*(~?)\s*{re.escape(pin_in)}\s*;", text)
    if not m:
        raise ExtractError(f"{vfile}: no 'assign {pin_out} = [~]{pin_in};'")
    return m.group(1) == "~"


def functional_check(netlist: Path, cell: str, corner_key: str, liberty: Path, verilog: Path, work: Path,
                     slew_ns: float, load_pf: float, compare_delays: bool, cells_dir: Path = CELLS,
                     timeout_s: float | None = None) -> list[tuple[bool, str]]:
    """ngspice on the extracted netlist against the Verilog model: both DC output levels, both output
    edges after the input toggles, and (compare_delays) the specify delays within the re-simulation
    limit (5 % or 2 ps) at the slew and load they were taken at. Returns (ok, line) per finding. A
    netlist whose signal nets lack R or C is refused (ExtractError) before any simulation; each ngspice
    run has its hang guard (``timeout_s``, default signoff/proc.py's)."""
    from signoff.resim import bench as rb
    from signoff.resim.__main__ import arc_limits, allowed
    from signoff.resim.libread import CellView, read
    lim = _limits()
    cv = CellView(read(liberty), cell)
    a, y = cv.one_arc()
    c = rb.corner(corner_key)
    dut = rb.load_cell(netlist, cell)
    if dut.devices == 0:
        raise ExtractError(f"{netlist}: no transistors in {cell}")
    check_netlist_file(netlist, cell, cells_dir)
    inverting = function_of(verilog, a, y)
    out = []
    lk = rb.leakage(dut, c, a, y, cv.supply, cv.ground, work, f"func_{cell}_{corner_key}_dc", timeout_s=timeout_s)
    for level in (0, 1):
        want_high = (level == 0) == inverting
        yv = lk[level][1]
        out.append((level_ok(yv, c.vdd, want_high, lim),
                    f"DC {a}={level}: {y} = {yv:.4g} V, model wants {'1' if want_high else '0'}"))
    e = rb.edges(dut, c, a, y, cv.supply, cv.ground, slew_ns, load_pf, cv.th, work, f"func_{cell}_{corner_key}_tr",
                 timeout_s=timeout_s, max_capacitance_pf=cv.max_capacitance())
    out.append((e.out_follows_input != inverting,
                f"{a} rises then falls: {y} {'rises then falls' if e.out_follows_input else 'falls then rises'}, "
                f"model {'inverts' if inverting else 'buffers'} (delays {e.delay_rise:.4g} / {e.delay_fall:.4g} ns)"))
    if compare_delays:
        rl = arc_limits()
        vr, vf = verilog_delays(verilog, cell, a, y)
        for edge, v in (("rise", vr), ("fall", vf)):
            d = getattr(e, f"delay_{edge}")
            allow = allowed(v, float(rl["rel"]), float(rl["abs_ns"]))
            out.append((abs(d - v) <= allow, f"{y} {edge} delay {d:.4g} ns against the model's {v:.4g} ns "
                                             f"(allowed {allow:.3g})"))
    return out


def base_net(name: str) -> str:
    """The net a klayout-pex RC sub-node belongs to: 'VSS.P0.pSD' and 'VSS.$3.Metal1' -> 'VSS'."""
    m = re.fullmatch(r"(.+?)\.(\$\d+|P\d+)\.\w+", name)
    return m.group(1) if m else name


def tap_dc_check(netlist: Path, cell: str, corner_key: str, supply: str, ground: str,
                 work: Path, timeout_s: float | None = None) -> list[tuple[bool, str]]:
    """The stated DC test of a cell without logic: supply current at the corner's supply below
    tap_max_supply_current (VDD and VSS not joined), a ptap1 on the ground net and an ntap1 on the
    supply net present in the extracted netlist."""
    from signoff.resim import bench as rb
    lim = _limits()
    c = rb.corner(corner_key)
    dut = rb.load_cell(netlist, cell)
    i = rb.supply_current(dut, c, supply, ground, work, f"tapdc_{cell}_{corner_key}", timeout_s=timeout_s)
    cap = float(lim["tap_max_supply_current"])
    out = [(abs(i) < cap, f"supply current at {c.vdd:g} V: {i:.3g} A (limit {cap:.3g} A)")]
    p = [t for t in dut.ties if t[0] == "ptap1" and base_net(t[1]) == ground]
    n = [t for t in dut.ties if t[0] == "ntap1" and base_net(t[1]) == supply]
    out.append((bool(p), f"ptap1 on {ground}: {len(p)}"))
    out.append((bool(n), f"ntap1 on {supply}: {len(n)}"))
    return out


def fill_dc_check(netlist: Path, cell: str, supply: str, ground: str) -> list[tuple[bool, str]]:
    """The stated DC test of a fill cell (no logic, no device): the extracted netlist holds no device
    (no transistor, no ptap1/ntap1 tie); the supply and the ground are ports of it; and no chain of its
    resistors joins them (a netlist without devices is resistors and capacitors, and capacitors are
    open at DC), so no DC current flows between the supply and the ground. A bench simulation would not
    decide this: the NWell of a fill is a node with capacitors only, which ngspice's DC operating point
    rejects as a singular matrix."""
    from signoff.resim import bench as rb
    dut = rb.load_cell(netlist, cell)   # raises on a line it does not understand
    out = [(dut.devices == 0 and not dut.ties,
            f"devices in the extracted netlist: {dut.devices} transistors, {len(dut.ties)} ties (wanted none)")]

    def safe(x: str) -> str:
        return re.sub(r"[^A-Za-z0-9_]", lambda m: f"_{ord(m.group(0)):x}_", x)

    sup, gnd = safe(supply), safe(ground)
    ports_ok = sup in dut.ports and gnd in dut.ports and sup != gnd
    out.append((ports_ok, f"ports {', '.join(dut.ports)}: {supply} and {ground} "
                          f"{'both present' if ports_ok else 'not both present'}"))
    groups = NetGroups()
    n_res = 0
    for line in dut.text.splitlines()[1:-1]:
        w = line.split()
        if w[0][0].upper() == "C":
            continue
        # resistors, and any tie device (a resistor in the kit's model): conducting at DC
        n_res += 1
        groups.join(w[1], w[2])
    joined = groups.find(sup) == groups.find(gnd)
    out.append((ports_ok and not joined,
                f"DC path {supply}-{ground} through the {n_res} resistors and ties of the netlist: "
                f"{'present' if joined else 'none'}"))
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signoff.extract", description=__doc__.splitlines()[0])
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--gds", type=Path, help="extract the cell from this GDS (needs --out)")
    src.add_argument("--netlist", type=Path, help="judge this extracted netlist (no extraction)")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", type=Path)
    ap.add_argument("--no-devices", action="store_true", help="a cell without devices (fill): its netlist must hold none")
    a = ap.parse_args(argv)
    try:
        if a.gds is not None:
            if a.out is None:
                raise ExtractError("--gds needs --out")
            path, line = extract(a.gds, a.cell, a.out, devices=not a.no_devices)
            print(line)
            print(path)
        else:
            if not a.netlist.is_file():
                raise ExtractError(f"missing netlist: {a.netlist}")
            print(check_netlist(a.netlist.read_text(), a.cell, devices=not a.no_devices))
        return 0
    except (ExtractError, OSError) as e:
        print(f"signoff.extract: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
