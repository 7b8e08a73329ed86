"""Re-simulate one arc of a cell from its extracted netlist and judge it against its Liberty table.

    python -m signoff.resim --netlist NET --cell hv_inv_1 --corner tt --liberty LIB [--work DIR]

The arc and table point are signoff/liberty_limits.yaml's `resim_arc` (the table's middle point); the
limit is the unleak specification's, section "Sign-off": within 5 % or 2 ps of the table value,
whichever is larger. Prints the figures and PASS or FAIL; exit 0 only on PASS.

The netlist must be an extracted one: a netlist whose signal nets lack resistors or capacitors (the
extraction gate, signoff/extract.py ``check_parasitics``; e.g. a device-only netlist) is refused with
one line before any simulation. The ngspice run has its hang guard (``timeout_s``, default
signoff/proc.py HANG_GUARD_S["ngspice"]).
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import bench
from .libread import CellView, ResimError, read

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "liberty_limits.yaml"
ARCS = {"cell_rise": "delay_rise", "cell_fall": "delay_fall",
        "rise_transition": "trans_rise", "fall_transition": "trans_fall"}


@dataclass
class ArcResult:
    table: str
    slew: float
    load: float
    liberty: float
    simulated: float
    allowed: float

    @property
    def ok(self) -> bool:
        return abs(self.simulated - self.liberty) <= self.allowed

    def line(self) -> str:
        return (f"{'pass' if self.ok else 'FAIL'}  {self.table} at slew {self.slew:g} ns, load {self.load:g} pF: "
                f"Liberty {self.liberty:.6g} ns, re-simulated {self.simulated:.6g} ns, "
                f"differs by {abs(self.simulated - self.liberty):.4g}, allowed {self.allowed:.4g}")


def arc_limits() -> dict:
    if not LIMITS.is_file():
        raise ResimError(f"missing {LIMITS}")
    d = yaml.safe_load(LIMITS.read_text()) or {}
    r = d.get("resim_arc")
    if not isinstance(r, dict) or not all(k in r for k in ("rel", "abs_ns", "table", "point")):
        raise ResimError(f"{LIMITS}: resim_arc needs rel, abs_ns, table, point")
    if r["table"] not in ARCS:
        raise ResimError(f"{LIMITS}: resim_arc table must be one of {sorted(ARCS)}")
    return r


def allowed(liberty_value: float, rel: float, abs_ns: float) -> float:
    """The larger of the two allowances."""
    return max(rel * abs(liberty_value), abs_ns)


def require_parasitics(netlist: Path, cell: str, cells_dir: Path | None = None) -> str:
    """The extraction gate's parasitics check on ``netlist``; ResimError (one line) when it fails."""
    from signoff import extract
    try:
        return extract.check_netlist_file(netlist, cell, cells_dir or extract.CELLS)
    except extract.ExtractError as e:
        raise ResimError(f"not an extracted netlist: {e}") from None


def check_arc(netlist: Path, cell: str, corner_key: str, liberty: Path, work: Path,
              cells_dir: Path | None = None, timeout_s: float | None = None) -> ArcResult:
    lim = arc_limits()
    cv = CellView(read(liberty), cell)
    a, y = cv.one_arc()
    c = bench.corner(corner_key)
    if abs(cv.vdd - c.vdd) > 1e-9 or abs(cv.temperature - c.temperature) > 1e-9:
        raise ResimError(f"{liberty}: nom_voltage/temperature {cv.vdd}/{cv.temperature} are not corner "
                         f"{corner_key}'s {c.vdd}/{c.temperature}")
    dut = bench.load_cell(netlist, cell)
    if dut.devices == 0:
        raise ResimError(f"{netlist}: no transistors in {cell}")
    require_parasitics(netlist, cell, cells_dir)
    t = cv.table(lim["table"])
    i, j = (int(x) for x in lim["point"])
    if not (0 <= i < len(t.index_1) and 0 <= j < len(t.index_2)):
        raise ResimError(f"resim_arc point ({i}, {j}) outside the table")
    slew, load, value = t.at(i, j)
    e = bench.edges(dut, c, a, y, cv.supply, cv.ground, slew, load, cv.th, work, f"resim_{cell}_{corner_key}",
                    timeout_s=timeout_s, max_capacitance_pf=cv.max_capacitance())
    sim = getattr(e, ARCS[lim["table"]])
    return ArcResult(lim["table"], slew, load, value, sim, allowed(value, float(lim["rel"]), float(lim["abs_ns"])))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signoff.resim", description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", type=Path, required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--liberty", type=Path, required=True)
    ap.add_argument("--work", type=Path, default=ROOT / "runs" / "lib" / "resim")
    a = ap.parse_args(argv)
    try:
        r = check_arc(a.netlist, a.cell, a.corner, a.liberty, a.work)
        print(r.line())
        print("PASS" if r.ok else "FAIL")
        return 0 if r.ok else 1
    except (ResimError, OSError, ValueError) as e:
        print(f"signoff.resim: error: {e}")
        print("FAIL")
        return 1


if __name__ == "__main__":
    sys.exit(main())
