"""Parasitic extraction of unleak cells with klayout-pex (kpex, 2.5D engine).

    python -m signoff.extract --gds DIR/hv_inv_1.gds --cell hv_inv_1 --out OUT [--mode RC|CC] [--no-devices]

runs `kpex extract --pdk ihp-sg13g2 --2.5D --mode MODE --gds GDS --cell CELL --out-dir OUT/CELL_MODE
--threads 1` and copies its SPICE netlist to OUT/CELL.MODE.pex.spice (also printed). Default mode RC
(coupling capacitors and wire resistors). It fails when kpex exits non-zero, writes no netlist, or
the netlist lacks the cell's .SUBCKT or a device line; with --no-devices (a fill cell) it fails when
the netlist holds a device line instead.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KPEX = Path(sys.executable).parent / "kpex"
MODES = ("RC", "CC")


class ExtractError(RuntimeError):
    """Extraction did not run to a usable netlist."""


def kpex_exe() -> str:
    if KPEX.is_file():
        return str(KPEX)
    found = shutil.which("kpex")
    if not found:
        raise ExtractError("kpex (klayout-pex) is not installed in this Python's environment nor on PATH")
    return found


def extract(gds: Path, cell: str, out: Path, mode: str = "RC", devices: bool = True) -> Path:
    if mode not in MODES:
        raise ExtractError(f"mode {mode} is not one of {MODES}")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractError(f"missing GDS: {gds}")
    if not os.environ.get("PDK_ROOT"):
        raise ExtractError("PDK_ROOT is not set")
    out = Path(out).resolve()
    run = out / f"{cell}_{mode}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    cmd = [kpex_exe(), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", mode, "--gds", str(gds),
           "--cell", cell, "--out-dir", str(run), "--threads", "1"]
    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=run)
    (run / "kpex_run.log").write_text(" ".join(cmd) + "\n" + p.stdout + "\n" + p.stderr)
    if p.returncode != 0:
        raise ExtractError(f"kpex exit {p.returncode} (log {run / 'kpex_run.log'})")
    found = sorted(run.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if len(found) != 1:
        raise ExtractError(f"kpex wrote {len(found)} netlists named {cell}_k25d_pex_netlist.spice under {run}")
    text = found[0].read_text()
    check_netlist(text, cell, devices)
    dest = out / f"{cell}.{mode}.pex.spice"
    dest.write_text(text)
    return dest


_DEVICE_LINE = re.compile(r"^(X\S*\s.*\b(sg13_\w+|ptap1|ntap1)\b|[MDQ]\S*\s)", re.M | re.I)


def check_netlist(text: str, cell: str, devices: bool = True) -> None:
    """The cell's .SUBCKT is there; it holds a device line (devices=True) or none (devices=False)."""
    if not re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b", text, re.M | re.I):
        raise ExtractError(f"extracted netlist has no .SUBCKT {cell}")
    found = _DEVICE_LINE.search(text)
    if devices and not found:
        raise ExtractError(f"extracted netlist of {cell} holds no device")
    if not devices and found:
        raise ExtractError(f"extracted netlist of {cell} holds a device line: {found.group(0).strip()}")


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
                     slew_ns: float, load_pf: float, compare_delays: bool) -> list[tuple[bool, str]]:
    """ngspice on the extracted netlist against the Verilog model: both DC output levels, both output
    edges after the input toggles, and (compare_delays) the specify delays within the re-simulation
    limit (5 % or 2 ps) at the slew and load they were taken at. Returns (ok, line) per finding."""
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
    inverting = function_of(verilog, a, y)
    out = []
    lk = rb.leakage(dut, c, a, y, cv.supply, cv.ground, work, f"func_{cell}_{corner_key}_dc")
    for level in (0, 1):
        want_high = (level == 0) == inverting
        yv = lk[level][1]
        out.append((level_ok(yv, c.vdd, want_high, lim),
                    f"DC {a}={level}: {y} = {yv:.4g} V, model wants {'1' if want_high else '0'}"))
    e = rb.edges(dut, c, a, y, cv.supply, cv.ground, slew_ns, load_pf, cv.th, work, f"func_{cell}_{corner_key}_tr")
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
                 work: Path) -> list[tuple[bool, str]]:
    """The stated DC test of a cell without logic: supply current at the corner's supply below
    tap_max_supply_current (VDD and VSS not joined), a ptap1 on the ground net and an ntap1 on the
    supply net present in the extracted netlist."""
    from signoff.resim import bench as rb
    lim = _limits()
    c = rb.corner(corner_key)
    dut = rb.load_cell(netlist, cell)
    i = rb.supply_current(dut, c, supply, ground, work, f"tapdc_{cell}_{corner_key}")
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
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    n_res = 0
    for line in dut.text.splitlines()[1:-1]:
        w = line.split()
        if w[0][0].upper() == "C":
            continue
        # resistors, and any tie device (a resistor in the kit's model): conducting at DC
        n_res += 1
        parent[find(w[1])] = find(w[2])
    joined = find(sup) == find(gnd)
    out.append((ports_ok and not joined,
                f"DC path {supply}-{ground} through the {n_res} resistors and ties of the netlist: "
                f"{'present' if joined else 'none'}"))
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signoff.extract", description=__doc__.splitlines()[0])
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--mode", default="RC", choices=MODES)
    ap.add_argument("--no-devices", action="store_true", help="a cell without devices (fill): its netlist must hold none")
    a = ap.parse_args(argv)
    try:
        print(extract(a.gds, a.cell, a.out, a.mode, devices=not a.no_devices))
        return 0
    except (ExtractError, OSError) as e:
        print(f"signoff.extract: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
